namespace eval bias {
    # reference current at 27 C for each process corner, A, and its
    # temperature exponent, fitted to the operating point of cgm_bias at tt,
    # slow_hot, slow_cold and fast_cold, and at ss and ff at 1.2 V and 27 C,
    # within 1.3 %
    variable design {tt 63.4e-6 ss 53.7e-6 ff 74.3e-6}
    variable exponent 0.482
    variable tolerance 0.10
}

# the run's corner, from the environment that signoff sets
proc bias::corner {} {
    foreach name {SIGNOFF_PROCESS SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set, so the reference window is unknown"
        }
    }
    set process $::env(SIGNOFF_PROCESS)
    set temp $::env(SIGNOFF_TEMP)
    if {![string is double -strict $temp]} {
        error "SIGNOFF_TEMP '$temp' is not a number"
    }
    return [list $process $temp]
}

proc bias::design {process temp} {
    variable design
    variable exponent
    if {![dict exists $design $process]} {
        error "no reference design value for process '$process'"
    }
    set kelvin [expr {$temp + 273.15}]
    return [expr {[dict get $design $process] * ($kelvin / 300.15) ** $exponent}]
}

proc bias::window {{process {}} {temp {}}} {
    variable tolerance
    if {$process eq ""} {
        lassign [corner] process temp
    }
    set value [design $process $temp]
    return [list [expr {(1.0 - $tolerance) * $value}] [expr {(1.0 + $tolerance) * $value}]]
}

proc bias::verify {current label} {
    lassign [window] low high
    if {$current < $low || $current > $high} {
        error [format "%s: reference current %.4g A lies outside its start-up window of %.4g to %.4g A, so no figure is printed" \
            $label $current $low $high]
    }
    return $current
}

# a file whose last row holds the reference current
proc bias::check {path} {
    set values [wrdata::read $path {iref}]
    return [verify [lindex [dict get $values iref] end] [file tail $path]]
}
