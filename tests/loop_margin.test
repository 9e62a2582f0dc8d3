source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $common::tools bias.tcl]

set folder [common::scratch loop_margin]
set env(SIGNOFF_PROCESS) tt
set env(SIGNOFF_RES) typ
set env(SIGNOFF_TEMP) 27
set env(SIGNOFF_VDD) 1.2
common::write [file join $folder bias.dat] [list " vdd iref" [format " 1.2 %.15e" [bias::design tt typ 27 1.2]]]

proc refused {result} {
    lassign $result status output messages
    return [expr {$status != 0 && ![string match *margin* $output] && $messages ne ""}]
}

# T = gain / ((1 + jf/first) (1 + jf/second)), with no second pole when second is 0
proc pole_pair {gain first second frequency} {
    set a [expr {$frequency / $first}]
    set b [expr {$second > 0 ? $frequency / $second : 0.0}]
    set real [expr {1.0 - $a * $b}]
    set imaginary [expr {$a + $b}]
    set size [expr {$real ** 2 + $imaginary ** 2}]
    return [list [expr {$gain * $real / $size}] [expr {-$gain * $imaginary / $size}]]
}

# both loops, 100 points a decade from 1 kHz to 10 GHz
proc loop_file {name vb2 vbf} {
    set lines [list " frequency  vb2_re  vb2_im  vbf_re  vbf_im"]
    for {set point 0} {$point <= 700} {incr point} {
        set frequency [expr {1e3 * 10.0 ** ($point / 100.0)}]
        set row [list $frequency {*}[{*}$vb2 $frequency] {*}[{*}$vbf $frequency]]
        lappend lines " [join [lmap value $row {format %.15e $value}] {  }]"
    }
    return [common::write [file join $::folder $name] $lines]
}

