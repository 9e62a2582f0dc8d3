set tools [file dirname [file normalize [info script]]]
set root [file dirname $tools]
source [file join $tools cli.tcl]
source [file join $tools ngspice.tcl]

set usage {usage: tclsh tools/bias_impedance.tcl [options]

Impedance from each bias node of the whole IP to vss at f2 - f1 (20 MHz) and
at 2 GHz, from an ac run at the operating point in the bench fixture with the
constant supply. A 1 A ac current is driven into one node at a time. The
largest impedance from 100 kHz to 10 GHz is given beside its value at
100 kHz, so that a loop that rings shows as a peak above the low-frequency
value.

  --process tt|ss|ff   MOS corner (default tt)
  --res typ|wcs|bcs    rppd corner (default typ)
  --cap typ|wcs|bcs    MIM corner (default typ)
  --vdd V              supply (default 1.2)
  --temp C             temperature (default 27)
  --circuit FOLDER     folder of the block netlists (default circuit)
  --dir FOLDER         run folder (default build/impedance)

  node  z_100khz_ohm  z_20mhz_ohm  z_2ghz_ohm  z_peak_ohm, for vb1, vb2 and vbf}

set nodes {vb1 vb2 vbf}

proc write_deck {path settings} {
    dict with settings {}
    set models [file join [ngspice::kit] models]
    set lines [list "DAUNT bias node impedance" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".lib [file join $models cornerCAP.lib] cap_$cap" \
        ".temp $temp" ".param vdd=$vdd" \
        ".include [file join $::root bench fixture.spice]"]
    foreach block {cgm_bias casc_bias lna_core sf_buffer gain_switch daunt_lna} {
        lappend lines ".include [file join $circuit $block.spice]"
    }
    lappend lines ".include [file join $::root bench nodeset.spice]" \
        {*}[ngspice::whole_ip 0 0 0]
    foreach node $::nodes {
        lappend lines "idrive_$node 0 xdut.$node dc 0 ac 0"
    }
    lappend lines ".control" "set num_threads=1" "option reltol=1e-4" "op"
    set previous ""
    foreach node $::nodes {
        if {$previous ne ""} {
            lappend lines "alter idrive_$previous acmag=0"
        }
        lappend lines "alter idrive_$node acmag=1" "ac dec 20 100k 10g" \
            "let z = mag(v(xdut.$node))" \
            "meas ac base find z at=100e3" "meas ac low find z at=20e6" "meas ac high find z at=2e9" \
            "meas ac peak max z from=100e3 to=10e9" \
            "echo \"impedance $node \$&base \$&low \$&high \$&peak\""
        set previous $node
    }
    lappend lines "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

cli::main bias_impedance {
    set options [cli::parse $argv {
        --process tt --res typ --cap typ --vdd 1.2 --temp 27 --circuit circuit --dir build/impedance
    } {} $usage]
    set circuit [file normalize [file join $root [dict get $options --circuit]]]
    foreach block {cgm_bias casc_bias lna_core sf_buffer gain_switch daunt_lna} {
        if {![file isfile [file join $circuit $block.spice]]} {
            error "no $block.spice in $circuit"
        }
    }
    set settings [dict create process [dict get $options --process] res [dict get $options --res] \
        cap [dict get $options --cap] vdd [cli::number --vdd [dict get $options --vdd]] \
        temp [cli::number --temp [dict get $options --temp]] circuit $circuit]
    set folder [dict get $options --dir]
    file mkdir $folder
    write_deck [file join $folder impedance.cir] $settings
    set text [ngspice::run $folder impedance.cir]

    dict with settings {
        puts "bias node impedance at $process, $vdd V, $temp C, res $res, cap $cap, trim code 100"
    }
    puts [format "%-5s %13s %12s %11s %11s" node z_100khz_ohm z_20mhz_ohm z_2ghz_ohm z_peak_ohm]
    foreach node $nodes {
        set values [regexp -line -inline "^impedance $node (\\S+) (\\S+) (\\S+) (\\S+)\$" $text]
        if {[llength $values] != 5} {
            error "no impedance of $node in [file join $folder impedance.log]"
        }
        foreach value [lrange $values 1 end] {
            if {![string is double -strict $value]} {
                error "impedance of $node: '$value' is no number"
            }
        }
        lassign $values -> base low high peak
        puts [format "%-5s %13.0f %12.0f %11.1f %11.0f" $node $base $low $high $peak]
    }
}
