set tools [file dirname [file normalize [info script]]]
set root [file dirname $tools]
source [file join $tools cli.tcl]
source [file join $tools ngspice.tcl]
source [file join $tools polyfit.tcl]
source [file join $tools bias.tcl]

set usage {usage: tclsh tools/reference_fit.tcl [--dir FOLDER] [--limit PCT]

Reference current of the whole IP at its operating point, default trim code 000, at
every combination of MOS corner (tt ss ff), rppd corner (typ wcs bcs),
temperature (-20 27 85 C) and supply (1.08 1.2 1.32 V), with the model of the
start-up window fitted to it:

  iref = design(process) * resistor(res) * (T / 300.15 K)^exponent
         * exp(slope * (vdd - 1.2 V))

The table gives each point against the model held in tools/bias.tcl, and the
fresh fit follows. The script exits non-zero when a run fails or when the model
in tools/bias.tcl misses a point by more than --limit percent (default 3), so
that a circuit change that moves the reference shows up here.

  --dir    run folder (default build/reference)
  --limit  largest error of the held model, in percent}

set processes {tt ss ff}
set resistors {typ wcs bcs}
set temperatures {-20 27 85}
set supplies {1.08 1.2 1.32}

proc write_deck {path process res temp vdd} {
    set models [file join [ngspice::kit] models]
    set lines [list "DAUNT reference current" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".temp $temp" ".param vdd=$vdd" \
        ".include [file join $::root bench fixture.spice]"]
    foreach block {cgm_bias casc_bias lna_core sf_buffer gain_switch daunt_lna} {
        lappend lines ".include [file join $::root circuit $block.spice]"
    }
    lappend lines ".include [file join $::root bench nodeset.spice]" \
        {*}[ngspice::whole_ip 0 0 0] \
        ".control" "set num_threads=1" "option reltol=1e-4" "op" \
        {let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]} \
        {echo "reference $&iref"} "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc reference {folder process res temp vdd} {
    set run [file join $folder ${process}_${res}_${temp}_$vdd]
    file mkdir $run
    write_deck [file join $run op.cir] $process $res $temp $vdd
    set text [ngspice::run $run op.cir]
    if {![regexp -line {^reference (\S+)$} $text -> value] || ![string is double -strict $value] || $value <= 0.0} {
        error "no reference current in $run/op.log"
    }
    return $value
}

# least squares in the logarithm
proc fit {points} {
    set columns {}
    foreach process $::processes {
        lappend columns [lmap point $points {expr {[lindex $point 0] eq $process ? 1.0 : 0.0}}]
    }
    foreach res {wcs bcs} {
        lappend columns [lmap point $points {expr {[lindex $point 1] eq $res ? 1.0 : 0.0}}]
    }
    lappend columns [lmap point $points {expr {log(([lindex $point 2] + 273.15) / 300.15)}}]
    lappend columns [lmap point $points {expr {[lindex $point 3] - 1.2}}]
    set rhs [lmap point $points {expr {log([lindex $point 4])}}]
    lassign [polyfit::solve $columns $rhs] tt ss ff wcs bcs exponent slope
    return [dict create design [list tt [expr {exp($tt)}] ss [expr {exp($ss)}] ff [expr {exp($ff)}]] \
        resistor [list typ 1.0 wcs [expr {exp($wcs)}] bcs [expr {exp($bcs)}]] \
        exponent $exponent slope $slope]
}

proc model {parameters process res temp vdd} {
    dict with parameters {}
    return [expr {[dict get $design $process] * [dict get $resistor $res] \
        * (($temp + 273.15) / 300.15) ** $exponent * exp($slope * ($vdd - 1.2))}]
}

proc held {} {
    return [dict create design $bias::design resistor $bias::resistor \
        exponent $bias::exponent slope $bias::slope]
}

proc worst {parameters points} {
    set largest 0.0
    foreach point $points {
        lassign $point process res temp vdd value
        set error [expr {100.0 * abs([model $parameters $process $res $temp $vdd] / $value - 1.0)}]
        set largest [expr {max($largest, $error)}]
    }
    return $largest
}

cli::main reference_fit {
    set options [cli::parse $argv {--dir build/reference --limit 3} {} $usage]
    set folder [dict get $options --dir]
    set limit [cli::number --limit [dict get $options --limit]]
    file mkdir $folder

    set points {}
    foreach process $processes {
        foreach res $resistors {
            foreach temp $temperatures {
                foreach vdd $supplies {
                    lappend points [list $process $res $temp $vdd [reference $folder $process $res $temp $vdd]]
                }
            }
        }
    }

    puts "reference current at the operating point, default trim code 000, against the model in tools/bias.tcl"
    puts [format "%-7s %-4s %6s %6s %9s %9s %8s" process res temp_c vdd_v iref_ua model_ua error_pct]
    foreach point $points {
        lassign $point process res temp vdd value
        set predicted [model [held] $process $res $temp $vdd]
        puts [format "%-7s %-4s %6s %6s %9.2f %9.2f %8.2f" $process $res $temp $vdd \
            [expr {1e6 * $value}] [expr {1e6 * $predicted}] [expr {100.0 * ($predicted / $value - 1.0)}]]
    }

    set fresh [fit $points]
    puts ""
    puts "fit to these points"
    dict with fresh {
        puts [format "design    tt %.4g ss %.4g ff %.4g A" {*}[lmap {name value} $design {set value}]]
        puts [format "resistor  typ 1 wcs %.4f bcs %.4f" [dict get $resistor wcs] [dict get $resistor bcs]]
        puts [format "exponent  %.4f" $exponent]
        puts [format "slope     %.4f per V" $slope]
    }
    puts [format "largest error of the fit %.2f %%, of the held model %.2f %% (limit %.1f %%)" \
        [worst $fresh $points] [worst [held] $points] $limit]
    if {[worst [held] $points] > $limit} {
        error [format "the model in tools/bias.tcl misses the reference by %.2f %%, over %.1f %%" \
            [worst [held] $points] $limit]
    }
}