# exact crossover and margin of a pole pair, by bisection on |T| = 1
proc exact {gain first second} {
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [pole_pair $gain $first $second $middle] real imaginary
        if {hypot($real, $imaginary) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set degrees [expr {180.0 / acos(-1.0)}]
    set margin [expr {180.0 - $degrees * atan($low / $first)}]
    if {$second > 0} {
        set margin [expr {$margin - $degrees * atan($low / $second)}]
    }
    return [list $low $margin]
}

proc margins {name} {
    return [common::tool loop_margin.tcl --dir $::folder --data $name]
}

test loop-margin-one-pole {one pole at 10 kHz with a gain of 100 crosses near 1 MHz with 90.6 degrees} -body {
    loop_file one.dat {pole_pair 100.0 1e4 0} {pole_pair 100.0 1e4 0}
    lassign [margins one.dat] status output
    lassign [exact 100.0 1e4 0] frequency margin
    list $status [common::close_to $margin [common::figure $output vb2_margin_deg] 0.05] \
        [common::close_to 1.0 [expr {[common::figure $output vb2_crossover_hz] / $frequency}] 2e-3]
} -result {0 1 1}

test loop-margin-two-poles {poles at 1 kHz and 1 MHz with a gain of 1000 give 51.9 degrees} -body {
    loop_file two.dat {pole_pair 100.0 1e4 0} {pole_pair 1000.0 1e3 1e6}
    lassign [margins two.dat] status output
    lassign [exact 1000.0 1e3 1e6] frequency margin
    list $status [common::close_to $margin [common::figure $output vbf_margin_deg] 0.05] \
        [common::close_to 1.0 [expr {[common::figure $output vbf_crossover_hz] / $frequency}] 2e-3] \
        [common::close_to 51.9 $margin 0.05]
} -result {0 1 1 1}

test loop-margin-smaller {loop_margin_deg is the smaller of the two margins} -body {
    loop_file smaller.dat {pole_pair 1000.0 1e3 1e6} {pole_pair 100.0 1e4 0}
    lassign [margins smaller.dat] status output
    list $status [common::figure $output loop_margin_deg] [common::figure $output vb2_margin_deg]
} -match glob -result {0 51.* 51.*}

test loop-margin-below-zero {a gain of 1e4 on poles at 1 kHz, 1 MHz and 1 MHz reads -36.9 degrees} -body {
    proc three {frequency} {
        lassign [pole_pair 1e4 1e3 1e6 $frequency] real imaginary
        lassign [pole_pair 1.0 1e6 0 $frequency] extra_real extra_imaginary
        list [expr {$real * $extra_real - $imaginary * $extra_imaginary}] \
            [expr {$real * $extra_imaginary + $imaginary * $extra_real}]
    }
    loop_file three.dat three {pole_pair 100.0 1e4 0}
    lassign [margins three.dat] status output
    list $status [common::close_to -36.9 [common::figure $output vb2_margin_deg] 0.1]
} -result {0 1}

test loop-margin-signoff-folder {the files are read from SIGNOFF_DIR} -body {
    loop_file loops.dat {pole_pair 100.0 1e4 0} {pole_pair 100.0 1e4 0}
    set env(SIGNOFF_DIR) $folder
    lassign [common::tool loop_margin.tcl] status output
    unset env(SIGNOFF_DIR)
    list $status [common::close_to 90.57 [common::figure $output loop_margin_deg] 0.05]
} -result {0 1}

# refusals
test loop-margin-positive-feedback {a loop with its sign swapped is refused} -body {
    loop_file swapped.dat {pole_pair -100.0 1e4 0} {pole_pair 100.0 1e4 0}
    refused [margins swapped.dat]
} -result 1

test loop-margin-no-crossing {a loop gain under 1 everywhere is refused} -body {
    loop_file weak.dat {pole_pair 100.0 1e4 0} {pole_pair 0.5 1e4 0}
    set result [margins weak.dat]
    list [refused $result] [string match {*does not cross 1*} [lindex $result 2]]
} -result {1 1}

test loop-margin-no-fall {a loop gain above 1 over the whole sweep is refused} -body {
    loop_file strong.dat {pole_pair 1e9 1e4 0} {pole_pair 100.0 1e4 0}
    refused [margins strong.dat]
} -result 1

test loop-margin-two-crossings {a gain that falls through 1, rises and falls again is refused} -body {
    # a notch between 1 and 4 MHz on a single pole
    proc notched {frequency} {
        lassign [pole_pair 100.0 1e4 0 $frequency] real imaginary
        set scale [expr {$frequency > 1e6 && $frequency < 4e6 ? 0.5 : 1.0}]
        if {$frequency >= 4e6} {
            set scale 40.0
        }
        list [expr {$scale * $real}] [expr {$scale * $imaginary}]
    }
    loop_file notched.dat notched {pole_pair 100.0 1e4 0}
    set result [margins notched.dat]
    list [refused $result] [string match {*crosses 1 3 times*} [lindex $result 2]]
} -result {1 1}

test loop-margin-missing {a missing file is refused} -body {
    refused [margins absent.dat]
} -result 1

test loop-margin-empty {an empty file is refused} -body {
    common::write [file join $folder empty.dat] {}
    refused [margins empty.dat]
} -result 1

test loop-margin-garbled {a row with a word in it is refused} -body {
    set path [loop_file garbled_source.dat {pole_pair 100.0 1e4 0} {pole_pair 100.0 1e4 0}]
    common::replace_line $path [file join $folder garbled.dat] 300 " 1e5 nan 0 1 0"
    refused [margins garbled.dat]
} -result 1

test loop-margin-column {a file without vbf_im is refused} -body {
    set path [loop_file column_source.dat {pole_pair 100.0 1e4 0} {pole_pair 100.0 1e4 0}]
    common::drop_column $path [file join $folder column.dat] 4
    refused [margins column.dat]
} -result 1

test loop-margin-falling-frequency {rows out of frequency order are refused} -body {
    set path [loop_file order_source.dat {pole_pair 100.0 1e4 0} {pole_pair 100.0 1e4 0}]
    set lines [common::lines $path]
    common::write [file join $folder order.dat] [list [lindex $lines 0] {*}[lreverse [lrange $lines 1 end]]]
    refused [margins order.dat]
} -result 1

test loop-margin-bias {a reference current outside its window is refused} -body {
    loop_file biased.dat {pole_pair 100.0 1e4 0} {pole_pair 100.0 1e4 0}
    common::write [file join $folder low_bias.dat] [list " vdd iref" " 1.2 1e-6"]
    refused [common::tool loop_margin.tcl --dir $folder --data biased.dat --bias low_bias.dat]
} -result 1

test loop-margin-no-bias {a missing bias file is refused} -body {
    refused [common::tool loop_margin.tcl --dir $folder --data biased.dat --bias absent_bias.dat]
} -result 1

common::finish
