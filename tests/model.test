source [file join [file dirname [file normalize [info script]]] common.tcl]

# two-tone records through y = a1 x + a3 x^3, tones of the given amplitude
# at the pins, 1.00 and 1.02 GHz, 50 ns
proc twotone {path amplitude a1 a3 {span 50e-9}} {
    set step 10e-12
    set count [expr {int(round($span / $step)) + 1}]
    set channel [open $path w]
    puts $channel " time                   vpin                   vout"
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {40e-9 + $i * $step}]
        set x [expr {$amplitude * (cos(2.0 * $common::pi * 1.00e9 * $t + 0.4) + cos(2.0 * $common::pi * 1.02e9 * $t - 1.1))}]
        puts $channel [format " %.15e  %.15e  %.15e" $t $x [expr {$a1 * $x + $a3 * $x ** 3}]]
    }
    close $channel
    return $path
}

proc ac_figures {path values} {
    set lines {}
    dict for {name value} $values {
        lappend lines "$name = $value"
    }
    return [common::write $path $lines]
}

proc fit {folder args} {
    return [common::tool model_fit.tcl --dir $folder {*}$args]
}

proc refused {result} {
    lassign $result status output messages
    return [expr {$status != 0 && ![string match *vip3_v* $output] && $messages ne ""}]
}

# The intercept taken from a tone of A is vip3 sqrt(1 - 3 sign A^2 / vip3^2),
# because the cubic also moves the tone by 9/4 a3 A^3.
proc expected {intercept amplitude sign} {
    return [expr {$intercept * sqrt(1.0 - 3.0 * $sign * $amplitude ** 2 / $intercept ** 2)}]
}

# a compressing cubic with a 0.5 V intercept, a matched 100 ohm input
# and a loaded gain of 4 behind 100 ohm into 2 kohm
set folder [common::scratch model]
set a1 6.0
set intercept 0.5
set amplitude 0.02
set a3 [expr {-4.0 / 3.0 * $a1 / $intercept ** 2}]
twotone [file join $folder tones.dat] $amplitude $a1 $a3
set nominal {gain_re 4.0 gain_im 0.0 zin_re 100.0 zin_im 0.0 zload_re 2000.0 zload_im 0.0 zout_re 100.0 zout_im 0.0}
ac_figures [file join $folder ac.txt] $nominal

test model-cubic-exact {a known cubic gives its intercept and sense} -body {
    lassign [fit $folder --ac ac.txt --twotone tones.dat] status output
    list $status [common::close_to [expected $intercept $amplitude 1] [common::figure $output vip3_v] 1e-6] \
        [common::figure $output polarity] [common::close_to 0.0 [common::figure $output cubic_phase_deg] 0.01]
} -result {0 1 1 1}

test model-cubic-expanding {an expanding cubic gives polarity -1} -body {
    set expanding [common::scratch model-expanding]
    twotone [file join $expanding tones.dat] $amplitude $a1 [expr {-$a3}]
    ac_figures [file join $expanding ac.txt] $nominal
    lassign [fit $expanding --ac ac.txt --twotone tones.dat] status output
    list [common::close_to [expected $intercept $amplitude -1] [common::figure $output vip3_v] 1e-6] [common::figure $output polarity]
} -result {1 -1}

test model-cubic-doubled {a cubic twice as strong moves the intercept by 1/sqrt(2)} -body {
    set doubled [common::scratch model-doubled]
    twotone [file join $doubled tones.dat] $amplitude $a1 [expr {2.0 * $a3}]
    ac_figures [file join $doubled ac.txt] $nominal
    lassign [fit $doubled --ac ac.txt --twotone tones.dat] status output
    common::close_to [expected [expr {$intercept / sqrt(2.0)}] $amplitude 1] [common::figure $output vip3_v] 1e-6
} -result 1

test model-small-signal {gain, input resistance and output resistance of the ac figures} -body {
    lassign [fit $folder --ac ac.txt --twotone tones.dat] status output
    list [common::close_to [expr {20.0 * log10(4.0)}] [common::figure $output gain_db] 1e-4] \
        [common::close_to 4.2 [common::figure $output gain_unloaded] 1e-6] \
        [common::close_to 100.0 [common::figure $output rin_ohm] 1e-4] \
        [common::close_to 0.0 [common::figure $output cin_pf] 1e-9] \
        [common::close_to 100.0 [common::figure $output rout_ohm] 1e-4]
} -result {1 1 1 1 1}

test model-input-admittance {a capacitive input splits into rin and cin} -body {
    # 200 ohm in parallel with 1 pF at 1 GHz
    set admittance [expr {2.0 * $common::pi * 1e9 * 1e-12}]
    set size [expr {(1.0 / 200.0) ** 2 + $admittance ** 2}]
    set values [dict merge $nominal [dict create zin_re [expr {(1.0 / 200.0) / $size}] zin_im [expr {-$admittance / $size}]]]
    set admitting [common::scratch model-admittance]
    file copy [file join $folder tones.dat] $admitting
    ac_figures [file join $admitting ac.txt] $values
    lassign [fit $admitting --ac ac.txt --twotone tones.dat] status output
    list [common::close_to 200.0 [common::figure $output rin_ohm] 1e-3] \
        [common::close_to 1.0 [common::figure $output cin_pf] 1e-6]
} -result {1 1}

test model-complex-load {the unloaded gain undoes a complex load} -body {
    set loading [common::scratch model-load]
    file copy [file join $folder tones.dat] $loading
    ac_figures [file join $loading ac.txt] [dict merge $nominal {zload_re 1000.0 zload_im -1000.0}]
    lassign [fit $loading --ac ac.txt --twotone tones.dat] status output
    common::close_to [expr {4.0 * hypot(1100.0, -1000.0) / hypot(1000.0, -1000.0)}] [common::figure $output gain_unloaded] 1e-5
} -result 1

