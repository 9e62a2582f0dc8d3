source [file join [file dirname [file normalize [info script]]] common.tcl]

# common waveforms
set folder [common::scratch iip3]
set a1 8.0
set intercept_dbm 3.0
set a3 [expr {-4.0 / 3.0 * $a1 / [common::pin_amplitude $intercept_dbm] ** 2}]
set x [common::pin_amplitude -30]
common::waveform [file join $folder twotone.dat] [common::cubic $a1 $a3 $x 1.00e9 1.02e9]
common::waveform [file join $folder floor.dat] [common::tones [list [list 1.00e9 [expr {$a1 * $x}]]]]

# exact levels of the cubic
# The tone carries its own compression, a1 x + 9/4 a3 x^3, so the measured
# intercept sits that far from the textbook one.
set tone [expr {abs($a1 * $x + 9.0 / 4.0 * $a3 * $x ** 3)}]
set product [expr {abs(3.0 / 4.0 * $a3 * $x ** 3)}]
set exact [expr {-30.0 + 10.0 * log10($tone / $product)}]

proc iip3 {args} {
    return [common::tool iip3.tcl --span 50e-9 --f1 1.00e9 --f2 1.02e9 --pin -30 {*}$args]
}

proc refused {result} {
    lassign $result status output messages
    return [expr {$status != 0 && ![string match *iip3_dbm* $output] && $messages ne ""}]
}

test iip3-cubic-exact {a known cubic gives its exact intercept} -body {
    lassign [iip3 --dir $folder] status output
    list $status [common::close_to $exact [common::figure $output iip3_dbm] 0.001]
} -result {0 1}

test iip3-cubic-fine-step {the cubic sampled at 1 ps, as the bench writes it} -body {
    set fine [common::scratch iip3-fine]
    common::waveform [file join $fine twotone.dat] [common::cubic $a1 $a3 $x 1.00e9 1.02e9] {t {expr {1.4e-3}}} -step 1e-12
    common::waveform [file join $fine floor.dat] [common::tones [list [list 1.00e9 [expr {$a1 * $x}]]]] {t {expr {1.4e-3}}} -step 1e-12
    lassign [iip3 --dir $fine] status output
    list $status [common::close_to $exact [common::figure $output iip3_dbm] 0.001]
} -result {0 1}

test iip3-cubic-textbook {the intercept of a known cubic is 4/3 |a1/a3| to 0.01 dB} -body {
    lassign [iip3 --dir $folder] status output
    common::close_to $intercept_dbm [common::figure $output iip3_dbm] 0.01
} -result 1

test iip3-cubic-levels {tone and product levels of the cubic in dBV} -body {
    lassign [iip3 --dir $folder] status output
    list \
        [common::close_to [expr {20.0 * log10($tone)}] [common::figure $output tone_low_dbv] 1e-3] \
        [common::close_to [expr {20.0 * log10($tone)}] [common::figure $output tone_high_dbv] 1e-3] \
        [common::close_to [expr {20.0 * log10($product)}] [common::figure $output im3_low_dbv] 1e-3] \
        [common::close_to [expr {20.0 * log10($product)}] [common::figure $output im3_high_dbv] 1e-3]
} -result {1 1 1 1}

test iip3-input-power {the intercept follows --pin one for one} -body {
    lassign [iip3 --dir $folder] status reference
    lassign [common::tool iip3.tcl --span 50e-9 --f1 1.00e9 --f2 1.02e9 --pin -20 --dir $folder] status shifted
    common::close_to 10.0 [expr {[common::figure $shifted iip3_dbm] - [common::figure $reference iip3_dbm]}] 1e-6
} -result 1

test iip3-swapped-order {swapped tone order gives the same figures} -body {
    lassign [iip3 --dir $folder] status forward
    lassign [common::tool iip3.tcl --span 50e-9 --f1 1.02e9 --f2 1.00e9 --pin -30 --dir $folder] status backward
    expr {$forward eq $backward && [string match *iip3_dbm* $forward]}
} -result 1

test iip3-signoff-folder {relative names are taken in SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) $folder
    lassign [iip3] status output
    unset env(SIGNOFF_DIR)
    list $status [common::close_to $exact [common::figure $output iip3_dbm] 0.001]
} -result {0 1}

test iip3-no-folder {no SIGNOFF_DIR and no --dir fails} -body {
    refused [iip3]
} -result 1

