source [file join [file dirname [file normalize [info script]]] common.tcl]

set schematic {.subckt blk vdd vss a b
xpair a g vss vss sg13_lv_nmos w=7.5u l=0.13u ng=2 ; two fingers
xcopy1 b g vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1
xcopy2 b g vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; same as xcopy1
xload a a vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xres vdd b vss rppd w=2u l=5.5u
.ends blk}

set extracted {* blk, extracted by Magic
.subckt blk vdd vss a b
X0 a g vss vss sg13_lv_nmos ad=1.2p pd=8u as=0.7p ps=4u w=3.75u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.3p pd=2u as=0.7p ps=4u w=3.75u l=0.13u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.7p pd=4u as=0.7p ps=4u w=3.75u l=0.13u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=0.7p pd=4u as=0.7p ps=4u w=3.75u l=0.13u pre_layout=0
X4 vss g b vss sg13_lv_nmos ad=0.7p pd=4u as=0.7p ps=4u w=3.75u l=0.13u pre_layout=0
X5 a a vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u
+ l=1u pre_layout=0
X6 vdd b vss rppd l=5.5u w=2u
C0 a vss 1.5f
.ends}

proc run {schematic extracted} {
    set folder [common::scratch fingers]
    foreach {name text} [list schematic.spice $schematic extracted.spice $extracted] {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
    set out [file join $folder merged.spice]
    set status [catch {exec [info nameofexecutable] [file join $common::tools fingers.tcl] \
        --extracted [file join $folder extracted.spice] --schematic [file join $folder schematic.spice] \
        --out $out 2>@1} output]
    set lines {}
    if {[file exists $out]} {
        set lines [common::lines $out]
    }
    return [list $status $output $lines]
}

test fingers-merge {fingers of either orientation become one instance, junctions averaged in the schematic's orientation} -body {
    lassign [run $::schematic $::extracted] status output lines
    list $status [lsearch -inline $lines xpair*]
} -result [list 0 "xpair a g vss vss sg13_lv_nmos w=3.75e-06 l=1.3e-07 ad=9.5e-13 as=5e-13 pd=6e-06 ps=3e-06 m=2 pre_layout=0"]

test fingers-share {fingers on shared nets are dealt out to the schematic's devices in order} -body {
    lassign [run $::schematic $::extracted] status output lines
    list [lsearch -all -inline $lines xcopy*] [llength [lsearch -all -inline $lines xload*]]
} -result [list [list "xcopy1 b g vss vss sg13_lv_nmos w=3.75e-06 l=1.3e-07 ad=7e-13 as=7e-13 pd=4e-06 ps=4e-06 m=1 pre_layout=0" \
    "xcopy2 b g vss vss sg13_lv_nmos w=3.75e-06 l=1.3e-07 ad=7e-13 as=7e-13 pd=4e-06 ps=4e-06 m=1 pre_layout=0"] 1]

test fingers-keep {dummies go, other lines stay as they are} -body {
    lassign [run $::schematic $::extracted] status output lines
    list [llength [lsearch -all -inline $lines X2*]] [lsearch -inline $lines X6*] [lsearch -inline $lines C0*] \
        [string match "*5 fingers merged into 4 devices, 1 dummies dropped*" $output]
} -result [list 0 "X6 vdd b vss rppd l=5.5u w=2u" "C0 a vss 1.5f" 1]

test fingers-stray {a finger that no schematic device takes keeps its name and is reported} -body {
    lassign [run $::schematic [string map {"X5 a a vdd" "X5 a b vdd"} $::extracted]] status output lines
    list $status [string match "*no schematic device takes x5*" $output] [llength [lsearch -all -inline $lines x5*]]
} -result [list 0 1 1]

test fingers-short {a device drawn narrower than its schematic is reported} -body {
    lassign [run $::schematic [string map {"X1 vss g a" "X1 vss g b"} $::extracted]] status output lines
    string match "*xpair (drawn 3.75 um against 7.5 um)*" $output
} -result 1

test fingers-missing {a missing netlist fails} -body {
    set folder [common::scratch fingers]
    catch {exec [info nameofexecutable] [file join $common::tools fingers.tcl] --extracted [file join $folder none.spice] \
        --schematic [file join $folder none.spice] --out [file join $folder out.spice] 2>@1} output
    set output
} -match glob -result "*no such file*"

common::finish
