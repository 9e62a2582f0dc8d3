set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]

set usage {usage: tclsh tools/parasitics.tcl --netlist FILE [--nets LIST] [--paths LIST]

Wiring capacitance and resistance of the nets of a netlist extracted by
Magic, as signoff writes it (build/signoff/NAME/netlists/CELL.spice). A node
belongs to the net named before its first "__" (Magic names the pieces of a
net inp__label0xt7 and so on), or to the net of its own name.

  --nets    nets whose capacitance is printed (default: every net with a
            capacitor), with commas between them
  --paths   resistance paths, with commas between them, each NET:FROM:TO
            FROM  port       the node named NET, where its label is
                  cap_cmim   the terminal of the one cap_cmim that lies on NET
            TO    channel    every drain and source of sg13_lv_nmos on NET
                  gate       every gate of sg13_lv_nmos on NET

For each net the capacitance is the sum of its capacitors, a capacitor
between two nets counting for both, and the part of it to vss.

For each path the net's resistors (those under 1e12 ohm) form a network,
FROM is held at zero and 1 A enters it divided equally among the terminals
named by TO. The resistance printed is the mean voltage of those terminals,
which is also the power the network takes: the resistance that the whole
current meets when it divides equally among the devices.

The script exits non-zero and prints nothing for a path when the file is
missing or holds no subcircuit, when FROM or TO names no node, when a
terminal has no resistive path to FROM, or when a value cannot be read.

  cap_NET_ff        capacitance of NET (fF)
  cap_NET_vss_ff    of which to vss (fF)
  res_NET_FROM_TO   resistance of the path (ohm)}

namespace eval parasitics {}

proc parasitics::net {node} {
    set index [string first __ $node]
    return [expr {$index < 0 ? $node : [string range $node 0 [expr {$index - 1}]]}]
}

proc parasitics::value {text line} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number unit]} {
        error "cannot read the value '$text' in: $line"
    }
    if {$unit ne ""} {
        set number [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    return [expr {double($number)}]
}

# resistors, capacitors and device terminals of the first subcircuit
proc parasitics::load {path} {
    if {![file isfile $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set resistors {}
    set capacitors {}
    set terminals {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set inside 1
            continue
        }
        if {$head eq ".ends"} {
            break
        }
        if {!$inside} {
            continue
        }
        switch -- [string index $head 0] {
            r {
                if {[llength $fields] < 4} {
                    error "garbled resistor: $line"
                }
                lappend resistors [list [lindex $fields 1] [lindex $fields 2] [value [lindex $fields 3] $line]]
            }
            c {
                if {[llength $fields] < 4} {
                    error "garbled capacitor: $line"
                }
                lappend capacitors [list [lindex $fields 1] [lindex $fields 2] [value [lindex $fields 3] $line]]
            }
            x {
                set nodes {}
                set model ""
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] >= 0} {
                        break
                    }
                    lappend nodes $field
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                lappend terminals [list [lindex $fields 0] $model $nodes]
            }
        }
    }
    if {!$inside} {
        error "$path holds no subcircuit"
    }
    return [list $resistors $capacitors $terminals]
}

proc parasitics::capacitance {capacitors} {
    set total {}
    set ground {}
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        set first [net $a]
        set second [net $b]
        foreach one [list $first $second] {
            if {![dict exists $total $one]} {
                dict set total $one 0.0
            }
        }
        dict set total $first [expr {[dict get $total $first] + $value}]
        if {$second ne $first} {
            dict set total $second [expr {[dict get $total $second] + $value}]
        }
        foreach {one other} [list $first $second $second $first] {
            if {$other in {vss 0} && $one ni {vss 0}} {
                dict set ground $one [expr {([dict exists $ground $one] ? [dict get $ground $one] : 0.0) + $value}]
            }
        }
    }
    return [list $total $ground]
}

# nodes of NET that the path starts from and ends on
proc parasitics::ends {name from to terminals} {
    set roots {}
    switch -- $from {
        port {
            set roots [list $name]
        }
        cap_cmim {
            foreach terminal $terminals {
                lassign $terminal instance model nodes
                if {$model eq "cap_cmim"} {
                    foreach node $nodes {
                        if {[net $node] eq $name} {
                            lappend roots $node
                        }
                    }
                }
            }
            if {[llength $roots] != 1} {
                error "$name: [llength $roots] cap_cmim terminals on the net, not one"
            }
        }
        default {
            error "unknown start '$from' (port or cap_cmim)"
        }
    }
    switch -- $to {
        channel {set roles {0 2}}
        gate {set roles {1}}
        default {error "unknown end '$to' (channel or gate)"}
    }
    set sinks {}
    foreach terminal $terminals {
        lassign $terminal instance model nodes
        if {$model ne "sg13_lv_nmos"} {
            continue
        }
        foreach role $roles {
            set node [lindex $nodes $role]
            if {[net $node] eq $name} {
                lappend sinks $node
            }
        }
    }
    if {[llength $sinks] == 0} {
        error "$name: no sg13_lv_nmos $to on the net"
    }
    return [list [lindex $roots 0] $sinks]
}

