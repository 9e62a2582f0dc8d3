source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $common::tools wrdata.tcl]
source [file join $common::tools bias.tcl]

set folder [common::scratch bias]
set env(SIGNOFF_PROCESS) tt
set env(SIGNOFF_RES) typ
set env(SIGNOFF_TEMP) 27
set env(SIGNOFF_VDD) 1.2
set design [bias::design tt typ 27 1.2]

proc refused {result figure} {
    lassign $result status output messages
    return [expr {$status != 0 && ![string match *$figure* $output] && $messages ne ""}]
}

proc bias_file {name current} {
    return [common::write [file join $::folder $name] [list " vdd iref" [format " 1.2 %.15e" $current]]]
}

# window
test bias-window-edges {the window is 10 % either side of the design value} -body {
    lassign [bias::window] low high
    list [common::close_to [expr {0.9 * $design}] $low 1e-15] [common::close_to [expr {1.1 * $design}] $high 1e-15]
} -result {1 1}

test bias-window-hot {the design value at 85 C follows the temperature exponent} -body {
    set expected [expr {$design * (358.15 / 300.15) ** $bias::exponent}]
    common::close_to $expected [bias::design tt typ 85 1.2] 1e-15
} -result 1

test bias-inside {9 % low and 9 % high both pass} -body {
    list [bias::verify [expr {0.91 * $design}] low] [bias::verify [expr {1.09 * $design}] high]
} -result [list [expr {0.91 * $design}] [expr {1.09 * $design}]]

test bias-outside-low {11 % low fails} -body {
    bias::verify [expr {0.89 * $design}] low
} -returnCodes error -match glob -result {*outside its start-up window*}

test bias-outside-high {11 % high fails} -body {
    bias::verify [expr {1.11 * $design}] high
} -returnCodes error -match glob -result {*outside its start-up window*}

test bias-zero {a reference stuck at zero fails} -body {
    bias::verify 0.0 stuck
} -returnCodes error -match glob -result {*outside*}

test bias-unknown-process {a process with no design value fails} -body {
    bias::design nokit typ 27 1.2
} -returnCodes error -match glob -result {*no reference design value*}

test bias-unknown-res {an rppd corner with no factor fails} -body {
    bias::design tt high 27 1.2
} -returnCodes error -match glob -result {*no reference factor*}

test bias-no-corner {a run without SIGNOFF_TEMP fails} -body {
    set saved $env(SIGNOFF_TEMP)
    unset env(SIGNOFF_TEMP)
    set code [catch {bias::window} message]
    set env(SIGNOFF_TEMP) $saved
    list $code [string match *SIGNOFF_TEMP* $message]
} -result {1 1}

test bias-no-res {a run without SIGNOFF_RES fails} -body {
    set saved $env(SIGNOFF_RES)
    unset env(SIGNOFF_RES)
    set code [catch {bias::window} message]
    set env(SIGNOFF_RES) $saved
    list $code [string match *SIGNOFF_RES* $message]
} -result {1 1}

test bias-supply {the design value follows the supply slope} -body {
    set expected [expr {$design * exp($bias::slope * (1.32 - 1.2))}]
    common::close_to $expected [bias::design tt typ 27 1.32] 1e-15
} -result 1

# crossings with the passives against the transistors
# The currents are those of the operating point at each corner.
proc at_corner {process res temp vdd script} {
    set saved [list $::env(SIGNOFF_PROCESS) $::env(SIGNOFF_RES) $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD)]
    lassign [list $process $res $temp $vdd] ::env(SIGNOFF_PROCESS) ::env(SIGNOFF_RES) ::env(SIGNOFF_TEMP) ::env(SIGNOFF_VDD)
    set code [catch {uplevel 1 $script} result]
    lassign $saved ::env(SIGNOFF_PROCESS) ::env(SIGNOFF_RES) ::env(SIGNOFF_TEMP) ::env(SIGNOFF_VDD)
    return [list $code $result]
}

test bias-fast-hot-high-resistance {ff, 85 C, 1.08 V with wcs rppd passes its 63.0 uA} -body {
    at_corner ff wcs 85 1.08 {bias::verify 62.96e-6 crossing}
} -result {0 62.96e-6}

