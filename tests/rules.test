source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [common::scratch rules]
set drawings [file join $common::cases rules]
set names {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}

# case file to GDS
# Each line of a case is "layer datatype x1 y1 x2 y2", a box in um.
set drawer {
import sys
import klayout.db as db
case, path, name = sys.argv[1:]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name)
for line in open(case):
    fields = line.split("#")[0].split()
    if fields:
        if len(fields) != 6:
            sys.exit(f"{case}: unparsed line '{line.strip()}'")
        layer, datatype = int(fields[0]), int(fields[1])
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*map(float, fields[2:])))
layout.write(path)
}

proc draw {case {top top}} {
    set path [file join $::folder $case.gds]
    exec $::env(PYTHON_EXE) -c $::drawer [file join $::drawings $case.txt] $path $top
    return $path
}

proc measure {case} {
    common::tool rules.tcl --gds [draw $case] --top top
}

# rule lines
# Returns the status and the rules that report violations, with their counts.
# Every rule must print exactly one line.
proc verdict {result} {
    lassign $result status output
    set found {}
    foreach name $::names {
        set pattern "^[string map {. \\.} $name] violations = (\\d+) worst_um = (\\S+)\$"
        set lines [regexp -all -line -inline $pattern $output]
        if {[llength $lines] != 3} {
            error "no single line for $name in:\n$output"
        }
        if {[lindex $lines 1] > 0} {
            dict set found $name [lindex $lines 1]
        }
    }
    if {[llength [split [string trim $output] \n]] != [llength $::names]} {
        error "unexpected lines in:\n$output"
    }
    return [list $status $found]
}

proc worst {result name} {
    regexp -line "^[string map {. \\.} $name] violations = \\d+ worst_um = (\\S+)\$" [lindex $result 1] -> value
    return $value
}

proc near {expected value} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= 0.002}]
}

proc refused {result} {
    lassign $result status output messages
    return [expr {$status == 2 && ![string match *violations* $output] && $messages ne ""}]
}

# LU.b
test rules-latchup-near {N+ whose far edge is 19.9 um from a tie passes} -body {
    set result [measure latchup_near]
    list {*}[verdict $result] [near 19.9 [worst $result LU.b]]
} -result {0 {} 1}

test rules-latchup-far {N+ whose far edge is 20.1 um from a tie fails} -body {
    set result [measure latchup_far]
    list {*}[verdict $result] [near 20.1 [worst $result LU.b]]
} -result {1 {LU.b 1} 1}

test rules-latchup-diagonal-near {a corner 19.9 um away on the diagonal passes} -body {
    set result [measure latchup_diagonal_near]
    list {*}[verdict $result] [near 19.8995 [worst $result LU.b]]
} -result {0 {} 1}

test rules-latchup-diagonal-far {a corner 20.1 um away on the diagonal fails} -body {
    set result [measure latchup_diagonal_far]
    list {*}[verdict $result] [near 20.1004 [worst $result LU.b]]
} -result {1 {LU.b 1} 1}

test rules-latchup-partly-far {N+ with only its far part out of reach fails} -body {
    set result [measure latchup_partly_far]
    list {*}[verdict $result] [near 25.0 [worst $result LU.b]]
} -result {1 {LU.b 1} 1}

test rules-latchup-exempt {Activ in NWell, in PWell:block or under nSD:block is not measured} -body {
    set result [measure latchup_exempt]
    list {*}[verdict $result] [near 6.0 [worst $result LU.b]]
} -result {0 {} 1}

test rules-latchup-tie-in-well {p+ Activ inside NWell is no tie} -body {
    set result [measure latchup_tie_in_well]
    list {*}[verdict $result] [worst $result LU.b]
} -result {1 {LU.b 1} inf}

test rules-latchup-ring {N+ at the centre of a tie ring is 22 um from it} -body {
    set result [measure latchup_ring]
    list {*}[verdict $result] [near 22.0 [worst $result LU.b]]
} -result {1 {LU.b 1} 1}

# Metal1 beside a wide line
test rules-metal1-wide-210nm {0.31 um lines 0.21 um apart over 1.1 um fail} -body {
    set result [measure metal1_wide_210nm]
    list {*}[verdict $result] [near 0.21 [worst $result M1.e]]
} -result {1 {M1.e 1} 1}

test rules-metal1-wide-230nm {0.31 um lines 0.23 um apart over 1.1 um pass} -body {
    set result [measure metal1_wide_230nm]
    list {*}[verdict $result] [near 0.23 [worst $result M1.e]]
} -result {0 {} 1}

test rules-metal1-short-210nm {a run of 0.9 um at 0.21 um passes} -body {
    set result [measure metal1_short_210nm]
    list {*}[verdict $result] [worst $result M1.e]
} -result {0 {} none}

test rules-metal1-short-230nm {a run of 0.9 um at 0.23 um passes} -body {
    verdict [measure metal1_short_230nm]
} -result {0 {}}

