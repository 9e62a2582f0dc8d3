source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [common::scratch mode_settle]

proc refused {result} {
    lassign $result status output messages
    return [expr {$status != 0 && ![string match *settle_us* $output] && $messages ne ""}]
}

# vb1, vb2 and vbf on a 1 ns grid from 0 to 4 us, each a lambda of time
proc record {name vb1 vb2 vbf} {
    set lines [list " time  vb1  vb2  vbf"]
    for {set step 0} {$step <= 4000} {incr step} {
        set t [expr {$step * 1e-9}]
        lappend lines [format " %.15e  %.15e  %.15e  %.15e" $t [apply $vb1 $t] [apply $vb2 $t] [apply $vbf $t]]
    }
    return [common::write [file join $::folder $name] $lines]
}

# a step of height volts at edge that decays with tau, and is gone by the next edge
proc kick {level height edge tau} {
    return [list t [format {expr {%.17g + ($t >= %.17g ? %.17g * exp(-($t - %.17g) / %.17g) : 0.0)}} \
        $level $edge $height $edge $tau]]
}

proc flat {level} {
    return [list t [format {expr {%.17g}} $level]]
}

proc settle {name args} {
    return [common::tool mode_settle.tcl --dir $::folder --data $name {*}$args]
}

test mode-settle-exponential {a 50 mV kick that decays with 100 ns leaves the 10 mV band at 100 ns times ln 5} -body {
    record decay.dat [kick 0.6 0.05 0.2e-6 100e-9] [flat 1.0] [flat 0.9]
    lassign [settle decay.dat --edges "0.2e-6 2.2e-6"] status output
    list $status [common::close_to [expr {0.1 * log(5.0)}] [common::figure $output settle_us] 1.5e-3] \
        [common::close_to 50.0 [common::figure $output excursion_mv] 1e-3]
} -result {0 1 1}

test mode-settle-flat {nodes that never move give zero} -body {
    record flat.dat [flat 0.6] [flat 1.0] [flat 0.9]
    lassign [settle flat.dat --edges "0.2e-6 2.2e-6"] status output
    list $status [common::figure $output settle_us] [common::figure $output excursion_mv]
} -result {0 0.0000 0.0000}

test mode-settle-worst-edge {the slower edge sets the figure, whichever node and edge it is} -body {
    set fast [kick 1.0 -0.05 2.2e-6 20e-9]
    set slow [kick 0.9 0.05 0.2e-6 200e-9]
    record first.dat [flat 0.6] $fast $slow
    record second.dat [flat 0.6] [kick 1.0 -0.05 2.2e-6 200e-9] [kick 0.9 0.05 0.2e-6 20e-9]
    set figures {}
    foreach name {first.dat second.dat} {
        lassign [settle $name --edges "2.2e-6 0.2e-6"] status output
        lappend figures $status [common::close_to [expr {0.2 * log(5.0)}] [common::figure $output settle_us] 1.5e-3]
    }
    set figures
} -result {0 1 0 1}

test mode-settle-final-per-segment {each segment is judged against its own final value} -body {
    set step [list t {expr {$t < 2.2e-6 ? 1.0 : 1.03}}]
    record levels.dat [flat 0.6] $step [flat 0.9]
    lassign [settle levels.dat --edges "0.2e-6 2.2e-6"] status output
    list $status [common::figure $output settle_us] [common::figure $output excursion_mv]
} -result {0 0.0000 0.0000}

test mode-settle-sign {a kick below the final value counts as one above it} -body {
    record below.dat [kick 0.6 -0.05 0.2e-6 100e-9] [flat 1.0] [flat 0.9]
    lassign [settle below.dat --edges "0.2e-6 2.2e-6"] status output
    list $status [common::close_to [expr {0.1 * log(5.0)}] [common::figure $output settle_us] 1.5e-3]
} -result {0 1}

test mode-settle-tolerance {a 30 mV band shortens the time to tau ln(5/3)} -body {
    record band.dat [kick 0.6 0.05 0.2e-6 100e-9] [flat 1.0] [flat 0.9]
    lassign [settle band.dat --edges "0.2e-6 2.2e-6" --tolerance 30e-3] status output
    list $status [common::close_to [expr {0.1 * log(5.0 / 3.0)}] [common::figure $output settle_us] 1.5e-3]
} -result {0 1}

test mode-settle-missing {a missing record fails} -body {
    refused [settle nothing.dat --edges "0.2e-6 2.2e-6"]
} -result 1

test mode-settle-garbled {a garbled line fails} -body {
    set source [record good.dat [flat 0.6] [flat 1.0] [flat 0.9]]
    common::replace_line $source [file join $::folder garbled.dat] 100 " 9.9e-08  0.6  oops  0.9"
    refused [settle garbled.dat --edges "0.2e-6 2.2e-6"]
} -result 1

test mode-settle-missing-column {a record without vbf fails} -body {
    set source [record full.dat [flat 0.6] [flat 1.0] [flat 0.9]]
    common::drop_column $source [file join $::folder short.dat] 3
    refused [settle short.dat --edges "0.2e-6 2.2e-6"]
} -result 1

test mode-settle-edge-outside {an edge after the end of the record fails} -body {
    record outside.dat [flat 0.6] [flat 1.0] [flat 0.9]
    refused [settle outside.dat --edges "0.2e-6 5e-6"]
} -result 1

test mode-settle-short-segment {a segment shorter than the hold fails} -body {
    record short_hold.dat [flat 0.6] [flat 1.0] [flat 0.9]
    refused [settle short_hold.dat --edges "0.2e-6 3.5e-6"]
} -result 1

common::finish