# unequal products
# Tones of 0.1 and 0.05 V make the pairing of each product with its own
# neighbour visible; each level is a plain cosine so its figure is exact.
proc unequal {name low high} {
    set path [file join $::folder $name]
    common::waveform $path [common::tones [list \
        {1.00e9 0.1} {1.02e9 0.05 0.7} [list 0.98e9 $low 1.1] [list 1.04e9 $high 2.3]]]
    return $path
}

proc expected {tone product} {
    return [expr {-30.0 + 10.0 * log10($tone / $product)}]
}

test iip3-low-worse {a larger low product gives the low intercept} -body {
    unequal low.dat 1e-3 1e-5
    lassign [iip3 --dir $folder --data low.dat] status output
    list $status \
        [common::close_to [expected 0.1 1e-3] [common::figure $output iip3_dbm] 1e-4] \
        [common::close_to [expected 0.1 1e-3] [common::figure $output iip3_low_dbm] 1e-4] \
        [common::close_to [expected 0.05 1e-5] [common::figure $output iip3_high_dbm] 1e-4]
} -result {0 1 1 1}

test iip3-high-worse {a larger high product gives the high intercept} -body {
    unequal high.dat 1e-5 1e-3
    lassign [iip3 --dir $folder --data high.dat] status output
    list $status \
        [common::close_to [expected 0.05 1e-3] [common::figure $output iip3_dbm] 1e-4] \
        [common::close_to [expected 0.1 1e-5] [common::figure $output iip3_low_dbm] 1e-4] \
        [common::close_to [expected 0.05 1e-3] [common::figure $output iip3_high_dbm] 1e-4]
} -result {0 1 1 1}

test iip3-neighbour-tone {equal products are each referred to their own tone} -body {
    unequal equal.dat 1e-4 1e-4
    lassign [iip3 --dir $folder --data equal.dat] status output
    list \
        [common::close_to [expected 0.1 1e-4] [common::figure $output iip3_low_dbm] 1e-4] \
        [common::close_to [expected 0.05 1e-4] [common::figure $output iip3_high_dbm] 1e-4] \
        [common::close_to [expected 0.05 1e-4] [common::figure $output iip3_dbm] 1e-4]
} -result {1 1 1}

test iip3-unequal-swapped {unequal products with the tones given in reverse} -body {
    unequal low.dat 1e-3 1e-5
    lassign [common::tool iip3.tcl --span 50e-9 --f1 1.02e9 --f2 1.00e9 --pin -30 --dir $folder --data low.dat] status output
    list $status [common::close_to [expected 0.1 1e-3] [common::figure $output iip3_dbm] 1e-4]
} -result {0 1}

# unreadable input
test iip3-missing-data {a missing waveform fails} -body {
    refused [iip3 --dir $folder --data absent.dat]
} -result 1

test iip3-missing-floor {a missing floor file fails} -body {
    refused [iip3 --dir $folder --floor absent.dat]
} -result 1

test iip3-empty {an empty file fails} -body {
    close [open [file join $folder empty.dat] w]
    refused [iip3 --dir $folder --data empty.dat]
} -result 1

test iip3-header-only {a file with a header and no rows fails} -body {
    common::write [file join $folder header.dat] [list " time  vout  isup"]
    refused [iip3 --dir $folder --data header.dat]
} -result 1

test iip3-no-header {a file without vector names fails} -body {
    set lines [common::lines [file join $folder twotone.dat]]
    common::write [file join $folder bare.dat] [lrange $lines 1 end]
    refused [iip3 --dir $folder --data bare.dat]
} -result 1

test iip3-garbled-field {a non-numeric field fails} -body {
    set source [file join $folder twotone.dat]
    set line [lindex [common::lines $source] 2000]
    common::replace_line $source [file join $folder garbled.dat] 2000 [lreplace $line 1 1 1.5e-0x]
    refused [iip3 --dir $folder --data garbled.dat]
} -result 1

test iip3-nan-field {a nan field fails} -body {
    set source [file join $folder twotone.dat]
    set line [lindex [common::lines $source] 2000]
    common::replace_line $source [file join $folder nan.dat] 2000 [lreplace $line 1 1 nan]
    refused [iip3 --dir $folder --data nan.dat]
} -result 1

test iip3-short-row {a row with a field missing fails} -body {
    set source [file join $folder twotone.dat]
    set line [lindex [common::lines $source] 2000]
    common::replace_line $source [file join $folder short.dat] 2000 [lrange $line 0 1]
    refused [iip3 --dir $folder --data short.dat]
} -result 1

test iip3-missing-column {a file without isup fails} -body {
    common::drop_column [file join $folder twotone.dat] [file join $folder nosupply.dat] 2
    refused [iip3 --dir $folder --data nosupply.dat]
} -result 1

