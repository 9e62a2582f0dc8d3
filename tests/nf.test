source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $common::tools wrdata.tcl]

set folder [common::scratch nf]

proc refused {result} {
    lassign $result status output messages
    return [expr {$status != 0 && ![string match *nf_db* $output] && $messages ne ""}]
}

proc noise_file {name header rows} {
    set lines [list " [join $header {  }]"]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.15e $value}] {  }]"
    }
    return [common::write [file join $::folder $name] $lines]
}

# resistor on the port, run through ngspice
proc port_deck {} {
    set run [common::scratch nf-deck]
    set here [pwd]
    cd $run
    try {
        exec ngspice -b [file join $common::cases port_noise.cir] >& ngspice.log
    } finally {
        cd $here
    }
    return $run
}

test nf-port-deck {a 100 ohm resistor on the 100 ohm port reads 3.01 dB} -body {
    set run [port_deck]
    lassign [common::tool nf.tcl --dir $run] status output
    list $status [common::close_to [expr {10.0 * log10(2.0)}] [common::figure $output nf_db] 0.005]
} -result {0 1}

test nf-port-290k {the port resistors of the deck sit at 290 K} -body {
    set run [port_deck]
    set values [wrdata::read [file join $run noise.dat] {frequency source_p source_n}]
    set boltzmann 1.380649e-23
    # half of the 50 ohm noise voltage reaches the 100 ohm load
    set expected [expr {0.5 * sqrt(4.0 * $boltzmann * 290.0 * 50.0)}]
    list \
        [expr {abs([lindex [dict get $values source_p] 1] / $expected - 1.0) < 1e-3}] \
        [expr {abs([lindex [dict get $values source_n] 1] / $expected - 1.0) < 1e-3}]
} -result {1 1}

test nf-port-frequency {another frequency of the file can be read} -body {
    set run [port_deck]
    lassign [common::tool nf.tcl --dir $run --freq 1.1e9] status output
    list $status [common::close_to [expr {10.0 * log10(2.0)}] [common::figure $output nf_db] 0.005]
} -result {0 1}

# known densities
test nf-unequal-sources {source_p and source_n are added in power} -body {
    noise_file unequal.dat {frequency total source_p source_n} {{0.9e9 3e-9 1e-9 1e-9} {1e9 2e-9 1e-9 0.5e-9}}
    lassign [common::tool nf.tcl --dir $folder --data unequal.dat] status output
    list $status [common::close_to [expr {10.0 * log10(4.0 / 1.25)}] [common::figure $output nf_db] 1e-4]
} -result {0 1}

test nf-column-order {columns are found by name} -body {
    noise_file reordered.dat {frequency source_n total source_p} {{1e9 0.5e-9 2e-9 1e-9}}
    lassign [common::tool nf.tcl --dir $folder --data reordered.dat] status output
    list $status [common::close_to [expr {10.0 * log10(4.0 / 1.25)}] [common::figure $output nf_db] 1e-4]
} -result {0 1}

test nf-signoff-folder {noise.dat is read from SIGNOFF_DIR} -body {
    noise_file noise.dat {frequency total source_p source_n} {{1e9 2e-9 1e-9 1e-9}}
    set env(SIGNOFF_DIR) $folder
    lassign [common::tool nf.tcl] status output
    unset env(SIGNOFF_DIR)
    list $status [common::close_to [expr {10.0 * log10(2.0)}] [common::figure $output nf_db] 1e-4]
} -result {0 1}

test nf-within-ppm {a row 0.5 ppm off the frequency is taken} -body {
    noise_file near.dat {frequency total source_p source_n} {{1.0000005e9 2e-9 1e-9 1e-9}}
    lindex [common::tool nf.tcl --dir $folder --data near.dat] 0
} -result 0

test nf-beyond-ppm {a row 2 ppm off the frequency fails} -body {
    noise_file far.dat {frequency total source_p source_n} {{0.9e9 2e-9 1e-9 1e-9} {1.000002e9 2e-9 1e-9 1e-9}}
    refused [common::tool nf.tcl --dir $folder --data far.dat]
} -result 1

# unreadable input
test nf-missing {a missing file fails} -body {
    refused [common::tool nf.tcl --dir $folder --data absent.dat]
} -result 1

test nf-empty {an empty file fails} -body {
    close [open [file join $folder empty.dat] w]
    refused [common::tool nf.tcl --dir $folder --data empty.dat]
} -result 1

test nf-garbled {a non-numeric field fails} -body {
    common::write [file join $folder garbled.dat] [list " frequency total source_p source_n" " 1e9 2e-9 n/a 1e-9"]
    refused [common::tool nf.tcl --dir $folder --data garbled.dat]
} -result 1

test nf-missing-column {a file without source_n fails} -body {
    noise_file partial.dat {frequency total source_p} {{1e9 2e-9 1e-9}}
    refused [common::tool nf.tcl --dir $folder --data partial.dat]
} -result 1

test nf-zero-source {a zero source density fails} -body {
    noise_file zero.dat {frequency total source_p source_n} {{1e9 2e-9 0 0}}
    refused [common::tool nf.tcl --dir $folder --data zero.dat]
} -result 1

test nf-curve {every row is written with its own noise figure} -body {
    noise_file curve.dat {frequency total source_p source_n} {{0.9e9 3e-9 1e-9 1e-9} {1e9 2e-9 1e-9 0.5e-9}}
    lassign [common::tool nf.tcl --dir $folder --data curve.dat --curve curve.txt] status output
    set lines [common::lines [file join $folder curve.txt]]
    lassign [lindex $lines 1] first first_nf
    lassign [lindex $lines 2] second second_nf
    list $status [lindex $lines 0] [common::close_to 0.9e9 $first 1] \
        [common::close_to [expr {10.0 * log10(9.0 / 2.0)}] $first_nf 1e-4] \
        [common::close_to [expr {10.0 * log10(4.0 / 1.25)}] $second_nf 1e-4] \
        [common::close_to [expr {10.0 * log10(4.0 / 1.25)}] [common::figure $output nf_db] 1e-4]
} -result {0 {frequency nf_db} 1 1 1 1}

test nf-curve-bad-row {a zero density at any row fails the curve} -body {
    noise_file curve_bad.dat {frequency total source_p source_n} {{0.9e9 3e-9 0 1e-9} {1e9 2e-9 1e-9 0.5e-9}}
    refused [common::tool nf.tcl --dir $folder --data curve_bad.dat --curve curve_bad.txt]
} -result 1

common::finish
