set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools twotone.tcl]
source [file join $tools bias.tcl]

set usage {usage: tclsh tools/iip3.tcl --f1 HZ --f2 HZ --pin DBM [--data FILE] [--floor FILE] [--span S]
       [--bias FILE] [--drain COLUMN] [--margins GROUPS] [--dir FOLDER]

Two-tone IIP3 from a transient, run as the post script of the iip3 bench.

  --f1, --f2   tone frequencies in Hz, in either order
  --pin        available port power of each tone in dBm
  --data       two-tone waveform (default twotone.dat)
  --floor      single-tone run at f1 with the same settings (default floor.dat)
  --span       spectrum window in s from the start of the record (default:
               the whole record)
  --bias       reference current of the run, checked against its window
               before any figure is printed (see tools/bias.tcl)
  --drain      a further column of the two-tone file, measured the same way
               and printed as iip3_drain_dbm (the core's drains)
  --margins    headroom groups of the two-tone file, each NAME:COLUMN,COLUMN...,
               separated by spaces; every column holds vds - vdsat of one
               device in V, and NAME is printed as the least value of its
               columns over the whole record (the two-tone trough)
  --dir        folder for relative file names (default $SIGNOFF_DIR)

Both files come from ngspice with wr_singlescale and wr_vecnames set, after
linearize, by "wrdata FILE vout isup". Columns are found by name: time (s),
vout (differential output, V) and isup (supply current, positive, A). The
file holds the record after settling, in uniform steps. The spectrum is taken
at the exact tone and product frequencies over the first --span seconds,
which must hold a whole number of cycles of each. The drift windows are the
first and the last 10 ns of the record, and must start a whole number of beat
periods apart. Each product is referred to its neighbouring tone:

  iip3 = pin + (tone_dbv - im3_dbv) / 2

Figures printed (amplitudes are peak values, dBV):

  iip3_dbm         the worse of the two intercepts
  iip3_low_dbm     from 2f1-f2 and f1 (f1 the lower tone)
  iip3_high_dbm    from 2f2-f1 and f2
  tone_low_dbv     tone at f1
  tone_high_dbv    tone at f2
  im3_low_dbv      product at 2f1-f2
  im3_high_dbv     product at 2f2-f1
  iip3_drain_dbm   the worse intercept in the --drain column
  floor_margin_db  reported product over the larger product bin of the floor run
  idd_drift_pct    change of the mean of isup from the first to the last 10 ns
  iref_ua          reference current, with --bias
  NAME             least headroom of each --margins group, V

The script exits non-zero and prints no figure when a file is missing, empty
or garbled, when the samples are not uniform, when idd_drift_pct exceeds
0.1 % in size, or when floor_margin_db is under 20 dB.}

cli::main iip3 {
    set options [cli::parse $argv {
        --f1 {} --f2 {} --pin {} --data twotone.dat --floor floor.dat --dir {}
        --span {} --bias {} --drain {} --margins {}
    } {--f1 --f2 --pin} $usage]
    set first [cli::number --f1 [dict get $options --f1]]
    set second [cli::number --f2 [dict get $options --f2]]
    set pin [cli::number --pin [dict get $options --pin]]
    set folder [cli::folder $options]
    set span [dict get $options --span]
    if {$span ne ""} {
        set span [cli::number --span $span]
    }
    if {[dict get $options --bias] ne ""} {
        set reference [bias::check [wrdata::resolve [dict get $options --bias] $folder]]
    }

    set drain [dict get $options --drain]
    set columns [list vout isup]
    if {$drain ne ""} {
        lappend columns $drain
    }
    set groups [twotone::margin_groups [dict get $options --margins]]
    dict for {name members} $groups {
        lappend columns {*}$members
    }
    set record [twotone::load [wrdata::resolve [dict get $options --data] $folder] $columns]
    set data [twotone::head $record $span]
    set floor [twotone::head [twotone::load [wrdata::resolve [dict get $options --floor] $folder] {vout}] $span]

    set result [twotone::measure $data $first $second $pin]
    if {$drain ne ""} {
        set drain_result [twotone::measure $data $first $second $pin $drain]
    }
    set drift [twotone::drift $record [expr {abs($second - $first)}]]
    set margin [twotone::floor_margin $floor $data $first $second [dict get $result im3_dbv]]

    foreach name {iip3_dbm iip3_low_dbm iip3_high_dbm tone_low_dbv tone_high_dbv im3_low_dbv im3_high_dbv} {
        cli::figure $name [dict get $result $name]
    }
    if {$drain ne ""} {
        cli::figure iip3_drain_dbm [dict get $drain_result iip3_dbm]
    }
    cli::figure floor_margin_db $margin
    cli::figure idd_drift_pct $drift
    dict for {name members} $groups {
        cli::figure $name [twotone::least $record $members]
    }
    if {[info exists reference]} {
        cli::figure iref_ua [expr {1e6 * $reference}]
    }
}
