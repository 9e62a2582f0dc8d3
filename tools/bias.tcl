namespace eval bias {
    # reference current at 27 C and 1.2 V for each MOS corner with typical rppd,
    # the factor of each rppd corner, the temperature exponent and the supply
    # slope per volt, fitted by tools/reference_fit.tcl to the operating points
    # of 81 corners (three each of MOS, rppd, temperature and supply) within 1.0 %
    variable design {tt 62.64e-6 ss 59.55e-6 ff 63.26e-6}
    variable resistor {typ 1.0 wcs 0.8842 bcs 1.1475}
    variable exponent 0.5603
    variable slope 0.0304
    variable tolerance 0.10
}

# the run's corner, from the environment that signoff sets
proc bias::corner {} {
    foreach name {SIGNOFF_PROCESS SIGNOFF_RES SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set, so the reference window is unknown"
        }
    }
    foreach name {SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![string is double -strict $::env($name)]} {
            error "$name '$::env($name)' is not a number"
        }
    }
    return [list $::env(SIGNOFF_PROCESS) $::env(SIGNOFF_RES) $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD)]
}

proc bias::design {process res temp vdd} {
    variable design
    variable resistor
    variable exponent
    variable slope
    if {![dict exists $design $process]} {
        error "no reference design value for process '$process'"
    }
    if {![dict exists $resistor $res]} {
        error "no reference factor for rppd corner '$res'"
    }
    set kelvin [expr {$temp + 273.15}]
    return [expr {[dict get $design $process] * [dict get $resistor $res] \
        * ($kelvin / 300.15) ** $exponent * exp($slope * ($vdd - 1.2))}]
}

# window at a corner given as process, res, temp and vdd, or else at the run's
proc bias::window {args} {
    variable tolerance
    if {[llength $args] == 0} {
        set args [corner]
    }
    if {[llength $args] != 4} {
        error "a corner is process, res, temp and vdd, not '$args'"
    }
    set value [design {*}$args]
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
