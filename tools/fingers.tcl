set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools probe.tcl]

set usage {usage: tclsh tools/fingers.tcl --extracted FILE --schematic FILE --out FILE

Writes the extracted netlist of one block with the fingers of each MOS
device merged, for simulation. Magic writes every finger as a device of its
own, which multiplies the simulation time of the whole IP by about three.
With capacitance alone extracted, the fingers of one device share all four
nets, so they are merged into one instance of one finger's width with m =
the finger count and the mean of their ad, as, pd and ps. The kit's model
passes m to the transistor as its multiplier and takes explicit junction
values as they stand, and the junction terms are linear in area and
perimeter, so the instance carries exactly the current and capacitance of
its fingers, and its mismatch scales with the total area as theirs does.
One instance with ng = the finger count would not: the model's gate
capacitance then differs from that of separate fingers by about 30 %.

Each merged device takes the name of the schematic's device with the same
model, l, gate, bulk and drain and source nets, so that benches can probe
it by name. Where several schematic devices share those nets, the fingers
are dealt out to them in the order of the schematic until each has its
width. A device whose four terminals are on one net (a dummy) is dropped.
Any other line, capacitors and resistors among them, is copied unchanged.
A group that no schematic device takes keeps Magic's name of its first
finger and is listed on stderr, so that a netlist with a wiring fault is
still written and LVS reports the fault.

  --extracted  netlist from `signoff extract` (build/extracted/CELL.spice)
  --schematic  the block's schematic (circuit/CELL.spice)
  --out        merged netlist to write}

set models {sg13_lv_nmos sg13_lv_pmos}

proc number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> value unit]} {
        error "not a number: '$text'"
    }
    if {$unit ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $unit]]}]
    }
    return [expr {double($value)}]
}

# name, nets and parameters of a MOS line, or an empty list
proc mos {line} {
    set words [probe::words [lindex [split $line ";"] 0]]
    if {[llength $words] < 6 || [lsearch -exact $::models [lindex $words 5]] < 0} {
        return {}
    }
    lassign $words name drain gate source bulk model
    set parameters {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(.+)$} $word -> key value]} {
            error "$name: unreadable parameter '$word'"
        }
        dict set parameters $key $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$name: no $key"
        }
    }
    return [list $name $drain $gate $source $bulk $model $parameters]
}

# model, l, gate, bulk and the drain-source pair in order
proc key {device} {
    lassign $device name drain gate source bulk model parameters
    set length [format %.4g [number [dict get $parameters l]]]
    return [list $model $length $gate $bulk {*}[lsort [list $drain $source]]]
}

proc read_file {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

cli::main fingers {
    set options [cli::parse $argv {--extracted {} --schematic {} --out {}} \
        {--extracted --schematic --out} $usage]

    # schematic devices by key, in file order
    set wanted [dict create]
    foreach line [probe::logical [read_file [dict get $options --schematic]]] {
        set device [mos $line]
        if {$device eq ""} {
            continue
        }
        lassign $device name drain - source - - parameters
        dict lappend wanted [key $device] [list $name [number [dict get $parameters w]] $drain $source]
    }

    # fingers by key, other lines as they stand
    set kept {}
    set groups [dict create]
    set order {}
    set dummies 0
    foreach line [probe::logical [read_file [dict get $options --extracted]]] {
        set device [mos $line]
        if {$device eq ""} {
            lappend kept [list line $line]
            continue
        }
        lassign $device name drain gate source bulk
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dummies
            continue
        }
        set key [key $device]
        if {![dict exists $groups $key]} {
            lappend kept [list group $key]
        }
        dict lappend groups $key $device
    }

    # one instance per schematic device, drain and source as the schematic has them
    set lines {}
    set fingers 0
    set devices 0
    set strays {}
    foreach item $kept {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        set key $value
        lassign $key model length gate bulk first second
        set targets [expr {[dict exists $wanted $key] ? [dict get $wanted $key] : {}}]
        set pool [dict get $groups $key]
        incr fingers [llength $pool]
        if {[llength $targets] == 0} {
            set targets [list [list [lindex $pool 0 0] Inf $first $second]]
            lappend strays "[lindex $pool 0 0] ($model l=$length $first $gate $second $bulk, [llength $pool] fingers)"
        }
        foreach target $targets {
            lassign $target name width drain_net source_net
            set taken {}
            set drawn 0.0
            while {[llength $pool] > 0 && $drawn < $width * 0.999} {
                set pool [lassign $pool finger]
                lappend taken $finger
                set drawn [expr {$drawn + [number [dict get [lindex $finger 6] w]]}]
            }
            if {[llength $taken] == 0} {
                continue
            }
            if {$width != Inf && abs($drawn - $width) > 0.01 * $width} {
                lappend strays "$name (drawn [format %.4g [expr {$drawn * 1e6}]] um against [format %.4g [expr {$width * 1e6}]] um)"
            }

            # one instance per finger width, junctions averaged over its fingers
            set widths [dict create]
            foreach finger $taken {
                lassign $finger - drain - source - - parameters
                set swap [expr {$drain ne $drain_net}]
                set values {}
                foreach parameter {ad as pd ps} {
                    set from $parameter
                    if {$swap} {
                        set from [string map {ad as as ad pd ps ps pd} $parameter]
                    }
                    lappend values [expr {[dict exists $parameters $from] ? [number [dict get $parameters $from]] : 0.0}]
                }
                dict lappend widths [format %.6g [number [dict get $parameters w]]] $values
            }
            set suffix ""
            set index 1
            dict for {finger_width rows} $widths {
                set count [llength $rows]
                set line "$name$suffix $drain_net $gate $source_net $bulk $model w=$finger_width l=[format %.6g $length]"
                foreach parameter {ad as pd ps} column {0 1 2 3} {
                    set total 0.0
                    foreach row $rows {
                        set total [expr {$total + [lindex $row $column]}]
                    }
                    append line " $parameter=[format %.6g [expr {$total / $count}]]"
                }
                append line " m=$count pre_layout=0"
                lappend lines $line
                incr devices
                if {$suffix ne ""} {
                    lappend strays "$name$suffix (fingers of a second width)"
                }
                set suffix _[incr index]
            }
        }
        if {[llength $pool] > 0} {
            lappend strays "[lindex $pool 0 0] ([llength $pool] fingers of $model l=$length $first $gate $second $bulk beyond the schematic's width)"
            foreach finger $pool {
                lassign $finger name drain - source - - parameters
                set line "$name $drain $gate $source $bulk $model"
                dict for {parameter value} $parameters {
                    append line " $parameter=$value"
                }
                lappend lines $line
                incr devices
            }
        }
    }

    file mkdir [file dirname [dict get $options --out]]
    set channel [open [dict get $options --out] w]
    puts $channel [join $lines \n]
    close $channel
    puts "[dict get $options --out]: $fingers fingers merged into $devices devices, $dummies dummies dropped"
    foreach stray $strays {
        puts stderr "fingers: no schematic device takes $stray"
    }
}
