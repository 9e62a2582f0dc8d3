namespace eval nonlinearity {}

proc nonlinearity::key {value} {
    return [format %.6f $value]
}

# sweep grid
# Takes the columns of a DC sweep and indexes them by their vgs and vds
# values, rounded to 1 uV. Every combination of the two axes must be
# present exactly once.
proc nonlinearity::grid {vgs vds quantities} {
    set count [llength $vgs]
    if {[llength $vds] != $count} {
        error "sweep has [llength $vgs] vgs values and [llength $vds] vds values"
    }
    dict for {name values} $quantities {
        if {[llength $values] != $count} {
            error "sweep has [llength $values] $name values for $count points"
        }
    }
    set gate_axis [lsort -real -unique [lmap value $vgs {key $value}]]
    set drain_axis [lsort -real -unique [lmap value $vds {key $value}]]
    foreach axis [list $gate_axis $drain_axis] name {vgs vds} {
        if {[llength $axis] < 2} {
            error "sweep has a single $name value"
        }
    }
    if {[llength $gate_axis] * [llength $drain_axis] != $count} {
        error "sweep of $count points is not a full grid of [llength $gate_axis] vgs by [llength $drain_axis] vds values"
    }

    set table [dict create]
    set index 0
    foreach gate $vgs drain $vds {
        set key [key $gate],[key $drain]
        if {[dict exists $table $key]} {
            error "sweep holds the point vgs = $gate, vds = $drain twice"
        }
        dict set table $key [lmap name [dict keys $quantities] {lindex [dict get $quantities $name] $index}]
        incr index
    }
    return [dict create vgs $gate_axis vds $drain_axis names [dict keys $quantities] table $table]
}

proc nonlinearity::Column {grid name} {
    set position [lsearch -exact [dict get $grid names] $name]
    if {$position < 0} {
        error "sweep has no quantity '$name'"
    }
    return $position
}

proc nonlinearity::Range {axis center halfwidth name} {
    set low [expr {$center - $halfwidth}]
    set high [expr {$center + $halfwidth}]
    set slack 1e-9
    if {$low < [lindex $axis 0] - $slack || $high > [lindex $axis end] + $slack} {
        error [format "fit window %s = %.4f to %.4f V leaves the sweep (%.4f to %.4f V)" \
            $name $low $high [lindex $axis 0] [lindex $axis end]]
    }
    set inside {}
    foreach value $axis {
        if {$value >= $low - $slack && $value <= $high + $slack} {
            lappend inside $value
        }
    }
    return $inside
}

# local coefficients
# Fits id(vgs, vds) with every term up to the given total order over the
# window around the bias point. The Taylor coefficients about that point are
# the G terms of the weak nonlinearity model, G_nm0 = 1/(n! m!) d^(n+m)id /
# dvgs^n dvds^m (Cheng et al., RF Circuit Linearity Optimization Using a
# General Weak Nonlinearity Model, Section II.A).
proc nonlinearity::local {grid vgs0 vds0 halfwidth_vgs halfwidth_vds {order 4} {quantity id}} {
    if {$order < 3} {
        error "fit order $order cannot give third-order terms"
    }
    set column [Column $grid $quantity]
    set table [dict get $grid table]
    set xs {}
    set ys {}
    set zs {}
    foreach gate [Range [dict get $grid vgs] $vgs0 $halfwidth_vgs vgs] {
        foreach drain [Range [dict get $grid vds] $vds0 $halfwidth_vds vds] {
            lappend xs $gate
            lappend ys $drain
            lappend zs [lindex [dict get $table $gate,$drain] $column]
        }
    }
    set fit [polyfit::fit2 $xs $ys $zs $order $vgs0 $vds0]
    return [dict create \
        id [dict get $fit 0,0] gm [dict get $fit 1,0] gds [dict get $fit 0,1] \
        g200 [dict get $fit 2,0] g110 [dict get $fit 1,1] g020 [dict get $fit 0,2] \
        g300 [dict get $fit 3,0] g210 [dict get $fit 2,1] g120 [dict get $fit 1,2] g030 [dict get $fit 0,3]]
}

# bilinear interpolation
proc nonlinearity::interpolate {grid quantity vgs0 vds0} {
    set column [Column $grid $quantity]
    set table [dict get $grid table]
    set corners {}
    foreach axis [list [dict get $grid vgs] [dict get $grid vds]] value [list $vgs0 $vds0] name {vgs vds} {
        if {$value < [lindex $axis 0] - 1e-9 || $value > [lindex $axis end] + 1e-9} {
            error [format "%s = %.4f V lies outside the sweep" $name $value]
        }
        set upper 1
        while {$upper < [llength $axis] - 1 && [lindex $axis $upper] < $value} {
            incr upper
        }
        set low [lindex $axis [expr {$upper - 1}]]
        set high [lindex $axis $upper]
        lappend corners [list $low $high [expr {($value - $low) / ($high - $low)}]]
    }
    lassign $corners gate drain
    lassign $gate g0 g1 u
    lassign $drain d0 d1 v
    set sum 0.0
    foreach g [list $g0 $g1] wg [list [expr {1.0 - $u}] $u] {
        foreach d [list $d0 $d1] wd [list [expr {1.0 - $v}] $v] {
            set sum [expr {$sum + $wg * $wd * [lindex [dict get $table $g,$d] $column]}]
        }
    }
    return $sum
}

