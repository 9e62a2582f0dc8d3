set tools [file dirname [file normalize [info script]]]
set root [file dirname $tools]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools ngspice.tcl]

set usage {usage: tclsh tools/operating_point.tcl devices|trim [options]

Operating point of the whole IP at one corner, from an ngspice run of the
schematic in the bench fixture with the constant supply.

  devices  one reStructuredText table a block, with the current, vgs - vth and
           vds - vdsat of every MOS device, from PSP's own operating point
  trim     one line a trim code 000 to 111: reference current, vb1, vb2,
           M1's drain (its vds), the follower output and the supply current

  --process tt|ss|ff   MOS corner (default tt)
  --res typ|wcs|bcs    rppd corner (default typ)
  --cap typ|wcs|bcs    MIM corner (default typ)
  --vdd V              supply (default 1.2)
  --temp C             temperature (default 27)
  --code N             trim code 0 to 7 for devices (default 0, the untrimmed state)
  --dir FOLDER         run folder (default build/op)

The kit is found through $PDK_ROOT. A failed run, a missing device or a
value that is no number fails, and no table is written.}

set blocks {xbias cgm_bias xcasc casc_bias xcore lna_core xbuf sf_buffer xgain gain_switch}

# devices meant to run in triode or off, so their vds - vdsat is no fault
set triode {
    cgm_bias {
        xstart_pullup1 "start-up pull-up chain"
        xstart_pullup2 "start-up pull-up chain"
        xstart_sense "pulls the sense node to vss once the reference runs"
        xstart_inject "start-up injector, off once the reference runs"
        xpin_pull2 "trim pin pull-down"
        xpin_pull1 "trim pin pull-down"
        xpin_pull0 "trim pin pull-down"
        xpin_invp "inverter of trim2"
        xpin_invn "inverter of trim2"
        xtrim_dsw "switch"
        xtrim_fsw "switch"
        xtrim_sw0 "switch"
        xtrim_sw1 "switch"
        xtrim_sw2 "switch"
        xpcasc_switch "switch"
        xtrim_leg0 "trim leg, off when its switch is open"
        xtrim_leg1 "trim leg, off when its switch is open"
        xtrim_leg2 "trim leg, off when its switch is open"
        xcn_pcasc "feeds vcn, within a cascode's vsg of its gate at 1.08 V"
        xfol_pass "pass device of the vbf loop"
    }
    casc_bias {
        xcasc_pass "pass device of the vb2 loop"
    }
}

# devices meant to saturate that run under the margin at some corners, and why
set edge {
    cgm_bias {
        xref_pcasc "shares the vsg of xref_pdiode, both margins add to 69 mV at fast_hot"
        xtrim_scasc "shares the vsg of xtrim_sum, both margins add to 70 mV at fast_hot"
        xref_dcasc "shares the diodes' vgs, both margins add to 0.10 V at fast_hot and vcn sets the split"
        xref_wcasc "shares pgate to degen with xref_wide, which vcn holds at 51 mV at slow_cold"
        xrep_cascode "its vds is vb1 less the pair's drain, costing vb1 up to 1.9 mV and the pair 1.8 % at fast_cold"
    }
}

set margin 0.05

# MOS instances of each block, from its own subcircuit file
proc instances {block} {
    set path [file join $::root circuit $block.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(x\S+)\s.*\s(sg13_lv_(?:nmos|pmos))\s} $line -> name model]} {
            lappend found [string tolower $name] [string tolower $model]
        }
    }
    if {[llength $found] == 0} {
        error "$block.spice: no MOS device"
    }
    return $found
}

proc code_bits {code} {
    return [list [expr {$code >> 2 & 1}] [expr {$code >> 1 & 1}] [expr {$code & 1}]]
}

