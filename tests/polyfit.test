source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $common::tools polyfit.tcl]

proc near {expected actual {tolerance 1e-9}} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {abs($a - $e) > $tolerance * max(1.0, abs($e))} {
            return 0
        }
    }
    return 1
}

# one variable
test polyfit-cubic {a cubic with mixed signs is recovered} -body {
    set xs {-1.0 -0.4 0.0 0.3 0.9 1.5 2.2 3.0}
    set ys [lmap x $xs {expr {3.0 - 2.0 * $x + 0.5 * $x ** 2 - 0.25 * $x ** 3}}]
    near {3.0 -2.0 0.5 -0.25} [polyfit::fit1 $xs $ys 3]
} -result 1

test polyfit-origin {coefficients about another origin are the Taylor terms there} -body {
    set xs {-1.0 -0.4 0.0 0.3 0.9 1.5 2.2 3.0}
    set ys [lmap x $xs {expr {3.0 - 2.0 * $x + 0.5 * $x ** 2 - 0.25 * $x ** 3}}]
    near {1.25 -1.75 -0.25 -0.25} [polyfit::fit1 $xs $ys 3 1.0]
} -result 1

test polyfit-offset {a narrow range far from zero stays accurate} -body {
    set xs {}
    set ys {}
    for {set i -5} {$i <= 5} {incr i} {
        set x [expr {1000.0 + 0.01 * $i}]
        lappend xs $x
        lappend ys [expr {2.0 + 3.0 * ($x - 1000.0) - 40.0 * ($x - 1000.0) ** 2 + 700.0 * ($x - 1000.0) ** 3}]
    }
    near {2.0 3.0 -40.0 700.0} [polyfit::fit1 $xs $ys 3 1000.0] 1e-6
} -result 1

test polyfit-least-squares {an overdetermined line takes the least-squares answer} -body {
    near {1.5 1.0} [polyfit::fit1 {0 1 2 3} {1 3 4 4} 1]
} -result 1

test polyfit-evaluate {the fitted polynomial evaluates back} -body {
    set coefficients [polyfit::fit1 {0 1 2 3} {1 -1 5 -7} 3]
    near {1 -1 5 -7} [lmap x {0 1 2 3} {polyfit::eval1 $coefficients $x}]
} -result 1

# two variables
proc surface {x y} {
    expr {0.7 - 1.3 * $x + 2.1 * $y + 0.4 * $x ** 2 - 0.9 * $x * $y - 1.7 * $y ** 2
        + 0.25 * $x ** 3 - 0.6 * $x ** 2 * $y + 1.1 * $x * $y ** 2 - 0.35 * $y ** 3}
}

proc grid {function} {
    set xs {}
    set ys {}
    set zs {}
    foreach x {-1.0 -0.6 -0.2 0.1 0.5 0.8 1.2} {
        foreach y {-0.9 -0.3 0.0 0.4 0.7 1.1} {
            lappend xs $x
            lappend ys $y
            lappend zs [$function $x $y]
        }
    }
    return [list $xs $ys $zs]
}

test polyfit-surface {every term of a third-order surface is recovered} -body {
    lassign [grid surface] xs ys zs
    set fit [polyfit::fit2 $xs $ys $zs 3]
    set keys {0,0 1,0 0,1 2,0 1,1 0,2 3,0 2,1 1,2 0,3}
    near {0.7 -1.3 2.1 0.4 -0.9 -1.7 0.25 -0.6 1.1 -0.35} [lmap key $keys {dict get $fit $key}]
} -result 1

test polyfit-surface-higher {a fourth-order fit of a third-order surface finds no fourth-order terms} -body {
    lassign [grid surface] xs ys zs
    set fit [polyfit::fit2 $xs $ys $zs 4]
    list [near {0.25 -0.6 1.1 -0.35} [lmap key {3,0 2,1 1,2 0,3} {dict get $fit $key}]] \
        [near {0 0 0 0 0} [lmap key {4,0 3,1 2,2 1,3 0,4} {dict get $fit $key}]]
} -result {1 1}

test polyfit-surface-origin {coefficients about a point are the scaled derivatives there} -body {
    lassign [grid surface] xs ys zs
    set x 0.3
    set y -0.2
    set fit [polyfit::fit2 $xs $ys $zs 3 $x $y]
    # derivatives of surface, typed by hand
    set dx [expr {-1.3 + 0.8 * $x - 0.9 * $y + 0.75 * $x ** 2 - 1.2 * $x * $y + 1.1 * $y ** 2}]
    set dy [expr {2.1 - 0.9 * $x - 3.4 * $y - 0.6 * $x ** 2 + 2.2 * $x * $y - 1.05 * $y ** 2}]
    set dxy [expr {-0.9 - 1.2 * $x + 2.2 * $y}]
    near [list [surface $x $y] $dx $dy $dxy 0.25 -0.6 1.1 -0.35] \
        [lmap key {0,0 1,0 0,1 1,1 3,0 2,1 1,2 0,3} {dict get $fit $key}]
} -result 1

# refusals
test polyfit-too-few {fewer points than terms fails} -body {
    polyfit::fit1 {0 1 2} {1 2 3} 3
} -returnCodes error -match glob -result {*3 points for 4 terms*}

test polyfit-repeated {points along one line cannot give a surface} -body {
    polyfit::fit2 {0 1 2 3 4 5 6 7 8 9} {0 1 2 3 4 5 6 7 8 9} {1 2 3 4 5 6 7 8 9 10} 2
} -returnCodes error -match glob -result {*rank deficient*}

test polyfit-not-number {a non-numeric value fails} -body {
    polyfit::fit1 {0 1 2 3} {1 x 3 4} 1
} -returnCodes error -match glob -result {*not a finite number*}

common::finish
