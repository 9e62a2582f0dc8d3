set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools twotone.tcl]
source [file join $tools polyfit.tcl]
source [file join $tools bias.tcl]

set usage {usage: tclsh tools/im3_slope.tcl --f1 HZ --f2 HZ --pins "DBM ..." --data "FILE ..." [--floor FILE]
       [--span S] [--bias FILE] [--dir FOLDER]

Slope of IM3 against input power over a two-tone sweep, run as the post
script of the sweep bench.

  --f1, --f2   tone frequencies in Hz, in either order
  --pins       available port power of each tone at each level, in dBm
  --data       one two-tone waveform per level, in the order of --pins
  --floor      single-tone run at f1 with the same settings (default floor.dat)
  --span       spectrum window in s from the start of each record (default:
               the whole record)
  --bias       reference current of the run, checked against its window
  --dir        folder for relative file names (default $SIGNOFF_DIR)

The files and their checks are those of tools/iip3.tcl. At each level the
worse product (the one that gives the lower intercept) is taken in dBV, and a
least-squares line through those values against the input power gives the
slope. The floor check is made against the smallest of them.

Figures printed, where LEVEL is the input power with m for a minus sign and
p for a decimal point (-35 gives m35):

  im3_slope            fitted slope, dB per dB
  im3_LEVEL_dbv        worse product at each level
  iip3_LEVEL_dbm       worse intercept at each level
  floor_margin_db      smallest product over the larger product bin of the floor run
  idd_drift_pct        largest change of mean isup over the levels, in size}

proc level_name {dbm} {
    set text [string trimright [string trimright [format %.3f $dbm] 0] .]
    return [string map {- m . p} $text]
}

cli::main im3_slope {
    set options [cli::parse $argv {
        --f1 {} --f2 {} --pins {} --data {} --floor floor.dat --dir {} --span {} --bias {}
    } {--f1 --f2 --pins --data} $usage]
    set first [cli::number --f1 [dict get $options --f1]]
    set second [cli::number --f2 [dict get $options --f2]]
    set pins [cli::numbers --pins [dict get $options --pins]]
    set files [dict get $options --data]
    set folder [cli::folder $options]
    set span [dict get $options --span]
    if {$span ne ""} {
        set span [cli::number --span $span]
    }
    if {[dict get $options --bias] ne ""} {
        bias::check [wrdata::resolve [dict get $options --bias] $folder]
    }
    if {[catch {llength $files}] || [llength $files] != [llength $pins]} {
        error "--data names [llength $files] files for [llength $pins] levels in --pins"
    }
    if {[llength $pins] < 2} {
        error "a slope needs at least two levels"
    }
    if {[llength [lsort -unique -real $pins]] != [llength $pins]} {
        error "--pins repeats a level"
    }

    set names {}
    set products {}
    set intercepts {}
    set drift 0.0
    set smallest ""
    foreach pin $pins name $files {
        set record [twotone::load [wrdata::resolve $name $folder] {vout isup}]
        set data [twotone::head $record $span]
        set result [twotone::measure $data $first $second $pin]
        set level_drift [twotone::drift $record [expr {abs($second - $first)}]]
        if {abs($level_drift) >= abs($drift)} {
            set drift $level_drift
        }
        set product [dict get $result im3_dbv]
        if {$smallest eq "" || $product < [dict get $smallest im3_dbv]} {
            set smallest [dict create im3_dbv $product data $data]
        }
        lappend names [level_name $pin]
        lappend products $product
        lappend intercepts [dict get $result iip3_dbm]
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "levels [join $pins {, }] do not give distinct figure names"
    }

    set floor [twotone::head [twotone::load [wrdata::resolve [dict get $options --floor] $folder] {vout}] $span]
    set margin [twotone::floor_margin $floor [dict get $smallest data] $first $second [dict get $smallest im3_dbv]]
    set slope [lindex [polyfit::fit1 $pins $products 1] 1]

    cli::figure im3_slope $slope
    foreach name $names product $products {
        cli::figure im3_${name}_dbv $product
    }
    foreach name $names intercept $intercepts {
        cli::figure iip3_${name}_dbm $intercept
    }
    cli::figure floor_margin_db $margin
    cli::figure idd_drift_pct $drift
}
