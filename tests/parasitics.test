source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [common::scratch parasitics]

proc netlist {name lines} {
    return [common::write [file join $::folder $name] [concat \
        [list "* test netlist" ".subckt cell vdd vss inp gp d"] $lines [list ".ends cell"]]]
}

proc figures {name args} {
    return [common::tool parasitics.tcl --netlist [file join $::folder $name] {*}$args]
}

proc refused {result} {
    lassign $result status output messages
    return [expr {$status != 0 && ![string match *res_* $output] && ![string match *cap_* $output] && $messages ne ""}]
}

# one device, one resistor from the port to its source
netlist single.spice {
    "X0 d gp inp__a1 vss sg13_lv_nmos w=1u l=0.13u"
    "Rw0 inp inp__a1 4.0"
}

# a star: 2 ohm from the port to a hub, then 6 and 10 ohm to two sources
# Each source takes 0.5 A: mean voltage 2 + (0.5 * 6 + 0.5 * 10) / 2 = 6 ohm.
netlist star.spice {
    "X0 d gp inp__t1 vss sg13_lv_nmos w=1u l=0.13u"
    "X1 d gp inp__t2 vss sg13_lv_nmos w=1u l=0.13u"
    "Rw0 inp inp__hub 2"
    "Rw1 inp__hub inp__t1 6"
    "Rw2 inp__hub inp__t2 10"
}

# drain and source of one device on the net, 3 ohm each from a hub, the hub
# 1 ohm from the port, with a 1e15 ohm resistor to ground that is left out:
# 1 + 0.5 * 3 = 2.5 ohm
netlist channel.spice {
    "X0 inp__s gp inp__d vss sg13_lv_nmos w=1u l=0.13u"
    "Rw0 inp inp__h 1"
    "Rw1 inp__h inp__s 3"
    "Rw2 inp__h inp__d 3"
    "Rw3 inp__h 0 1e15"
}

# gates fed from a capacitor's top plate on gp: 5 ohm to both gates' node
netlist gate.spice {
    "X0 d gp__g inp vss sg13_lv_nmos w=1u l=0.13u"
    "X1 d gp__g inp vss sg13_lv_nmos w=1u l=0.13u"
    "X2 gp__top inp cap_cmim w=10u l=10u"
    "Rw0 gp__top gp__g 5"
}

# a source on a piece of the net that no resistor joins to the port
netlist split.spice {
    "X0 d gp inp__a vss sg13_lv_nmos w=1u l=0.13u"
    "X1 d gp inp__b vss sg13_lv_nmos w=1u l=0.13u"
    "Rw0 inp inp__a 1"
    "Rw1 inp__b inp__c 1"
}

# capacitors with units and a coupling between two nets
netlist caps.spice {
    "X0 d gp inp vss sg13_lv_nmos w=1u l=0.13u"
    "C0 inp__a vss 10f"
    "C1 inp gp__b 2.5e-15"
    "C2 gp vss__x 0.004p"
}

test parasitics-single {one resistor in series reads its value} -body {
    lassign [figures single.spice --nets {} --paths inp:port:channel] status output
    list $status [common::close_to 4.0 [common::figure $output res_inp_port_channel] 1e-9]
} -result {0 1}

test parasitics-star {a shared and two branch resistors read 6 ohm} -body {
    lassign [figures star.spice --paths inp:port:channel] status output
    list $status [common::close_to 6.0 [common::figure $output res_inp_port_channel] 1e-9]
} -result {0 1}

test parasitics-channel {drain and source both count and a 1e15 ohm resistor is left out} -body {
    lassign [figures channel.spice --paths inp:port:channel] status output
    list $status [common::close_to 2.5 [common::figure $output res_inp_port_channel] 1e-9]
} -result {0 1}

test parasitics-gate {gates from the capacitor's top plate} -body {
    lassign [figures gate.spice --paths gp:cap_cmim:gate] status output
    list $status [common::close_to 5.0 [common::figure $output res_gp_cap_cmim_gate] 1e-9]
} -result {0 1}

test parasitics-split {a terminal with no path to the port gives no figure} -body {
    refused [figures split.spice --paths inp:port:channel]
} -result 1

test parasitics-no-terminal {a path to gates on a net without gates gives no figure} -body {
    refused [figures single.spice --paths inp:port:gate]
} -result 1

test parasitics-no-cap {a path from a capacitor on a net without one gives no figure} -body {
    refused [figures single.spice --paths inp:cap_cmim:channel]
} -result 1

test parasitics-bad-path {a path without three parts gives no figure} -body {
    refused [figures single.spice --paths inp:port]
} -result 1

test parasitics-capacitance {units, couplings counted for both nets, and the part to vss} -body {
    lassign [figures caps.spice --nets inp,gp] status output
    list $status \
        [common::close_to 12.5 [common::figure $output cap_inp_ff] 1e-9] \
        [common::close_to 10.0 [common::figure $output cap_inp_vss_ff] 1e-9] \
        [common::close_to 6.5 [common::figure $output cap_gp_ff] 1e-9] \
        [common::close_to 4.0 [common::figure $output cap_gp_vss_ff] 1e-9]
} -result {0 1 1 1 1}

test parasitics-garbled {a value that is no number gives no figure} -body {
    netlist garbled.spice {"X0 d gp inp__a vss sg13_lv_nmos w=1u l=0.13u" "Rw0 inp inp__a four"}
    refused [figures garbled.spice --paths inp:port:channel]
} -result 1

test parasitics-missing {a missing netlist gives no figure} -body {
    refused [figures absent.spice]
} -result 1

test parasitics-no-subcircuit {a file without a subcircuit gives no figure} -body {
    common::write [file join $folder flat.spice] [list "* flat" "R1 a b 1"]
    refused [figures flat.spice]
} -result 1

common::finish