# vgs that carries a given current at a given vds
# Starts from the bilinear estimate and refines it with Newton steps on the
# local fit, because linear interpolation of an exponential current is off by
# about a millivolt at 5 mV steps.
proc nonlinearity::vgs_at_current {grid current vds0 halfwidth_vgs halfwidth_vds {order 4}} {
    set axis [dict get $grid vgs]
    set previous ""
    set guess ""
    foreach gate $axis {
        set value [interpolate $grid id $gate $vds0]
        if {$previous ne "" && ($value - $current) * ([lindex $previous 1] - $current) <= 0.0} {
            lassign $previous low low_value
            set guess [expr {$low + ($current - $low_value) * ($gate - $low) / ($value - $low_value)}]
            break
        }
        set previous [list $gate $value]
    }
    if {$guess eq ""} {
        return -code error -errorcode {NONLINEARITY RANGE} \
            [format "no vgs in the sweep carries %.4g A at vds = %.4f V" $current $vds0]
    }

    set lowest [expr {[lindex $axis 0] + $halfwidth_vgs}]
    set highest [expr {[lindex $axis end] - $halfwidth_vgs}]
    for {set iteration 0} {$iteration < 20} {incr iteration} {
        if {$guess < $lowest - 1e-9 || $guess > $highest + 1e-9} {
            return -code error -errorcode {NONLINEARITY RANGE} \
                [format "vgs for %.4g A at vds = %.4f V lies too close to the edge of the sweep for the fit" $current $vds0]
        }
        set fit [local $grid $guess $vds0 $halfwidth_vgs $halfwidth_vds $order]
        set step [expr {([dict get $fit id] - $current) / [dict get $fit gm]}]
        set guess [expr {$guess - $step}]
        if {abs($step) < 1e-7} {
            return $guess
        }
    }
    error [format "vgs for %.4g A at vds = %.4f V did not converge" $current $vds0]
}

# im3 of the common-gate half circuit
# Equation (8) of Cheng et al., RF Circuit Linearity Optimization Using a
# General Weak Nonlinearity Model, Section IV, with 1 + A in place of its 2.
# The cross-coupling makes vgs of M1 equal to -(1 + A) times the input node,
# and the reference matches at A = 1, so its weights 8, 2 and 4 on G300,
# G120 and G210 of M1 and the 2 of 2 gm1 gm2 Rs are powers of (1 + A).
# The result k gives the output product as k VIN^3 for the half-circuit
# source amplitude VIN of each tone, matched input assumed.
proc nonlinearity::cg_im3 {m1 m2 rs rload a} {
    foreach device {m1 m2} {
        foreach name {gm gds g300 g030 g120 g210} {
            if {![dict exists [set $device] $name]} {
                error "coefficients of $device lack $name"
            }
            set ${name}_$device [dict get [set $device] $name]
        }
    }
    set weight [expr {1.0 + $a}]
    set d1 [expr {1.0 / ($gm_m2 * $rs) - 1.0}]
    set e2 [expr {$gm_m2 * $rload - 1.0}]
    set denominator [expr {$gds_m1 + $gm_m2 + $gds_m1 * $gm_m2 * $rs + $weight * $gm_m1 * $gm_m2 * $rs}]
    set bracket_m1 [expr {-$weight ** 3 * $g300_m1 + $d1 ** 3 * $g030_m1
        - $weight * $d1 ** 2 * $g120_m1 + $weight ** 2 * $d1 * $g210_m1}]
    set bracket_m2 [expr {-$g300_m2 + $e2 ** 3 * $g030_m2 - $e2 ** 2 * $g120_m2 + $e2 * $g210_m2}]
    set k [expr {-3.0 * $rload / (32.0 * $denominator)
        * ($gm_m2 * $bracket_m1 + $gds_m2 / ($gm_m2 * $rs) ** 3 * $bracket_m2)}]
    return [dict create k $k denominator $denominator bracket_m1 $bracket_m1 bracket_m2 $bracket_m2]
}

# predicted intercept
# With the input matched, the signal current VIN / (2 Rs) flows through the
# load, so the output tone is VIN Rload / (2 Rs). The intercept VIN^2 =
# Rload / (2 Rs |k|) is referred to the available power of each tone from
# the differential port of 2 Rs, VIN^2 / (4 Rs), since each half sees VIN.
proc nonlinearity::cg_iip3_dbm {k rs rload} {
    if {$k == 0.0} {
        error "predicted product is zero, the intercept is unbounded"
    }
    set intercept [expr {$rload / (2.0 * $rs * abs($k))}]
    return [expr {10.0 * log10($intercept / (4.0 * $rs) / 1e-3)}]
}
