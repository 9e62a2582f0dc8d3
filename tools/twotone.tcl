namespace eval twotone {
    variable step_tolerance 1e-6
    variable cycle_tolerance 1e-3
    variable drift_window 10e-9
    variable drift_limit_pct 0.1
    variable floor_margin_db 20.0
}

# smallest step of a printed number
proc twotone::PrintResolution {text} {
    if {![regexp {^[-+]?([0-9]*)\.?([0-9]*)(?:[eE]([-+]?[0-9]+))?$} $text -> whole fraction exponent]} {
        error "'$text' is not a plain number"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    return [expr {10.0 ** ([scan $exponent %d] - [string length $fraction])}]
}

# time base
# The step may vary by the tolerance plus what printing the time column
# costs, because wrdata writes nine significant digits unless numdgt is set,
# and at 70 ns that alone moves a 1 ps step by about 1e-4.
proc twotone::Timebase {label times} {
    variable step_tolerance
    set count [llength $times]
    if {$count < 3} {
        error "$label: $count samples, too few for a spectrum"
    }
    set start [lindex $times 0]
    set stop [lindex $times end]
    set span [expr {double($stop) - $start}]
    if {$span <= 0.0} {
        error "$label: time does not increase"
    }
    set step [expr {$span / ($count - 1)}]

    set smallest Inf
    set largest -Inf
    set previous $start
    foreach time [lrange $times 1 end] {
        set difference [expr {$time - $previous}]
        set smallest [expr {min($smallest, $difference)}]
        set largest [expr {max($largest, $difference)}]
        set previous $time
    }
    if {$smallest <= 0.0} {
        error "$label: time does not increase at every sample"
    }
    set rounding [expr {max([PrintResolution $start], [PrintResolution $stop])}]
    set allowed [expr {$step_tolerance + 2.0 * $rounding / $step}]
    set spread [expr {($largest - $smallest) / $step}]
    if {$spread > $allowed} {
        error [format "%s: samples are not uniform (step spread %.3g, allowed %.3g); linearize the vectors before wrdata" \
            $label $spread $allowed]
    }
    return [dict create start $start step $step count $count span $span]
}

proc twotone::load {path columns} {
    set label [file tail $path]
    set values [wrdata::read $path [linsert $columns 0 time]]
    set base [Timebase $label [dict get $values time]]
    return [dict merge $base [dict create label $label values $values]]
}

# spectrum at exact frequencies
# A rectangular window over the whole span with the end samples halved
# (trapezoidal rule), so a tone with a whole number of cycles in the span
# gives its peak amplitude exactly and leaks nothing into the other bins.
proc twotone::amplitudes {data column frequencies} {
    set step [dict get $data step]
    set count [dict get $data count]
    set samples [dict get $data values $column]
    set pi [expr {acos(-1.0)}]

    set omegas [lmap frequency $frequencies {expr {2.0 * $pi * $frequency * $step}}]
    set real [lrepeat [llength $frequencies] 0.0]
    set imaginary [lrepeat [llength $frequencies] 0.0]
    set last [expr {$count - 1}]
    set index 0
    foreach sample $samples {
        set weighted [expr {($index == 0 || $index == $last) ? 0.5 * $sample : double($sample)}]
        set k 0
        foreach omega $omegas {
            set phase [expr {$omega * $index}]
            lset real $k [expr {[lindex $real $k] + $weighted * cos($phase)}]
            lset imaginary $k [expr {[lindex $imaginary $k] - $weighted * sin($phase)}]
            incr k
        }
        incr index
    }
    return [lmap re $real im $imaginary {expr {2.0 * hypot($re, $im) / $last}}]
}

proc twotone::Decibel {label what amplitude} {
    if {$amplitude <= 0.0} {
        error "$label: $what is zero, no figure can be taken"
    }
    return [expr {20.0 * log10($amplitude)}]
}

# tone and product frequencies
# The tones are sorted, so the products and their figures do not depend on
# the order in which the tones are given.
proc twotone::Bins {data first second} {
    variable cycle_tolerance
    set label [dict get $data label]
    foreach frequency [list $first $second] {
        if {$frequency <= 0.0} {
            error "tone frequency $frequency is not positive"
        }
    }
    if {$first == $second} {
        error "the two tones are both at $first Hz"
    }
    set low [expr {min(double($first), $second)}]
    set high [expr {max(double($first), $second)}]
    set product_low [expr {2.0 * $low - $high}]
    set product_high [expr {2.0 * $high - $low}]
    if {$product_low <= 0.0} {
        error "product 2f1-f2 lies at $product_low Hz, not above zero"
    }

    set span [dict get $data span]
    set nyquist [expr {0.5 / [dict get $data step]}]
    foreach frequency [list $low $high $product_low $product_high] {
        if {$frequency >= $nyquist} {
            error [format "%s: %.6g Hz lies above the sampling limit of %.6g Hz" $label $frequency $nyquist]
        }
        set cycles [expr {$frequency * $span}]
        if {abs($cycles - round($cycles)) > $cycle_tolerance} {
            error [format "%s: %.6g Hz makes %.6f cycles in the %.6g s window, not a whole number" \
                $label $frequency $cycles $span]
        }
    }
    return [dict create low $low high $high product_low $product_low product_high $product_high]
}

# one two-tone measurement
# Each product is referred to its neighbouring tone, and the worse
# (lower) intercept is the result.
proc twotone::measure {data first second pin {column vout}} {
    set label [dict get $data label]
    set bins [Bins $data $first $second]
    set levels [amplitudes $data $column [list \
        [dict get $bins low] [dict get $bins high] \
        [dict get $bins product_low] [dict get $bins product_high]]]
    lassign $levels tone_low tone_high im3_low im3_high

    set result [dict create]
    dict set result tone_low_dbv [Decibel $label "tone at [dict get $bins low] Hz" $tone_low]
    dict set result tone_high_dbv [Decibel $label "tone at [dict get $bins high] Hz" $tone_high]
    dict set result im3_low_dbv [Decibel $label "product at [dict get $bins product_low] Hz" $im3_low]
    dict set result im3_high_dbv [Decibel $label "product at [dict get $bins product_high] Hz" $im3_high]
    dict with result {
        set iip3_low [expr {$pin + ($tone_low_dbv - $im3_low_dbv) / 2.0}]
        set iip3_high [expr {$pin + ($tone_high_dbv - $im3_high_dbv) / 2.0}]
    }
    dict set result iip3_low_dbm $iip3_low
    dict set result iip3_high_dbm $iip3_high
    if {$iip3_low <= $iip3_high} {
        dict set result iip3_dbm $iip3_low
        dict set result im3_dbv [dict get $result im3_low_dbv]
    } else {
        dict set result iip3_dbm $iip3_high
        dict set result im3_dbv [dict get $result im3_high_dbv]
    }
    return $result
}

# spectrum window
# The record may run on past the spectrum window, so that the two drift
# windows at its ends can lie a whole beat period apart.
proc twotone::head {data span} {
    if {$span eq ""} {
        return $data
    }
    set label [dict get $data label]
    set step [dict get $data step]
    set count [expr {int(round($span / $step)) + 1}]
    if {abs(($count - 1) * $step - $span) > 1e-6 * $span} {
        error [format "%s: a %.6g s window is no whole number of %.6g s steps" $label $span $step]
    }
    if {$count > [dict get $data count]} {
        error [format "%s: the record of %.6g s is shorter than the %.6g s window" \
            $label [dict get $data span] $span]
    }
    set values [dict create]
    dict for {name column} [dict get $data values] {
        dict set values $name [lrange $column 0 [expr {$count - 1}]]
    }
    return [dict merge $data [dict create count $count span [expr {($count - 1) * $step}] values $values]]
}

# supply drift
# With beat given, the two windows must start a whole number of beat periods
# apart, because the rectified two-tone current swings at the beat and would
# read as drift otherwise.
proc twotone::drift {data {beat {}}} {
    variable drift_window
    variable drift_limit_pct
    variable cycle_tolerance
    set label [dict get $data label]
    set count [dict get $data count]
    set window [expr {int(round($drift_window / [dict get $data step]))}]
    if {$window < 1 || 2 * $window > $count} {
        error [format "%s: window of %.6g s is too short for two %.3g s drift windows" \
            $label [dict get $data span] $drift_window]
    }
    if {$beat ne ""} {
        set periods [expr {($count - $window) * [dict get $data step] * $beat}]
        if {$periods < 0.5 || abs($periods - round($periods)) > $cycle_tolerance} {
            error [format "%s: the drift windows lie %.4f beat periods apart, not a whole number" \
                $label $periods]
        }
    }
    set current [dict get $data values isup]
    set first 0.0
    foreach value [lrange $current 0 [expr {$window - 1}]] {
        set first [expr {$first + $value}]
    }
    set last 0.0
    foreach value [lrange $current end-[expr {$window - 1}] end] {
        set last [expr {$last + $value}]
    }
    set first [expr {$first / $window}]
    set last [expr {$last / $window}]
    if {$first <= 0.0} {
        error [format "%s: mean supply current %.6g A at the start is not positive" $label $first]
    }
    set pct [expr {100.0 * ($last - $first) / $first}]
    if {abs($pct) > $drift_limit_pct} {
        error [format "%s: supply current moves %.4f %% between the first and the last %.3g s (limit %.3g %%), the bias has not settled" \
            $label $pct $drift_window $drift_limit_pct]
    }
    return $pct
}

# floor check
# The floor run must share the sample step and window of the main run, and
# its larger product bin must lie the margin under the reported product.
proc twotone::floor_margin {floor reference first second im3_dbv} {
    variable floor_margin_db
    set label [dict get $floor label]
    foreach key {step span} {
        set mine [dict get $floor $key]
        set theirs [dict get $reference $key]
        if {abs($mine - $theirs) > 1e-6 * abs($theirs)} {
            error [format "%s: %s %.9g differs from %.9g in %s, the floor run must use the same settings" \
                $label $key $mine $theirs [dict get $reference label]]
        }
    }
    set bins [Bins $floor $first $second]
    lassign [amplitudes $floor vout [list [dict get $bins product_low] [dict get $bins product_high]]] low high
    set floor_dbv [Decibel $label "floor at both product frequencies" [expr {max($low, $high)}]]
    set margin [expr {$im3_dbv - $floor_dbv}]
    if {$margin < $floor_margin_db} {
        error [format "%s: product bins at %.2f dBV lie only %.2f dB under the reported product at %.2f dBV (at least %.3g dB needed)" \
            $label $floor_dbv $margin $im3_dbv $floor_margin_db]
    }
    return $margin
}

# headroom groups, NAME:COLUMN,COLUMN ...
proc twotone::margin_groups {text} {
    set groups [dict create]
    foreach group $text {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*):([A-Za-z0-9_.,]+)$} $group -> name list]} {
            error "margin group '$group' is not NAME:COLUMN,COLUMN"
        }
        set members [split $list ,]
        if {"" in $members} {
            error "margin group '$group' has an empty column name"
        }
        if {[dict exists $groups $name]} {
            error "margin group $name is given twice"
        }
        dict set groups $name $members
    }
    return $groups
}

# least value of some columns over the whole record
proc twotone::least {data columns} {
    set least Inf
    foreach column $columns {
        foreach value [dict get $data values $column] {
            set least [expr {min($least, $value)}]
        }
    }
    return $least
}