test rules-metal1-run-1um {a run of exactly 1 um at 0.21 um passes} -body {
    verdict [measure metal1_run_1um]
} -result {0 {}}

test rules-metal1-limit-width {lines exactly 0.3 um wide are not wide} -body {
    verdict [measure metal1_limit_width]
} -result {0 {}}

test rules-metal1-narrow-neighbour {a narrow line 0.21 um beside a wide one fails} -body {
    verdict [measure metal1_narrow_neighbour]
} -result {1 {M1.e 1}}

test rules-metal1-10um-590nm {10.1 um plates 0.59 um apart over 10.1 um fail} -body {
    set result [measure metal1_10um_590nm]
    list {*}[verdict $result] [near 0.59 [worst $result M1.f]]
} -result {1 {M1.f 1} 1}

test rules-metal1-10um-610nm {10.1 um plates 0.61 um apart pass} -body {
    verdict [measure metal1_10um_610nm]
} -result {0 {}}

# Metal2 to Metal5
test rules-metal2-wide-230nm {0.4 um Metal2 lines 0.23 um apart fail} -body {
    set result [measure metal2_wide_230nm]
    list {*}[verdict $result] [near 0.23 [worst $result M2.e]]
} -result {1 {M2.e 1} 1}

test rules-metal2-wide-250nm {0.4 um Metal2 lines 0.25 um apart pass} -body {
    verdict [measure metal2_wide_250nm]
} -result {0 {}}

test rules-metal4-wide-230nm {0.4 um Metal4 lines 0.23 um apart fail} -body {
    verdict [measure metal4_wide_230nm]
} -result {1 {M4.e 1}}

test rules-metal4-wide-250nm {0.4 um Metal4 lines 0.25 um apart pass} -body {
    verdict [measure metal4_wide_250nm]
} -result {0 {}}

test rules-metal3-10um-590nm {10.1 um Metal3 plates 0.59 um apart fail} -body {
    verdict [measure metal3_10um_590nm]
} -result {1 {M3.f 1}}

test rules-metal3-10um-610nm {10.1 um Metal3 plates 0.61 um apart pass} -body {
    verdict [measure metal3_10um_610nm]
} -result {0 {}}

test rules-metal3-10um-short {a run of 9.9 um at 0.59 um passes} -body {
    verdict [measure metal3_10um_short]
} -result {0 {}}

# TopMetal2
test rules-topmetal2-4990nm {5.1 um lines 4.99 um apart over 51 um fail} -body {
    set result [measure topmetal2_4990nm]
    list {*}[verdict $result] [near 4.99 [worst $result TM2.bR]]
} -result {1 {TM2.bR 1} 1}

test rules-topmetal2-5010nm {5.1 um lines 5.01 um apart over 51 um pass} -body {
    verdict [measure topmetal2_5010nm]
} -result {0 {}}

test rules-topmetal2-short {a run of 49 um at 4.99 um passes} -body {
    verdict [measure topmetal2_short]
} -result {0 {}}

test rules-topmetal2-inductor {lines under IND are not wide} -body {
    verdict [measure topmetal2_inductor]
} -result {0 {}}

# refused input
test rules-missing-gds {a missing GDS is refused} -body {
    refused [common::tool rules.tcl --gds [file join $folder absent.gds] --top top]
} -result 1

test rules-garbled-gds {a file that is no GDS is refused} -body {
    set path [common::write [file join $folder garbled.gds] {not a layout}]
    refused [common::tool rules.tcl --gds $path --top top]
} -result 1

test rules-truncated-gds {a GDS cut short is refused} -body {
    set channel [open [draw metal1_wide_210nm] rb]
    set data [read $channel]
    close $channel
    set path [file join $folder truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    refused [common::tool rules.tcl --gds $path --top top]
} -result 1

test rules-missing-top {a missing top cell is refused} -body {
    refused [common::tool rules.tcl --gds [draw metal1_wide_230nm] --top lna_core]
} -result 1

test rules-unknown-layer {a layer that the kit does not name is refused} -body {
    refused [measure unknown_layer]
} -result 1

test rules-no-layer {a cell with no shape on the rule layers is refused} -body {
    refused [measure gate_poly_only]
} -result 1

test rules-missing-kit {a kit without its tables is refused} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [common::scratch rules-kit]
    try {
        refused [measure metal1_wide_230nm]
    } finally {
        set env(PDK_ROOT) $saved
    }
} -result 1

test rules-missing-python {no PYTHON_EXE is refused} -body {
    set path [draw metal1_wide_230nm]
    set saved $env(PYTHON_EXE)
    unset env(PYTHON_EXE)
    try {
        refused [common::tool rules.tcl --gds $path --top top]
    } finally {
        set env(PYTHON_EXE) $saved
    }
} -result 1

common::finish