# refusals
test model-missing-tone {a missing two-tone record fails} -body {
    refused [fit $folder --ac ac.txt --twotone absent.dat]
} -result 1

test model-missing-ac {a missing ac file fails} -body {
    refused [fit $folder --ac absent.txt --twotone tones.dat]
} -result 1

test model-truncated-tone {a record cut in the middle of a row fails} -body {
    set lines [common::lines [file join $folder tones.dat]]
    common::write [file join $folder cut.dat] [lreplace $lines 500 500 [lrange [lindex $lines 500] 0 1]]
    refused [fit $folder --ac ac.txt --twotone cut.dat]
} -result 1

test model-garbled-tone {a non-numeric field in a record fails} -body {
    common::replace_line [file join $folder tones.dat] [file join $folder garbled.dat] 300 \
        " 4.299e-08  nan  1.0e-01"
    refused [fit $folder --ac ac.txt --twotone garbled.dat]
} -result 1

test model-no-vpin {a record without the pin column fails} -body {
    common::drop_column [file join $folder tones.dat] [file join $folder nopin.dat] 1
    refused [fit $folder --ac ac.txt --twotone nopin.dat]
} -result 1

test model-short-record {a record shorter than the window fails} -body {
    twotone [file join $folder short.dat] $amplitude $a1 $a3 30e-9
    refused [fit $folder --ac ac.txt --twotone short.dat]
} -result 1

test model-broken-cycles {a window of no whole number of cycles fails} -body {
    refused [fit $folder --ac ac.txt --twotone tones.dat --span 49.5e-9]
} -result 1

test model-garbled-ac {an ac line that is not 'name = number' fails} -body {
    common::write [file join $folder garbled.txt] [linsert [common::lines [file join $folder ac.txt]] 2 "Error: no such vector zin"]
    refused [fit $folder --ac garbled.txt --twotone tones.dat]
} -result 1

test model-incomplete-ac {an ac file without the output impedance fails} -body {
    ac_figures [file join $folder short.txt] [dict remove $nominal zout_re zout_im]
    refused [fit $folder --ac short.txt --twotone tones.dat]
} -result 1

test model-negative-conductance {an input that gives power back fails} -body {
    ac_figures [file join $folder negative.txt] [dict merge $nominal {zin_re -5.0}]
    refused [fit $folder --ac negative.txt --twotone tones.dat]
} -result 1

test model-flat-gain {a linear path has no intercept and fails} -body {
    set flat [common::scratch model-flat]
    twotone [file join $flat tones.dat] $amplitude $a1 0.0
    ac_figures [file join $flat ac.txt] $nominal
    refused [fit $flat --ac ac.txt --twotone tones.dat]
} -result 1

test model-bench-no-header {the bench command without the kit's header fails} -body {
    set run [common::scratch model-bench]
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set result [common::tool model.tcl --dir $run]
    array set env $saved
    lassign $result status output messages
    list $status [string match *iip3_error_db* $output] [string match *SIGNOFF_HEADER* $messages]
} -result {1 0 1}

# record table
test model-record-table {each corner's figures land in its own line} -body {
    set runs [common::scratch model-record]
    foreach corner {tt slow_hot} gain {14.9 14.7} {
        file mkdir [file join $runs spec model $corner]
        ac_figures [file join $runs spec model $corner model.txt] [dict create gain_db $gain \
            gain_transistor_db $gain rin_ohm 95 cin_pf 1.2 rout_ohm 121 gain_unloaded 5.9 vip3_v 0.6 \
            polarity 1 cubic_phase_deg -4.7 iip3_model_dbm 3.3 iip3_transistor_dbm 4.0 iip3_offset_db -0.7 \
            gain_low_db 4.1 gain_transistor_low_db 4.1 rin_low_ohm 96 cin_low_pf 1.1 rout_low_ohm 30 \
            gain_unloaded_low 1.7 vip3_low_v 1.1 polarity_low 1 cubic_phase_low_deg 3.0 \
            iip3_model_low_dbm 11.9 iip3_transistor_low_dbm 12.4 iip3_offset_low_db -0.5]
    }
    lassign [common::tool model_record.tcl --corners tt,slow_hot --runs $runs] status output
    list $status [regexp -line {^\| tt \| 14.9 \|.* \| -0.7 \|$} $output] [regexp -line {^\| slow_hot \| 14.7 \|} $output] \
        [regexp -line {^\| tt \| 4.1 \|.* \| -0.5 \|$} $output]
} -result {0 1 1 1}

test model-record-no-low-gain {a run without the low-gain figures fails} -body {
    set runs [common::scratch model-record-high-only]
    file mkdir [file join $runs spec model tt]
    ac_figures [file join $runs spec model tt model.txt] [dict create gain_db 14.9 \
        gain_transistor_db 14.9 rin_ohm 95 cin_pf 1.2 rout_ohm 121 gain_unloaded 5.9 vip3_v 0.6 \
        polarity 1 cubic_phase_deg -4.7 iip3_model_dbm 3.3 iip3_transistor_dbm 4.0 iip3_offset_db -0.7]
    lassign [common::tool model_record.tcl --corners tt --runs $runs] status output messages
    list $status [string match *gain_low_db* $messages]
} -result {1 1}

test model-record-missing-corner {a corner without figures shows dashes and fails} -body {
    set runs [common::scratch model-record-missing]
    lassign [common::tool model_record.tcl --corners tt --runs $runs] status output messages
    list $status [regexp -line {^\| tt \| - \|} $output] [string match *tt* $messages]
} -result {1 1 1}

common::finish