test bias-slow-cold-low-resistance {ss, -20 C, 1.08 V with bcs rppd passes its 63.4 uA} -body {
    at_corner ss bcs -20 1.08 {bias::verify 63.39e-6 crossing}
} -result {0 63.39e-6}

test bias-crossing-stuck {a reference stuck at 1.7 uA at the swapped corner fails} -body {
    lassign [at_corner ss bcs -20 1.08 {bias::verify 1.7e-6 stuck}] code message
    list $code [string match *outside* $message]
} -result {1 1}

test bias-crossing-wrong-passives {the fast, hot current of bcs rppd, 81.3 uA, fails at the wcs corner} -body {
    lassign [at_corner ff wcs 85 1.08 {bias::verify 81.26e-6 crossing}] code message
    list $code [string match *outside* $message]
} -result {1 1}

test release-crossing {figures are printed at the fast, hot, high-resistance crossing} -body {
    bias_file crossing.dat 62.96e-6
    common::write [file join $folder ac.txt] {"gain_db = 15.1"}
    lassign [at_corner ff wcs 85 1.08 {common::tool release.tcl --figures ac.txt --bias crossing.dat --dir $folder}] code result
    lassign $result status output
    list $code $status [common::figure $output gain_db]
} -result {0 0 15.1}

test release-crossing-stuck {no figure is printed when the reference is stuck at that crossing} -body {
    bias_file stuck.dat 0.0
    common::write [file join $folder ac.txt] {"gain_db = 15.1"}
    lassign [at_corner ff wcs 85 1.08 {common::tool release.tcl --figures ac.txt --bias stuck.dat --dir $folder}] code result
    list $code [refused $result gain_db]
} -result {0 1}

# release of figures
test release-prints {figures are printed once the reference lies in its window} -body {
    bias_file bias.dat $design
    common::write [file join $folder ac.txt] {"gain_db = 14.5" "s11_max_db = -12.25"}
    lassign [common::tool release.tcl --figures ac.txt --dir $folder] status output
    list $status [common::figure $output gain_db] [common::figure $output s11_max_db]
} -result {0 14.5 -12.25}

test release-held {no figure is printed when the reference lies outside} -body {
    bias_file low.dat [expr {0.5 * $design}]
    common::write [file join $folder ac.txt] {"gain_db = 14.5"}
    refused [common::tool release.tcl --figures ac.txt --bias low.dat --dir $folder] gain_db
} -result 1

test release-garbled {a line that is no figure fails} -body {
    bias_file bias.dat $design
    common::write [file join $folder bad.txt] {"gain_db = 14.5" "s11_max_db = n/a"}
    refused [common::tool release.tcl --figures bad.txt --dir $folder] gain_db
} -result 1

test release-missing {a missing figures file fails} -body {
    bias_file bias.dat $design
    refused [common::tool release.tcl --figures absent.txt --dir $folder] iref
} -result 1

test release-no-bias {a missing bias file fails} -body {
    file delete [file join $folder bias.dat]
    common::write [file join $folder ac.txt] {"gain_db = 14.5"}
    refused [common::tool release.tcl --figures ac.txt --dir $folder] gain_db
} -result 1

# one-tone gain
proc tone_file {name gain cycles {iref {}}} {
    if {$iref eq ""} {
        set iref $::design
    }
    set lines [list " time vin vout iref"]
    set pi [expr {acos(-1.0)}]
    set count [expr {$cycles * 200}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {2.02e-6 + $i * 5e-12}]
        set vin [expr {0.0141 * sin(2.0 * $pi * 1e9 * $t)}]
        set vout [expr {$gain * 0.0141 * sin(2.0 * $pi * 1e9 * $t + 2.1) + 0.003}]
        lappend lines [format " %.15e %.15e %.15e %.15e" $t $vin $vout $iref]
    }
    return [common::write [file join $::folder $name] $lines]
}

test gain-known {a gain of 5.3 with a phase shift and an offset reads 14.486 dB} -body {
    tone_file tone.dat 5.3 20
    lassign [common::tool gain.tcl --data tone.dat --dir $folder] status output
    list $status [common::close_to [expr {20.0 * log10(5.3)}] [common::figure $output gain_db] 1e-3]
} -result {0 1}