# mean terminal voltage for 1 A shared equally, by Gaussian elimination
proc parasitics::resistance {name root sinks resistors} {
    set index {}
    set count 0
    foreach resistor $resistors {
        lassign $resistor a b value
        if {[net $a] ne $name || [net $b] ne $name || $value >= 1e12} {
            continue
        }
        foreach node [list $a $b] {
            if {![dict exists $index $node]} {
                dict set index $node $count
                incr count
            }
        }
    }
    if {![dict exists $index $root]} {
        error "$name: the start node $root has no resistor"
    }
    foreach sink $sinks {
        if {![dict exists $index $sink]} {
            error "$name: the terminal node $sink has no resistor"
        }
    }
    # unknowns: every node but the root
    set skip [dict get $index $root]
    set map {}
    set size 0
    dict for {node position} $index {
        if {$position != $skip} {
            dict set map $position $size
            incr size
        }
    }
    set row [lrepeat [expr {$size + 1}] 0.0]
    set matrix [lrepeat $size $row]
    foreach resistor $resistors {
        lassign $resistor a b value
        if {[net $a] ne $name || [net $b] ne $name || $value >= 1e12} {
            continue
        }
        set g [expr {1.0 / $value}]
        set i [dict get $index $a]
        set j [dict get $index $b]
        foreach {p q} [list $i $j $j $i] {
            if {$p == $skip} {
                continue
            }
            set r [dict get $map $p]
            lset matrix $r $r [expr {[lindex $matrix $r $r] + $g}]
            if {$q != $skip} {
                set c [dict get $map $q]
                lset matrix $r $c [expr {[lindex $matrix $r $c] - $g}]
            }
        }
    }
    set share [expr {1.0 / [llength $sinks]}]
    foreach sink $sinks {
        if {$sink eq $root} {
            continue
        }
        set r [dict get $map [dict get $index $sink]]
        lset matrix $r $size [expr {[lindex $matrix $r $size] + $share}]
    }
    # elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $matrix $r $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $r
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-15} {
            error "$name: part of the net has no resistive path to $root"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        set top [lindex $matrix $k]
        set lead [lindex $top $k]
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set factor [expr {[lindex $matrix $r $k] / $lead}]
            if {$factor == 0.0} {
                continue
            }
            set line [lindex $matrix $r]
            for {set c $k} {$c <= $size} {incr c} {
                lset line $c [expr {[lindex $line $c] - $factor * [lindex $top $c]}]
            }
            lset matrix $r $line
        }
    }
    set voltages [lrepeat $size 0.0]
    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set line [lindex $matrix $k]
        set sum [lindex $line $size]
        for {set c [expr {$k + 1}]} {$c < $size} {incr c} {
            set sum [expr {$sum - [lindex $line $c] * [lindex $voltages $c]}]
        }
        lset voltages $k [expr {$sum / [lindex $line $k]}]
    }
    set total 0.0
    foreach sink $sinks {
        if {$sink ne $root} {
            set total [expr {$total + [lindex $voltages [dict get $map [dict get $index $sink]]]}]
        }
    }
    return [expr {$total / [llength $sinks]}]
}

cli::main parasitics {
    set options [cli::parse $argv {--netlist {} --nets {} --paths {}} {--netlist} $usage]
    lassign [parasitics::load [dict get $options --netlist]] resistors capacitors terminals
    lassign [parasitics::capacitance $capacitors] total ground
    set nets [split [dict get $options --nets] ,]
    if {[llength $nets] == 0} {
        set nets [lsort [dict keys $total]]
    }
    set results {}
    foreach name $nets {
        if {![dict exists $total $name]} {
            error "no capacitor on net $name"
        }
        lappend results cap_${name}_ff [expr {1e15 * [dict get $total $name]}]
        lappend results cap_${name}_vss_ff [expr {1e15 * ([dict exists $ground $name] ? [dict get $ground $name] : 0.0)}]
    }
    foreach path [split [dict get $options --paths] ,] {
        if {[llength [split $path :]] != 3} {
            error "path '$path' is not NET:FROM:TO"
        }
        lassign [split $path :] name from to
        lassign [parasitics::ends $name $from $to $terminals] root sinks
        lappend results res_${name}_${from}_${to} [parasitics::resistance $name $root $sinks $resistors]
    }
    foreach {name value} $results {
        cli::figure $name $value %.3f
    }
}
