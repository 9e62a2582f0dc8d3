source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $common::tools probe.tcl]

set netlist {.subckt casc_bias vdd vss vb1 icasc vb2
* amp is the mirror side
xcasc_mirror amp amp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XCASC_PASS vb2 amp vdd vdd sg13_lv_pmos w=8u
+ l=0.5u ng=4 ; four times its mirror
.ends casc_bias
.subckt cgm_bias vdd vss vbf
xfol_pass vbf famp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8
xwire_famp famp vss cparasitic c=2f
.ends cgm_bias}

set breaks {{casc_bias xcasc_pass vcasc_probe} {cgm_bias xfol_pass vfol_probe}}

test probe-moves-gates {each pass gate moves to its own node behind a 0 V source} -body {
    set lines [split [probe::insert $::netlist $::breaks] \n]
    list [lsearch -inline $lines XCASC_PASS*] [lsearch -inline $lines vcasc_probe*] \
        [lsearch -inline $lines xfol_pass*] [lsearch -inline $lines vfol_probe*] \
        [lsearch -inline $lines xcasc_mirror*] [llength $lines]
} -result [list "XCASC_PASS vb2 amp_gate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; four times its mirror" \
    "vcasc_probe amp amp_gate dc 0" "xfol_pass vbf famp_gate vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8" \
    "vfol_probe famp famp_gate dc 0" "xcasc_mirror amp amp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1" 11]

test probe-missing-instance {an instance outside its subcircuit is an error} -body {
    probe::insert $::netlist {{cgm_bias xcasc_pass vcasc_probe}}
} -returnCodes error -result "instance xcasc_pass is not in subckt cgm_bias"

test probe-missing-subckt {a missing subcircuit is an error} -body {
    probe::insert $::netlist {{sf_buffer xfol_pass vfol_probe}}
} -returnCodes error -result "subckt sf_buffer is not in the netlist"

test probe-existing-source {a netlist that already holds the probe is an error} -body {
    probe::insert [probe::insert $::netlist $::breaks] {{cgm_bias xfol_pass vfol_probe}}
} -returnCodes error -result "cgm_bias already holds vfol_probe"

test probe-taken-node {a gate-side node already in use is an error} -body {
    probe::insert [string map {"c=2f" "c=2f\nxwire_gate famp_gate vss cparasitic c=1f"} $::netlist] \
        {{cgm_bias xfol_pass vfol_probe}}
} -returnCodes error -result "node famp_gate is already used in subckt cgm_bias"

test probe-not-mos {an instance that is not a MOS device is an error} -body {
    probe::insert $::netlist {{cgm_bias xwire_famp vfol_probe}}
} -returnCodes error -match glob -result "xwire_famp in cgm_bias is not a four-terminal MOS instance*"

test probe-missing-file {a missing netlist is an error} -body {
    probe::file [file join [common::scratch probe] none.spice] [file join [common::scratch probe] out.spice] $::breaks
} -returnCodes error -match glob -result "netlist * is missing"

# The product blocks hold no ideal source, so every probe lives in a bench.
test circuit-no-source {no block netlist holds an independent source} -body {
    set found {}
    foreach path [lsort [glob -directory [file join $common::root circuit] *.spice]] {
        foreach line [probe::logical [join [common::lines $path] \n]] {
            if {[regexp -nocase {^\s*[vi]\S*\s} $line]} {
                lappend found "[file tail $path]: $line"
            }
        }
    }
    set found
} -result {}

common::finish
