source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $common::tools polyfit.tcl]
source [file join $common::tools nonlinearity.tcl]

# made-up coefficients of the two devices
set m1 {gm 0.0112 gds 0.00093 g300 0.061 g030 0.00021 g120 -0.0034 g210 0.0117}
set m2 {gm 0.0106 gds 0.00071 g300 0.048 g030 -0.00013 g120 -0.0052 g210 0.0093}
set rs 50.0
set rload 375.0

# equation (8) as printed, in units of VIN^3
# Cheng et al., RF Circuit Linearity Optimization Using a General Weak
# Nonlinearity Model, Section IV.
proc equation_8 {m1 m2 rs rload} {
    dict with m1 {
        lassign [list $gm $gds $g300 $g030 $g120 $g210] gm1 gds1 G300_1 G030_1 G120_1 G210_1
    }
    dict with m2 {
        lassign [list $gm $gds $g300 $g030 $g120 $g210] gm2 gds2 G300_2 G030_2 G120_2 G210_2
    }
    set u [expr {1.0 / ($gm2 * $rs) - 1.0}]
    set v [expr {$gm2 * $rload - 1.0}]
    return [expr {
        -3.0 * $rload / (32.0 * ($gds1 + $gm2 + $gds1 * $gm2 * $rs + 2.0 * $gm1 * $gm2 * $rs))
        * ($gm2 * (-8.0 * $G300_1 + $u * $u * $u * $G030_1 - 2.0 * $u * $u * $G120_1 + 4.0 * $u * $G210_1)
           + $gds2 / ($gm2 * $rs * $gm2 * $rs * $gm2 * $rs)
             * (-$G300_2 + $v * $v * $v * $G030_2 - $v * $v * $G120_2 + $v * $G210_2))
    }]
}

test equation-a-one {A = 1 gives equation (8) exactly} -body {
    set k [dict get [nonlinearity::cg_im3 $m1 $m2 $rs $rload 1.0] k]
    set reference [equation_8 $m1 $m2 $rs $rload]
    expr {abs($k - $reference) <= 1e-12 * abs($reference)}
} -result 1

test equation-a-half {A = 0.5 differs from equation (8)} -body {
    set k [dict get [nonlinearity::cg_im3 $m1 $m2 $rs $rload 0.5] k]
    set reference [equation_8 $m1 $m2 $rs $rload]
    expr {abs($k - $reference) > 0.05 * abs($reference)}
} -result 1

test equation-g300-weight {G300 of M1 is weighted by (1 + A)^3 over the matching term} -body {
    set only {gm 0.0112 gds 0.0 g300 0.061 g030 0.0 g120 0.0 g210 0.0}
    set none {gm 0.0106 gds 0.0 g300 0.0 g030 0.0 g120 0.0 g210 0.0}
    set half [dict get [nonlinearity::cg_im3 $only $none $rs $rload 0.5] k]
    set one [dict get [nonlinearity::cg_im3 $only $none $rs $rload 1.0] k]
    # with gds at zero the denominator is gm2 (1 + (1 + A) gm1 Rs)
    set expected [expr {1.5 ** 3 / 8.0 * (1.0 + 2.0 * 0.0112 * $rs) / (1.0 + 1.5 * 0.0112 * $rs)}]
    expr {abs($half / $one - $expected) <= 1e-12}
} -result 1

test equation-m2-untouched {the M2 bracket does not depend on A} -body {
    set a [dict get [nonlinearity::cg_im3 $m1 $m2 $rs $rload 0.5] bracket_m2]
    set b [dict get [nonlinearity::cg_im3 $m1 $m2 $rs $rload 1.0] bracket_m2]
    expr {$a == $b}
} -result 1

# intercept of a lone G300
# With only G300 of M1 and a matched input, the input node swings vs, the
# device sees (1 + A) vs and half its distortion current reaches the load,
# which gives vs^2 = 8 / (3 Rs G300 (1 + A)^3) at the intercept. The port
# delivers vs^2 / Rs per tone there.
test equation-intercept {a lone G300 gives the hand-derived intercept} -body {
    set a 0.78
    set gm [expr {1.0 / ($rs * (1.0 + $a))}]
    set only [list gm $gm gds 0.0 g300 0.85 g030 0.0 g120 0.0 g210 0.0]
    set none [list gm $gm gds 0.0 g300 0.0 g030 0.0 g120 0.0 g210 0.0]
    set k [dict get [nonlinearity::cg_im3 $only $none $rs $rload $a] k]
    set predicted [nonlinearity::cg_iip3_dbm $k $rs $rload]
    set swing [expr {8.0 / (3.0 * $rs * 0.85 * (1.0 + $a) ** 3)}]
    set expected [expr {10.0 * log10($swing / $rs / 1e-3)}]
    common::close_to $expected $predicted 1e-9
} -result 1

