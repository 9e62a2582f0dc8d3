namespace eval polyfit {}

# householder reflection below row k
proc polyfit::Reflect {v vnorm2 column k} {
    set part [lrange $column $k end]
    set dot 0.0
    foreach a $v c $part {
        set dot [expr {$dot + $a * $c}]
    }
    set factor [expr {2.0 * $dot / $vnorm2}]
    set part [lmap a $v c $part {expr {$c - $factor * $a}}]
    return [concat [lrange $column 0 [expr {$k - 1}]] $part]
}

# least squares by householder qr
# The columns are scaled to unit norm first, so the rank test below is
# relative to a well-conditioned basis and not to the units of the data.
proc polyfit::solve {columns rhs} {
    set n [llength $columns]
    set m [llength $rhs]
    if {$n == 0} {
        error "fit has no terms"
    }
    if {$m < $n} {
        error "fit has $m points for $n terms"
    }

    set norms {}
    set scaled {}
    foreach column $columns {
        if {[llength $column] != $m} {
            error "fit column has [llength $column] rows, expected $m"
        }
        set sum 0.0
        foreach value $column {
            set sum [expr {$sum + $value * $value}]
        }
        set norm [expr {sqrt($sum)}]
        if {$norm == 0.0} {
            error "fit term is zero at every point"
        }
        lappend norms $norm
        lappend scaled [lmap value $column {expr {$value / $norm}}]
    }
    set columns $scaled
    set b $rhs

    set diagonal {}
    for {set k 0} {$k < $n} {incr k} {
        set column [lindex $columns $k]
        set x [lrange $column $k end]
        set sum 0.0
        foreach value $x {
            set sum [expr {$sum + $value * $value}]
        }
        set length [expr {sqrt($sum)}]
        set head [lindex $x 0]
        set alpha [expr {$head >= 0.0 ? -$length : $length}]
        set v [lreplace $x 0 0 [expr {$head - $alpha}]]
        set vnorm2 0.0
        foreach value $v {
            set vnorm2 [expr {$vnorm2 + $value * $value}]
        }
        lappend diagonal $alpha
        if {$vnorm2 == 0.0} {
            continue
        }

        for {set j $k} {$j < $n} {incr j} {
            lset columns $j [Reflect $v $vnorm2 [lindex $columns $j] $k]
        }
        set b [Reflect $v $vnorm2 $b $k]
    }

    # rank check
    set largest 0.0
    foreach r $diagonal {
        set largest [expr {max($largest, abs($r))}]
    }
    foreach r $diagonal {
        if {abs($r) <= 1e-10 * $largest} {
            error "fit is rank deficient (too few distinct points for its terms)"
        }
    }

    # back substitution
    set solution [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $b $k]
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $columns $j $k] * [lindex $solution $j]}]
        }
        lset solution $k [expr {$sum / [lindex $diagonal $k]}]
    }
    return [lmap value $solution norm $norms {expr {$value / $norm}}]
}

proc polyfit::Binomial {n k} {
    set result 1.0
    for {set i 1} {$i <= $k} {incr i} {
        set result [expr {$result * ($n - $k + $i) / double($i)}]
    }
    return $result
}

proc polyfit::Span {values} {
    set count [llength $values]
    if {$count == 0} {
        error "fit has no points"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set center [expr {$sum / $count}]
    set scale 0.0
    foreach value $values {
        set scale [expr {max($scale, abs($value - $center))}]
    }
    if {$scale == 0.0} {
        error "fit variable takes a single value"
    }
    return [list $center $scale]
}

proc polyfit::CheckNumbers {name values} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "fit $name value '$value' is not a finite number"
        }
    }
}

# one variable
# Returns c0 .. cdegree of the polynomial in (x - origin). The fit itself is
# made in x centred and scaled to [-1, 1].
proc polyfit::fit1 {xs ys degree {origin 0.0}} {
    if {![string is integer -strict $degree] || $degree < 0} {
        error "fit degree '$degree' is not a whole number"
    }
    if {[llength $xs] != [llength $ys]} {
        error "fit has [llength $xs] x values and [llength $ys] y values"
    }
    CheckNumbers x $xs
    CheckNumbers y $ys
    lassign [Span $xs] center scale

    set us [lmap x $xs {expr {($x - $center) / $scale}}]
    set columns {}
    for {set k 0} {$k <= $degree} {incr k} {
        lappend columns [lmap u $us {expr {$u ** $k}}]
    }
    set scaled [solve $columns $ys]

    set shift [expr {double($origin) - $center}]
    set result [lrepeat [expr {$degree + 1}] 0.0]
    for {set k 0} {$k <= $degree} {incr k} {
        set weight [expr {[lindex $scaled $k] / $scale ** $k}]
        for {set j 0} {$j <= $k} {incr j} {
            set term [expr {$weight * [Binomial $k $j] * $shift ** ($k - $j)}]
            lset result $j [expr {[lindex $result $j] + $term}]
        }
    }
    return $result
}

proc polyfit::eval1 {coefficients x {origin 0.0}} {
    set t [expr {$x - $origin}]
    set sum 0.0
    foreach c [lreverse $coefficients] {
        set sum [expr {$sum * $t + $c}]
    }
    return $sum
}

# two variables
# Returns a dict keyed "i,j" with the coefficient of
# (x - x0)^i (y - y0)^j for every i + j <= order.
proc polyfit::fit2 {xs ys zs order {x0 0.0} {y0 0.0}} {
    if {![string is integer -strict $order] || $order < 0} {
        error "fit order '$order' is not a whole number"
    }
    if {[llength $xs] != [llength $ys] || [llength $xs] != [llength $zs]} {
        error "fit has unequal numbers of x, y and z values"
    }
    CheckNumbers x $xs
    CheckNumbers y $ys
    CheckNumbers z $zs
    lassign [Span $xs] xcenter xscale
    lassign [Span $ys] ycenter yscale

    set us [lmap x $xs {expr {($x - $xcenter) / $xscale}}]
    set vs [lmap y $ys {expr {($y - $ycenter) / $yscale}}]
    set terms {}
    set columns {}
    for {set total 0} {$total <= $order} {incr total} {
        for {set j 0} {$j <= $total} {incr j} {
            set i [expr {$total - $j}]
            lappend terms [list $i $j]
            lappend columns [lmap u $us v $vs {expr {$u ** $i * $v ** $j}}]
        }
    }
    set scaled [solve $columns $zs]

    set xshift [expr {double($x0) - $xcenter}]
    set yshift [expr {double($y0) - $ycenter}]
    set result [dict create]
    foreach term $terms {
        dict set result [join $term ,] 0.0
    }
    foreach term $terms value $scaled {
        lassign $term i j
        set weight [expr {$value / ($xscale ** $i * $yscale ** $j)}]
        for {set p 0} {$p <= $i} {incr p} {
            set xpart [expr {[Binomial $i $p] * $xshift ** ($i - $p)}]
            for {set q 0} {$q <= $j} {incr q} {
                set ypart [expr {[Binomial $j $q] * $yshift ** ($j - $q)}]
                dict set result $p,$q [expr {[dict get $result $p,$q] + $weight * $xpart * $ypart}]
            }
        }
    }
    return $result
}

proc polyfit::eval2 {coefficients x y {x0 0.0} {y0 0.0}} {
    set u [expr {$x - $x0}]
    set v [expr {$y - $y0}]
    set sum 0.0
    dict for {key c} $coefficients {
        lassign [split $key ,] i j
        set sum [expr {$sum + $c * $u ** $i * $v ** $j}]
    }
    return $sum
}