test iip3-floor-missing-column {a floor file without vout fails} -body {
    common::drop_column [file join $folder floor.dat] [file join $folder nosignal.dat] 1
    refused [iip3 --dir $folder --floor nosignal.dat]
} -result 1

test iip3-nonuniform {an uneven time step fails} -body {
    set source [file join $folder twotone.dat]
    set line [lindex [common::lines $source] 3000]
    set time [format %.15e [expr {[lindex $line 0] + 0.3e-12}]]
    common::replace_line $source [file join $folder uneven.dat] 3000 [lreplace $line 0 0 $time]
    refused [iip3 --dir $folder --data uneven.dat]
} -result 1

test iip3-partial-cycles {a window that does not hold whole cycles fails} -body {
    common::waveform [file join $folder partial.dat] [common::cubic $a1 $a3 $x 1.00e9 1.02e9] {t {expr {1.4e-3}}} -span 49.5e-9
    refused [iip3 --dir $folder --data partial.dat]
} -result 1

test iip3-bad-option {a non-numeric --pin fails} -body {
    refused [common::tool iip3.tcl --span 50e-9 --f1 1.00e9 --f2 1.02e9 --pin minus30 --dir $folder]
} -result 1

test iip3-missing-option {a missing --pin fails} -body {
    refused [common::tool iip3.tcl --span 50e-9 --f1 1.00e9 --f2 1.02e9 --dir $folder]
} -result 1

# supply drift
test iip3-drift-fails {isup moving by 0.2 % fails} -body {
    common::waveform [file join $folder drift.dat] [common::cubic $a1 $a3 $x 1.00e9 1.02e9] [common::drifting 1.4e-3 0.2]
    refused [iip3 --dir $folder --data drift.dat]
} -result 1

test iip3-drift-falling {isup falling by 0.2 % fails} -body {
    common::waveform [file join $folder falling.dat] [common::cubic $a1 $a3 $x 1.00e9 1.02e9] [common::drifting 1.4e-3 -0.2]
    refused [iip3 --dir $folder --data falling.dat]
} -result 1

test iip3-drift-beat {a 0.5 % supply ripple at the 20 MHz beat is no drift} -body {
    common::waveform [file join $folder beat.dat] [common::cubic $a1 $a3 $x 1.00e9 1.02e9] \
        {t {expr {1.4e-3 * (1.0 + 0.005 * cos(2.0 * acos(-1.0) * 20e6 * $t + 0.7))}}}
    lassign [iip3 --dir $folder --data beat.dat] status output
    list $status [common::close_to 0.0 [common::figure $output idd_drift_pct] 0.001]
} -result {0 1}

test iip3-drift-windows-apart {drift windows that are no whole beat period apart fail} -body {
    common::waveform [file join $folder short.dat] [common::cubic $a1 $a3 $x 1.00e9 1.02e9] {t {expr {1.4e-3}}} -span 50e-9
    refused [iip3 --dir $folder --data short.dat --floor short.dat]
} -result 1

test iip3-drift-passes {isup moving by 0.05 % passes and is reported} -body {
    common::waveform [file join $folder settled.dat] [common::cubic $a1 $a3 $x 1.00e9 1.02e9] [common::drifting 1.4e-3 0.05]
    lassign [iip3 --dir $folder --data settled.dat] status output
    list $status [common::close_to 0.05 [common::figure $output idd_drift_pct] 0.001]
} -result {0 1}

test iip3-supply-sign {a negative supply current fails} -body {
    common::waveform [file join $folder negative.dat] [common::cubic $a1 $a3 $x 1.00e9 1.02e9] {t {expr {-1.4e-3}}}
    refused [iip3 --dir $folder --data negative.dat]
} -result 1

# floor check
proc floor_file {name margin} {
    set level [expr {$::product * 10.0 ** (-$margin / 20.0)}]
    common::waveform [file join $::folder $name] [common::tones [list \
        [list 1.00e9 [expr {$::a1 * $::x}]] [list 0.98e9 $level 0.4] [list 1.04e9 [expr {$level / 3.0}] 1.9]]]
}

test iip3-floor-fails {floor bins only 10 dB under the product fail} -body {
    floor_file floor10.dat 10.0
    refused [iip3 --dir $folder --floor floor10.dat]
} -result 1

test iip3-floor-passes {floor bins 30 dB under the product pass and are reported} -body {
    floor_file floor30.dat 30.0
    lassign [iip3 --dir $folder --floor floor30.dat] status output
    list $status [common::close_to 30.0 [common::figure $output floor_margin_db] 0.01]
} -result {0 1}