proc write_deck {path settings code} {
    dict with settings {}
    set models [file join [ngspice::kit] models]
    lassign [code_bits $code] bit2 bit1 bit0
    set lines [list "DAUNT operating point" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".lib [file join $models cornerCAP.lib] cap_$cap" \
        ".temp $temp" ".param vdd=$vdd" \
        ".include [file join $::root bench fixture.spice]"]
    foreach {instance block} $::blocks {
        lappend lines ".include [file join $::root circuit $block.spice]"
    }
    lappend lines ".include [file join $::root circuit daunt_lna.spice]" \
        ".include [file join $::root bench nodeset.spice]" \
        {*}[ngspice::whole_ip [expr {$bit2 * $vdd}] [expr {$bit1 * $vdd}] [expr {$bit0 * $vdd}]] \
        ".control" "set num_threads=1" "option reltol=1e-4" "op"
    foreach {name expression} {
        iref {@n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]} vb1 {v(xdut.vb1)} vb2 {v(xdut.vb2)} vbf {v(xdut.vbf)}
        nbias {v(xdut.nbias)} drain {v(xdut.xcore.d1a)} output {v(outp)} idd {-i(v.xsupply.vs)}
    } {
        lappend lines "let $name = $expression" "echo \"node $name \$&$name\""
    }
    foreach {instance block} $::blocks {
        foreach {name model} [instances $block] {
            set device "@n.xdut.$instance.$name.n$model"
            foreach key {ids vgs vgt vds vsat} {
                lappend lines "let value = $device\[$key\]" "echo \"device $instance $name $model $key \$&value\""
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc run {settings code} {
    set folder [file join [dict get $settings dir] code_$code]
    file mkdir $folder
    write_deck [file join $folder op.cir] $settings $code
    set text [ngspice::run $folder op.cir]

    set nodes [dict create]
    set devices [dict create]
    foreach line [split $text \n] {
        if {[regexp {^node (\S+) (\S*)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "node $name is '$value'"
            }
            dict set nodes $name $value
        } elseif {[regexp {^device (\S+) (\S+) (\S+) (\S+) (\S*)$} $line -> instance name model key value]} {
            if {![string is double -strict $value]} {
                error "$key of $instance.$name is '$value'"
            }
            dict set devices $instance $name model $model
            dict set devices $instance $name $key $value
        }
    }
    foreach {instance block} $::blocks {
        foreach {name model} [instances $block] {
            foreach key {ids vgs vgt vds vsat} {
                if {![dict exists $devices $instance $name $key]} {
                    error "no $key for $instance.$name in op.log"
                }
            }
        }
    }
    if {[dict size $nodes] != 8} {
        error "op.log holds [dict size $nodes] of the 8 node values"
    }
    return [list $nodes $devices]
}

proc device_tables {devices} {
    set output {}
    foreach {instance block} $::blocks {
        lappend output $block [string repeat - [string length $block]] ""
        lappend output ".. list-table::" "   :header-rows: 1" ""
        lappend output "   * - device" "     - type" "     - current (uA)" "     - vgs (V)" \
            "     - vgs - vth (V)" "     - vds (V)" "     - vds - vdsat (V)"
        dict for {name values} [dict get $devices $instance] {
            set sign [expr {[string match *pmos [dict get $values model]] ? -1.0 : 1.0}]
            lappend output "   * - $name" "     - [string range [dict get $values model] end-3 end]" \
                "     - [format %.1f [expr {1e6 * abs([dict get $values ids])}]]" \
                "     - [format %.3f [expr {$sign * [dict get $values vgs]}]]" \
                "     - [format %.3f [dict get $values vgt]]" \
                "     - [format %.3f [expr {$sign * [dict get $values vds]}]]" \
                "     - [format %.3f [dict get $values vsat]]"
        }
        lappend output ""
        foreach {names heading} [list $::triode "Meant for triode or off:" \
            $::edge "Under [format %.0f [expr {1e3 * $::margin}]] mV above vdsat at some corners:"] {
            if {![dict exists $names $block]} {
                continue
            }
            lappend output $heading ""
            dict for {name role} [dict get $names $block] {
                if {![dict exists $devices $instance $name]} {
                    error "$name, listed under '$heading', is not in $block"
                }
                lappend output "- $name, $role"
            }
            lappend output ""
        }

        # devices under the margin that no list names
        set unnamed {}
        dict for {name values} [dict get $devices $instance] {
            if {[dict get $values vsat] < $::margin
                    && !([dict exists $::triode $block $name] || [dict exists $::edge $block $name])} {
                lappend unnamed $name
            }
        }
        if {[llength $unnamed] > 0 && $block in {cgm_bias casc_bias}} {
            lappend output "Under [format %.0f [expr {1e3 * $::margin}]] mV above vdsat here and named in no list: [join $unnamed {, }]." ""
        }
    }
    return [join $output \n]
}

cli::main operating_point {
    set mode [lindex $argv 0]
    set options [cli::parse [lrange $argv 1 end] {
        --process tt --res typ --cap typ --vdd 1.2 --temp 27 --code 0 --dir build/op
    } {} $usage]
    if {$mode ni {devices trim}} {
        puts stderr $usage
        exit 1
    }
    set settings [dict create process [dict get $options --process] res [dict get $options --res] \
        cap [dict get $options --cap] vdd [cli::number --vdd [dict get $options --vdd]] \
        temp [cli::number --temp [dict get $options --temp]] dir [dict get $options --dir]]
    set code [dict get $options --code]
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "trim code '$code' is not 0 to 7"
    }
    dict with settings {
        set conditions "$process, $vdd V, $temp C, res $res, cap $cap"
    }
    if {$mode eq "devices"} {
        lassign [run $settings $code] nodes devices
        puts "Operating point at $conditions, trim code [join [code_bits $code] {}]"
        puts ""
        dict with nodes {
            puts [format "Reference current %.2f uA, vb1 %.3f V, vb2 %.3f V, vbf %.3f V, nbias %.3f V, M1 drain %.3f V, output %.3f V, supply current %.3f mA." \
                [expr {1e6 * $iref}] $vb1 $vb2 $vbf $nbias $drain $output [expr {1e3 * $idd}]]
        }
        puts ""
        puts [device_tables $devices]
    } else {
        puts "trim sweep at $conditions"
        puts [format "%-6s %9s %8s %8s %9s %9s %8s" code iref_ua vb1_v vb2_v m1_vds_v output_v idd_ma]
        for {set code 0} {$code < 8} {incr code} {
            lassign [run $settings $code] nodes
            dict with nodes {
                puts [format "%-6s %9.2f %8.4f %8.4f %9.4f %9.4f %8.3f" [join [code_bits $code] {}] \
                    [expr {1e6 * $iref}] $vb1 $vb2 $drain $output [expr {1e3 * $idd}]]
            }
        }
    }
}
