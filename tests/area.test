source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [common::scratch area]
set cases [file join $common::cases area]
set known [file join $cases known.spice]
set second [file join $cases second.spice]

proc measure {args} {
    common::tool area.tcl {*}$args
}

# one table row as {mos cmim decoupling resistor total}
proc row {result name} {
    lassign $result status output
    if {$status != 0} {
        error "area.tcl failed: [lindex $result 2]"
    }
    if {![regexp -line "^$name\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\$" $output -> mos cmim decoupling resistor total]} {
        error "no row $name in:\n$output"
    }
    return [list $mos $cmim $decoupling $resistor $total]
}

proc refused {result} {
    lassign $result status output messages
    return [expr {$status == 1 && ![string match *total* $output] && $messages ne ""}]
}

# the known netlist with one line changed
proc altered {number text} {
    return [common::replace_line $::known [file join $::folder altered.spice] $number $text]
}

# known areas
# known.spice: nmos 10u x 0.5u, pmos 2000n x 0.13u, nmos 4e-6 x 1u with m=2,
# cap_cmim 20u x 10u and a 72u x 72u decoupling cell, rppd 0.5u x 8u, and a
# cparasitic.
test area-known {each kind of device in its own column} -body {
    row [measure $known] known
} -result {13.26 200.00 5184.00 4.00 5401.26}

test area-two-blocks {blocks are summed, 0.072m is 72u} -body {
    set result [measure $known $second]
    set output [lindex $result 1]
    list [row $result second] [row $result total] [common::figure $output decoupling_cells] [common::figure $output decoupling_um2]
} -result {{6.00 0.00 5184.00 0.00 5190.00} {19.26 200.00 10368.00 4.00 10591.26} 2 10368.00}

test area-drawn {drawn areas printed beside, not summed} -body {
    set result [measure --drawn [file join $cases drawn.txt] $known]
    set output [lindex $result 1]
    list [common::figure $output device_total_um2] [common::figure $output drawn_lna_core_um2] \
        [common::figure $output drawn_lna_core_box_um] [common::figure $output drawn_sf_buffer_um2]
} -result {5401.26 1200 30.0x40.0 600}

test area-mos-decoupling {a transistor named as decoupling is counted as such} -body {
    row [measure [altered 4 "xp_cap a b vdd vdd sg13_lv_pmos w=2000n l=0.13u ng=1"]] known
} -result {13.00 200.00 5184.26 4.00 5401.26}

# refused inputs
test area-no-width {device line without w fails} -body {
    refused [measure [altered 3 "xn a b vss vss sg13_lv_nmos l=0.5u ng=2"]]
} -result 1

test area-no-length {device line without l fails} -body {
    refused [measure [altered 11 "xres a b vss rppd w=0.5u"]]
} -result 1

test area-garbled {garbled size fails} -body {
    refused [measure [altered 3 "xn a b vss vss sg13_lv_nmos w=abc l=0.5u ng=2"]]
} -result 1

test area-units {k, meg and um are refused, not guessed} -body {
    lmap size {1k 2meg 60um 5mil} {
        refused [measure [altered 9 "xsignal a vss cap_cmim w=$size l=10u"]]
    }
} -result {1 1 1 1}

test area-unknown-model {unknown model fails} -body {
    refused [measure [altered 11 "xres a b vss rsil w=0.5u l=8u"]]
} -result 1

test area-missing-file {missing netlist fails, even beside a good one} -body {
    refused [measure $known [file join $folder none.spice]]
} -result 1

test area-no-drawn {a drawn-area listing with an unreadable line fails} -body {
    refused [measure --drawn $known $known]
} -result 1
common::finish
