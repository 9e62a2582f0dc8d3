source [file join [file dirname [file normalize [info script]]] common.tcl]

# sweep of a known cubic
set folder [common::scratch im3_slope]
set a1 8.0
set a3 [expr {-4.0 / 3.0 * $a1 / [common::pin_amplitude 3.0] ** 2}]
set levels {-35 -30 -25}
set names {}
foreach pin $levels {
    set name sweep_m[expr {-$pin}].dat
    common::waveform [file join $folder $name] [common::cubic $a1 $a3 [common::pin_amplitude $pin] 1.00e9 1.02e9]
    lappend names $name
}
common::waveform [file join $folder floor.dat] [common::tones [list [list 1.00e9 [expr {$a1 * [common::pin_amplitude -35]}]]]]

proc slope {args} {
    return [common::tool im3_slope.tcl --span 50e-9 --f1 1.00e9 --f2 1.02e9 --dir $::folder {*}$args]
}

proc refused {result} {
    lassign $result status output messages
    return [expr {$status != 0 && ![string match *im3_slope* $output] && $messages ne ""}]
}

proc exact {pin} {
    set x [common::pin_amplitude $pin]
    set tone [expr {abs($::a1 * $x + 9.0 / 4.0 * $::a3 * $x ** 3)}]
    set product [expr {abs(3.0 / 4.0 * $::a3 * $x ** 3)}]
    return [expr {$pin + 10.0 * log10($tone / $product)}]
}

test slope-cubic {a known cubic gives a slope of 3.00} -body {
    lassign [slope --pins $levels --data $names] status output
    list $status [common::close_to 3.0 [common::figure $output im3_slope] 0.005]
} -result {0 1}

test slope-levels {each level reports its own intercept} -body {
    lassign [slope --pins $levels --data $names] status output
    lmap pin $levels name {m35 m30 m25} {
        common::close_to [exact $pin] [common::figure $output iip3_${name}_dbm] 0.001
    }
} -result {1 1 1}

test slope-order {levels given in another order give the same slope} -body {
    lassign [slope --pins [lreverse $levels] --data [lreverse $names]] status output
    list $status [common::close_to 3.0 [common::figure $output im3_slope] 0.005]
} -result {0 1}

# products that grow as the square of the input
proc square_sweep {} {
    set files {}
    foreach pin $::levels {
        set x [common::pin_amplitude $pin]
        set product [expr {2.0 * $x ** 2}]
        set name square_m[expr {-$pin}].dat
        common::waveform [file join $::folder $name] [common::tones [list \
            [list 1.00e9 [expr {8.0 * $x}]] [list 1.02e9 [expr {8.0 * $x}] 0.3] \
            [list 0.98e9 $product] [list 1.04e9 [expr {0.5 * $product}]]]]
        lappend files $name
    }
    return $files
}

test slope-square {products growing as the square of the input give 2.00} -body {
    lassign [slope --pins $levels --data [square_sweep]] status output
    list $status [common::close_to 2.0 [common::figure $output im3_slope] 0.005]
} -result {0 1}

# checks
test slope-floor-smallest {the floor is held to the smallest product} -body {
    set level [expr {abs(3.0 / 4.0 * $a3 * [common::pin_amplitude -35] ** 3) * 10.0 ** (-10.0 / 20.0)}]
    common::waveform [file join $folder floor10.dat] [common::tones [list \
        [list 1.00e9 [expr {$a1 * [common::pin_amplitude -35]}]] [list 0.98e9 $level] [list 1.04e9 $level]]]
    refused [slope --pins $levels --data $names --floor floor10.dat]
} -result 1

test slope-drift {drift at one level fails} -body {
    set x [common::pin_amplitude -30]
    common::waveform [file join $folder drift_m30.dat] [common::cubic $a1 $a3 $x 1.00e9 1.02e9] [common::drifting 1.4e-3 0.2]
    refused [slope --pins $levels --data [lreplace $names 1 1 drift_m30.dat]]
} -result 1

test slope-count {fewer files than levels fails} -body {
    refused [slope --pins $levels --data [lrange $names 0 1]]
} -result 1

test slope-missing {a missing level file fails} -body {
    refused [slope --pins $levels --data [lreplace $names 2 2 absent.dat]]
} -result 1

test slope-garbled {a garbled level file fails} -body {
    set source [file join $folder [lindex $names 0]]
    set line [lindex [common::lines $source] 10]
    common::replace_line $source [file join $folder garbled.dat] 10 [lreplace $line 2 2 {}]
    refused [slope --pins $levels --data [lreplace $names 0 0 garbled.dat]]
} -result 1

test slope-bad-level {a non-numeric level fails} -body {
    refused [slope --pins {-35 -30 x} --data $names]
} -result 1

common::finish
