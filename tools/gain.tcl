set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools twotone.tcl]
source [file join $tools bias.tcl]

set usage {usage: tclsh tools/gain.tcl [--data FILE] [--freq HZ] [--dir FOLDER]

Gain of one tone from a transient, as the post script of the function bench.

  --data   waveforms (default function.dat)
  --freq   tone frequency in Hz (default 1e9)
  --dir    folder for a relative file name (default $SIGNOFF_DIR)

The file comes from ngspice with wr_singlescale and wr_vecnames set, after
linearize, by "wrdata FILE vin vout iref": time (s), vin (differential
voltage at the input pins), vout (differential output) and iref (reference
current, A). The record must hold a whole number of cycles of the tone.

  gain_db = 20 log10(|vout(f)| / |vin(f)|)

The reference current at the end of the record must lie in its start-up
window, otherwise the script exits non-zero and prints no figure.}

cli::main gain {
    set options [cli::parse $argv {--data function.dat --freq 1e9 --dir {}} {} $usage]
    set frequency [cli::number --freq [dict get $options --freq]]
    if {$frequency <= 0.0} {
        error "frequency $frequency is not positive"
    }
    set path [wrdata::resolve [dict get $options --data] [cli::folder $options]]
    set data [twotone::load $path {vin vout iref}]
    set reference [bias::verify [lindex [dict get $data values iref] end] [file tail $path]]

    set cycles [expr {$frequency * [dict get $data span]}]
    if {abs($cycles - round($cycles)) > $twotone::cycle_tolerance || round($cycles) < 1} {
        error [format "%s: %.6f cycles of the tone in the record, not a whole number" [file tail $path] $cycles]
    }
    lassign [twotone::amplitudes $data vin [list $frequency]] input
    lassign [twotone::amplitudes $data vout [list $frequency]] output
    if {$input <= 0.0 || $output <= 0.0} {
        error "[file tail $path]: no tone at $frequency Hz"
    }
    cli::figure gain_db [expr {20.0 * log10($output / $input)}]
    cli::figure input_dbv [expr {20.0 * log10($input)}]
    cli::figure iref_ua [expr {1e6 * $reference}]
}
