set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools bias.tcl]

set usage {usage: tclsh tools/startup.tcl --fast FILE --slow FILE --fast-ramp S --slow-ramp S [--hold S] [--dir FOLDER]

Start-up time of the bias after supply ramps, as the post script of the
startup bench.

  --fast, --slow            reference current after each ramp
  --fast-ramp, --slow-ramp  length of each ramp in s, from 0 V at t = 0
  --hold                    time the record must run on after the end of
                            each ramp, in s (default 2e-6)
  --dir                     folder for relative file names (default $SIGNOFF_DIR)

Each file comes from ngspice with wr_singlescale and wr_vecnames set, by
"wrdata FILE iref branch vb1 vb2 vbf": time (s), iref (reference current,
A), branch (current of the start-up branch, A) and the three bias nodes (V).
Once the reference runs, the start-up branch must carry under 1 % of it at
the end of each record, or the start-up has not turned off and no figure is
printed. The start-up time of a ramp runs from the end of the ramp to the last entry of iref into
its window (tools/bias.tcl), and is zero when iref entered before the ramp
ended and stayed. A record that ends outside the window, or that never
leaves it, gives no figure.

  startup_us        the later of the two
  startup_fast_us   after the fast ramp
  startup_slow_us   after the slow ramp
  branch_pct        start-up branch over the reference at the end, the larger of the two
  bias_settle_us    last time after the end of a ramp at which vb1, vb2 or vbf lies
                    more than 10 mV from its own value at the end of the record,
                    the later of the two ramps}

proc settle {path ramp hold} {
    set label [file tail $path]
    set values [wrdata::read $path {time iref branch vb1 vb2 vbf}]
    set times [dict get $values time]
    set currents [dict get $values iref]
    set branch [expr {abs([lindex [dict get $values branch] end])}]
    if {[lindex $times end] < $ramp + $hold} {
        error [format "%s: the record ends at %.4g s, under %.4g s after the end of the ramp" \
            $label [lindex $times end] $hold]
    }
    lassign [bias::window] low high
    set entry ""
    foreach time $times current $currents {
        if {$current < $low || $current > $high} {
            set entry ""
        } elseif {$entry eq ""} {
            set entry $time
        }
    }
    if {$entry eq ""} {
        error [format "%s: iref ends at %.4g A, outside its window of %.4g to %.4g A" \
            $label [lindex $currents end] $low $high]
    }
    if {$entry == [lindex $times 0]} {
        error "$label: iref lies in its window from the first sample, so the ramp was not seen"
    }
    set share [expr {100.0 * $branch / [lindex $currents end]}]
    if {$share >= 1.0} {
        error [format "%s: the start-up branch still carries %.3g %% of the reference at the end" $label $share]
    }

    # bias nodes against their final values
    set latest $ramp
    foreach node {vb1 vb2 vbf} {
        set voltages [dict get $values $node]
        set final [lindex $voltages end]
        foreach time $times voltage $voltages {
            if {$time > $latest && abs($voltage - $final) > 10e-3} {
                set latest $time
            }
        }
    }
    return [list [expr {max(0.0, $entry - $ramp)}] $share [expr {$latest - $ramp}]]
}

cli::main startup {
    set options [cli::parse $argv {
        --fast {} --slow {} --fast-ramp {} --slow-ramp {} --hold 2e-6 --dir {}
    } {--fast --slow --fast-ramp --slow-ramp} $usage]
    set folder [cli::folder $options]
    set hold [cli::number --hold [dict get $options --hold]]
    lassign [settle [wrdata::resolve [dict get $options --fast] $folder] \
        [cli::number --fast-ramp [dict get $options --fast-ramp]] $hold] fast fast_share fast_bias
    lassign [settle [wrdata::resolve [dict get $options --slow] $folder] \
        [cli::number --slow-ramp [dict get $options --slow-ramp]] $hold] slow slow_share slow_bias
    cli::figure startup_us [expr {1e6 * max($fast, $slow)}]
    cli::figure startup_fast_us [expr {1e6 * $fast}]
    cli::figure startup_slow_us [expr {1e6 * $slow}]
    cli::figure branch_pct [expr {max($fast_share, $slow_share)}]
    cli::figure bias_settle_us [expr {1e6 * max($fast_bias, $slow_bias)}]
}
