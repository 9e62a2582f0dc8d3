set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools bias.tcl]

set usage {usage: tclsh tools/loop_margin.tcl [--data FILE] [--bias FILE] [--dir FOLDER]

Crossover frequency and phase margin of the driven vb2 and vbf loops, as the
post script of the loops bench.

  --data  loop gains (default loops.dat)
  --bias  reference current of the run (default bias.dat)
  --dir   folder for relative file names (default $SIGNOFF_DIR)

The file comes from ngspice with wr_singlescale and wr_vecnames set, by
"wrdata loops.dat vb2_re vb2_im vbf_re vbf_im": frequency (Hz, rising) and
the real and imaginary parts of each loop gain T, which is positive at low
frequency for negative feedback. The crossover is where |T| falls through 1,
interpolated in log frequency and log |T|, and the margin is 180 degrees
plus the phase of T there, the phase being followed continuously from the
first row.

  vb2_margin_deg, vb2_crossover_hz  the loop of casc_bias
  vbf_margin_deg, vbf_crossover_hz  the follower loop of cgm_bias
  loop_margin_deg                   the smaller margin

The script exits non-zero and prints no figure when a file is missing, empty
or garbled, when the reference current lies outside its window, when a loop
starts with a phase beyond 90 degrees, or when |T| does not cross 1 exactly
once in the sweep.}

proc crossover {label name frequencies reals imaginaries} {
    set previous ""
    foreach frequency $frequencies {
        if {$frequency <= 0.0 || ($previous ne "" && $frequency <= $previous)} {
            error "$label: frequency $frequency does not rise from [expr {$previous eq {} ? 0 : $previous}]"
        }
        set previous $frequency
    }

    set magnitudes {}
    set phases {}
    set phase ""
    foreach real $reals imaginary $imaginaries {
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0.0} {
            error "$label: $name is zero at a row, so its phase is unknown"
        }
        set angle [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]
        if {$phase eq ""} {
            if {abs($angle) >= 90.0} {
                error [format "%s: %s starts at %.1f degrees, not as negative feedback" $label $name $angle]
            }
            set phase $angle
        } else {
            set step [expr {$angle - fmod($phase, 360.0)}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set phase [expr {$phase + $step}]
        }
        lappend magnitudes $magnitude
        lappend phases $phase
    }

    # every pass of |T| through 1, either way
    set crossings {}
    for {set row 1} {$row < [llength $magnitudes]} {incr row} {
        set low [expr {log([lindex $magnitudes [expr {$row - 1}]])}]
        set high [expr {log([lindex $magnitudes $row])}]
        if {($low >= 0.0) != ($high >= 0.0)} {
            lappend crossings [list $row $low $high]
        }
    }
    if {[llength $crossings] == 0} {
        error [format "%s: |%s| does not cross 1 between %.4g and %.4g Hz" $label $name \
            [lindex $frequencies 0] [lindex $frequencies end]]
    }
    if {[llength $crossings] > 1} {
        error "$label: |$name| crosses 1 [llength $crossings] times in the sweep"
    }
    lassign [lindex $crossings 0] row low high
    if {$high > $low} {
        error "$label: |$name| rises through 1, so the loop has no crossover"
    }

    set share [expr {$low / ($low - $high)}]
    set start [lindex $frequencies [expr {$row - 1}]]
    set frequency [expr {$start * ([lindex $frequencies $row] / $start) ** $share}]
    set first [lindex $phases [expr {$row - 1}]]
    set phase [expr {$first + $share * ([lindex $phases $row] - $first)}]
    return [list $frequency [expr {180.0 + $phase}]]
}

cli::main loop_margin {
    set options [cli::parse $argv {--data loops.dat --bias bias.dat --dir {}} {} $usage]
    set folder [cli::folder $options]
    bias::check [wrdata::resolve [dict get $options --bias] $folder]

    set path [wrdata::resolve [dict get $options --data] $folder]
    set label [file tail $path]
    set values [wrdata::read $path {frequency vb2_re vb2_im vbf_re vbf_im}]
    set margins {}
    foreach loop {vb2 vbf} {
        lassign [crossover $label $loop [dict get $values frequency] \
            [dict get $values ${loop}_re] [dict get $values ${loop}_im]] frequency margin
        dict set margins $loop [list $frequency $margin]
    }
    foreach loop {vb2 vbf} {
        lassign [dict get $margins $loop] frequency margin
        cli::figure ${loop}_margin_deg $margin %.2f
        cli::figure ${loop}_crossover_hz $frequency %.6g
    }
    cli::figure loop_margin_deg [expr {min([lindex [dict get $margins vb2] 1], [lindex [dict get $margins vbf] 1])}] %.2f
}