test gain-loss {a gain of 0.5 reads -6.02 dB} -body {
    tone_file loss.dat 0.5 20
    lassign [common::tool gain.tcl --data loss.dat --dir $folder] status output
    list $status [common::close_to -6.0206 [common::figure $output gain_db] 1e-3]
} -result {0 1}

test gain-partial-cycles {a record of 20.5 cycles fails} -body {
    set lines [common::lines [tone_file long.dat 5.3 21]]
    common::write [file join $folder partial.dat] [lrange $lines 0 end-100]
    refused [common::tool gain.tcl --data partial.dat --dir $folder] gain_db
} -result 1

test gain-bias-outside {a reference outside its window gives no gain} -body {
    tone_file starved.dat 5.3 20 [expr {0.2 * $design}]
    refused [common::tool gain.tcl --data starved.dat --dir $folder] gain_db
} -result 1

test gain-missing-column {a file without vin fails} -body {
    tone_file full.dat 5.3 20
    common::drop_column [file join $folder full.dat] [file join $folder novin.dat] 1
    refused [common::tool gain.tcl --data novin.dat --dir $folder] gain_db
} -result 1

# start-up
# iref and the bias nodes are zero until entry, then at their final values,
# with an optional excursion of iref out of the window from leave to back and
# an optional node held off its final value by offset until a given time.
proc startup_file {name stop entry {leave {}} {back {}} {branch 0.1e-6} {late {}}} {
    set lines [list " time iref branch vb1 vb2 vbf"]
    set step [expr {$stop / 2000.0}]
    lassign $late late_node late_time late_offset
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * $step}]
        set current [expr {$t < $entry ? 0.0 : $::design}]
        if {$leave ne "" && $t >= $leave && $t < $back} {
            set current [expr {1.3 * $::design}]
        }
        set start_up [expr {$t < $entry ? 5e-6 : $branch}]
        set row [list $t $current $start_up]
        foreach node {vb1 vb2 vbf} final {0.59 0.96 0.91} {
            set voltage [expr {$t < $entry ? 0.0 : $final}]
            if {$node eq $late_node && $t >= $entry && $t < $late_time} {
                set voltage [expr {$final + $late_offset}]
            }
            lappend row $voltage
        }
        lappend lines " [join [lmap value $row {format %.15e $value}] { }]"
    }
    return [common::write [file join $::folder $name] $lines]
}

proc startup {fast slow} {
    return [common::tool startup.tcl --fast $fast --slow $slow --fast-ramp 1e-6 --slow-ramp 100e-6 --dir $::folder]
}

test startup-fast-later {entry 0.3 us after the fast ramp and 0.1 us after the slow one reads 0.3 us} -body {
    startup_file fast.dat 4e-6 1.3e-6
    startup_file slow.dat 103e-6 100.1e-6
    lassign [startup fast.dat slow.dat] status output
    list $status [common::close_to 0.3 [common::figure $output startup_us] 0.005] \
        [common::close_to 0.1 [common::figure $output startup_slow_us] 0.06]
} -result {0 1 1}

test startup-slow-later {entry 0.1 us after the fast ramp and 0.6 us after the slow one reads the slow one} -body {
    startup_file fast.dat 4e-6 1.1e-6
    startup_file slow.dat 103e-6 100.6e-6
    lassign [startup fast.dat slow.dat] status output
    list $status [common::close_to 0.6 [common::figure $output startup_us] 0.06]
} -result {0 1}

test startup-before-end {entry during the ramp reads zero} -body {
    startup_file fast.dat 4e-6 0.8e-6
    startup_file slow.dat 103e-6 90e-6
    lassign [startup fast.dat slow.dat] status output
    list $status [common::figure $output startup_us]
} -result {0 0.0000}

test startup-excursion {a reference that leaves its window counts from its last entry} -body {
    startup_file fast.dat 4e-6 1.1e-6 1.4e-6 1.7e-6
    startup_file slow.dat 103e-6 100.1e-6
    lassign [startup fast.dat slow.dat] status output
    list $status [common::close_to 0.7 [common::figure $output startup_us] 0.005]
} -result {0 1}