# extraction from a known current surface
# The surface is a fourth-order polynomial about (0.45, 0.30) with terms of
# both signs; its coefficients about any other point follow from its
# derivatives, typed below by hand.
set c {
    0,0 2.0e-4 1,0 4.0e-3 0,1 3.0e-4 2,0 2.5e-2 1,1 2.0e-3 0,2 -1.5e-3
    3,0 6.0e-2 2,1 1.2e-2 1,2 -3.5e-3 0,3 2.0e-4
    4,0 -0.9 3,1 0.15 2,2 -0.04 1,3 0.02 0,4 -0.003
}

proc current {vgs vds} {
    set x [expr {$vgs - 0.45}]
    set y [expr {$vds - 0.30}]
    set sum 0.0
    dict for {key value} $::c {
        lassign [split $key ,] i j
        set sum [expr {$sum + $value * $x ** $i * $y ** $j}]
    }
    return $sum
}

proc coefficient {i j} {
    dict get $::c $i,$j
}

proc synthetic_grid {} {
    set vgs {}
    set vds {}
    set id {}
    set vth {}
    for {set p 0} {$p <= 60} {incr p} {
        for {set q 0} {$q <= 40} {incr q} {
            set gate [expr {0.35 + 0.005 * $p}]
            set drain [expr {0.20 + 0.005 * $q}]
            lappend vgs $gate
            lappend vds $drain
            lappend id [current $gate $drain]
            lappend vth [expr {0.40 - 0.05 * ($drain - 0.30)}]
        }
    }
    return [nonlinearity::grid $vgs $vds [dict create id $id vth $vth]]
}

set grid [synthetic_grid]

proc expected_terms {vgs vds} {
    set x [expr {$vgs - 0.45}]
    set y [expr {$vds - 0.30}]
    set g300 [expr {[coefficient 3 0] + 4.0 * [coefficient 4 0] * $x + [coefficient 3 1] * $y}]
    set g030 [expr {[coefficient 0 3] + 4.0 * [coefficient 0 4] * $y + [coefficient 1 3] * $x}]
    set g210 [expr {[coefficient 2 1] + 3.0 * [coefficient 3 1] * $x + 2.0 * [coefficient 2 2] * $y}]
    set g120 [expr {[coefficient 1 2] + 2.0 * [coefficient 2 2] * $x + 3.0 * [coefficient 1 3] * $y}]
    set gm [expr {[coefficient 1 0] + 2.0 * [coefficient 2 0] * $x + [coefficient 1 1] * $y
        + 3.0 * [coefficient 3 0] * $x ** 2 + 2.0 * [coefficient 2 1] * $x * $y + [coefficient 1 2] * $y ** 2
        + 4.0 * [coefficient 4 0] * $x ** 3 + 3.0 * [coefficient 3 1] * $x ** 2 * $y
        + 2.0 * [coefficient 2 2] * $x * $y ** 2 + [coefficient 1 3] * $y ** 3}]
    return [dict create g300 $g300 g030 $g030 g210 $g210 g120 $g120 gm $gm]
}

proc matches {expected actual} {
    dict for {name value} $expected {
        if {abs([dict get $actual $name] - $value) > 1e-7 * max(abs($value), 1e-3)} {
            return "$name: expected $value, got [dict get $actual $name]"
        }
    }
    return ok
}

test extract-order-5 {local fit of order 5 returns G300, G030, G120, G210 and gm} -body {
    matches [expected_terms 0.52 0.32] [nonlinearity::local $grid 0.52 0.32 0.02 0.02 5]
} -result ok

test extract-order-4 {local fit of order 4 returns the same terms} -body {
    matches [expected_terms 0.41 0.27] [nonlinearity::local $grid 0.41 0.27 0.02 0.02 4]
} -result ok

test extract-off-grid {a bias point between grid points} -body {
    matches [expected_terms 0.4633 0.3017] [nonlinearity::local $grid 0.4633 0.3017 0.02 0.02 5]
} -result ok

test extract-edge {a window beyond the sweep fails} -body {
    nonlinearity::local $grid 0.36 0.30 0.02 0.02 5
} -returnCodes error -match glob -result {*leaves the sweep*}

test extract-current {the vgs found for a current carries that current} -body {
    set target [current 0.5 0.30]
    set vgs [nonlinearity::vgs_at_current $grid $target 0.35 0.02 0.02 5]
    expr {abs([current $vgs 0.35] - $target) <= 1e-9 * $target}
} -result 1

test extract-threshold {vth is interpolated between grid points} -body {
    common::close_to [expr {0.40 - 0.05 * 0.0125}] [nonlinearity::interpolate $grid vth 0.5 0.3125] 1e-12
} -result 1

test grid-incomplete {a sweep with a point missing fails} -body {
    nonlinearity::grid {0.4 0.4 0.5} {0.2 0.3 0.2} [dict create id {1 2 3}]
} -returnCodes error -match glob -result {*not a full grid*}

test grid-repeated {a sweep with a point given twice fails} -body {
    nonlinearity::grid {0.4 0.4 0.5 0.5} {0.2 0.2 0.2 0.3} [dict create id {1 2 3 4}]
} -returnCodes error -match glob -result {*twice*}

common::finish