test iip3-floor-settings {a floor run with another step fails} -body {
    common::waveform [file join $folder coarse.dat] [common::tones [list [list 1.00e9 [expr {$a1 * $x}]]]] {t {expr {1.4e-3}}} -step 20e-12
    refused [iip3 --dir $folder --floor coarse.dat]
} -result 1

# drain column
# vdrain carries a cubic with its own intercept, so the two figures differ
test iip3-drain-column {a second cubic in the drain column gives its own intercept} -body {
    set drains [common::scratch iip3-drain]
    set a3_drain [expr {-4.0 / 3.0 * $a1 / [common::pin_amplitude 9.0] ** 2}]
    set outputs [common::cubic $a1 $a3 $x 1.00e9 1.02e9]
    set inner [common::cubic $a1 $a3_drain $x 1.00e9 1.02e9]
    set channel [open [file join $drains twotone.dat] w]
    puts $channel " time                   vout                   vdrain                 isup"
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {20e-9 + $i * 10e-12}]
        puts $channel [format " %.15e  %.15e  %.15e  %.15e" $t [apply $outputs $t] [apply $inner $t] 1.4e-3]
    }
    close $channel
    file copy [file join $folder floor.dat] [file join $drains floor.dat]
    set tone_drain [expr {abs($a1 * $x + 9.0 / 4.0 * $a3_drain * $x ** 3)}]
    set product_drain [expr {abs(3.0 / 4.0 * $a3_drain * $x ** 3)}]
    set exact_drain [expr {-30.0 + 10.0 * log10($tone_drain / $product_drain)}]
    lassign [iip3 --dir $drains --drain vdrain] status output
    list $status [common::close_to $exact [common::figure $output iip3_dbm] 0.001] \
        [common::close_to $exact_drain [common::figure $output iip3_drain_dbm] 0.001]
} -result {0 1 1}

test iip3-drain-missing {a drain column that the file lacks fails} -body {
    refused [iip3 --dir $folder --drain vdrain]
} -result 1

test iip3-drain-absent {without --drain no drain figure is printed} -body {
    lassign [iip3 --dir $folder] status output
    list $status [string match *iip3_drain_dbm* $output]
} -result {0 0}

# headroom groups
# Two columns with troughs of 0.12 V and 0.07 V at different times, and a
# third group that holds one of them alone.
proc headroom_file {} {
    set folder [common::scratch iip3-margins]
    set outputs [common::cubic $::a1 $::a3 $::x 1.00e9 1.02e9]
    set channel [open [file join $folder twotone.dat] w]
    puts $channel " time                   vout                   isup                   m2a                    m2b"
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {20e-9 + $i * 10e-12}]
        set m2a [expr {0.2 - 0.08 * cos(2.0 * $common::pi * 1.00e9 * $t)}]
        set m2b [expr {0.2 - 0.13 * cos(2.0 * $common::pi * 1.02e9 * $t + 0.4)}]
        puts $channel [format " %.15e  %.15e  %.15e  %.15e  %.15e" $t [apply $outputs $t] 1.4e-3 $m2a $m2b]
    }
    close $channel
    file copy [file join $::folder floor.dat] [file join $folder floor.dat]
    return $folder
}

test iip3-margins-least {each group prints the least value of its columns} -body {
    set margins [headroom_file]
    lassign [iip3 --dir $margins --margins "cascode_margin_v:m2a,m2b side_a_v:m2a"] status output
    list $status [common::close_to 0.07 [common::figure $output cascode_margin_v] 1e-4] \
        [common::close_to 0.12 [common::figure $output side_a_v] 1e-4] \
        [common::close_to $exact [common::figure $output iip3_dbm] 0.001]
} -result {0 1 1 1}

test iip3-margins-order {the columns of a group in either order give the same trough} -body {
    set margins [headroom_file]
    lassign [iip3 --dir $margins --margins "cascode_margin_v:m2b,m2a"] status output
    list $status [common::close_to 0.07 [common::figure $output cascode_margin_v] 1e-4]
} -result {0 1}

test iip3-margins-missing-column {a margin column that the file lacks fails} -body {
    refused [iip3 --dir $folder --margins "cascode_margin_v:m2a,m2b"]
} -result 1

test iip3-margins-garbled {a group without columns fails} -body {
    set margins [headroom_file]
    refused [iip3 --dir $margins --margins "cascode_margin_v"]
} -result 1

common::finish