test startup-branch-on {a start-up branch left at 2 % of the reference gives no figure} -body {
    startup_file fast.dat 4e-6 1.1e-6 {} {} [expr {0.02 * $design}]
    startup_file slow.dat 103e-6 100.1e-6
    refused [startup fast.dat slow.dat] startup_us
} -result 1

test startup-branch-off {a start-up branch at 0.5 % of the reference is reported} -body {
    startup_file fast.dat 4e-6 1.1e-6 {} {} [expr {0.005 * $design}]
    startup_file slow.dat 103e-6 100.1e-6
    lassign [startup fast.dat slow.dat] status output
    list $status [common::close_to 0.5 [common::figure $output branch_pct] 1e-3]
} -result {0 1}

test startup-stuck {a reference stuck at zero gives no figure} -body {
    startup_file fast.dat 4e-6 1.0
    startup_file slow.dat 103e-6 100.1e-6
    refused [startup fast.dat slow.dat] startup_us
} -result 1

test startup-short-record {a record that ends under 2 us after the ramp fails} -body {
    startup_file fast.dat 2.5e-6 1.1e-6
    startup_file slow.dat 103e-6 100.1e-6
    refused [startup fast.dat slow.dat] startup_us
} -result 1

test startup-garbled {a garbled record fails} -body {
    set lines [common::lines [startup_file fast.dat 4e-6 1.1e-6]]
    common::write [file join $folder bad.dat] [lreplace $lines 10 10 " 2e-8 x 0"]
    startup_file slow.dat 103e-6 100.1e-6
    refused [startup bad.dat slow.dat] startup_us
} -result 1

# bias nodes
test startup-bias-entry {bias nodes that settle with iref read its entry time} -body {
    startup_file fast.dat 4e-6 1.3e-6
    startup_file slow.dat 103e-6 100.1e-6
    lassign [startup fast.dat slow.dat] status output
    list $status [common::close_to 0.3 [common::figure $output bias_settle_us] 0.005]
} -result {0 1}

test startup-bias-fast {vb2 30 mV high until 1.5 us reads 0.5 us after the fast ramp} -body {
    startup_file fast.dat 4e-6 1.1e-6 {} {} 0.1e-6 {vb2 1.5e-6 0.03}
    startup_file slow.dat 103e-6 100.1e-6
    lassign [startup fast.dat slow.dat] status output
    list $status [common::close_to 0.5 [common::figure $output bias_settle_us] 0.005] \
        [common::close_to 0.1 [common::figure $output startup_fast_us] 0.005]
} -result {0 1 1}

test startup-bias-slow {vbf 12 mV low until 101.2 us reads 1.2 us after the slow ramp} -body {
    startup_file fast.dat 4e-6 1.1e-6
    startup_file slow.dat 103e-6 100.1e-6 {} {} 0.1e-6 {vbf 101.2e-6 -0.012}
    lassign [startup fast.dat slow.dat] status output
    list $status [common::close_to 1.2 [common::figure $output bias_settle_us] 0.06]
} -result {0 1}

test startup-bias-within {vb1 8 mV off is within 10 mV and not counted} -body {
    startup_file fast.dat 4e-6 1.1e-6 {} {} 0.1e-6 {vb1 2.5e-6 0.008}
    startup_file slow.dat 103e-6 100.1e-6
    lassign [startup fast.dat slow.dat] status output
    list $status [common::close_to 0.1 [common::figure $output bias_settle_us] 0.005]
} -result {0 1}

test startup-bias-during-ramp {nodes that settle before the end of the ramp read zero} -body {
    startup_file fast.dat 4e-6 0.5e-6 {} {} 0.1e-6 {vb2 0.9e-6 0.05}
    startup_file slow.dat 103e-6 90e-6
    lassign [startup fast.dat slow.dat] status output
    list $status [common::figure $output bias_settle_us]
} -result {0 0.0000}

test startup-bias-column {a record without vbf gives no figure} -body {
    set path [startup_file fast.dat 4e-6 1.1e-6]
    common::drop_column $path [file join $folder no_vbf.dat] 5
    startup_file slow.dat 103e-6 100.1e-6
    refused [startup no_vbf.dat slow.dat] startup_us
} -result 1

unset env(SIGNOFF_PROCESS) env(SIGNOFF_RES) env(SIGNOFF_TEMP) env(SIGNOFF_VDD)
common::finish
