set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]

set usage {usage: tclsh tools/rules.tcl --gds FILE --top CELL

Measures two rules of the IHP SG13G2 kit on one cell of a GDS file, with the
geometry done by layout/rules.py under $PYTHON_EXE (which must have the
klayout module). Layer numbers come from the kit layer table and rule values
from the kit rule table, both found through $PDK_ROOT.

  LU.b     every part of an N+ area outside a well lies within 20 um of a
           substrate tie
  M1.e     0.22 um beside Metal1 wider than 0.3 um, run above 1 um
  M1.f     0.6 um beside Metal1 wider than 10 um, run above 10 um
  Mn.e     0.24 um beside Metal2 to Metal5 wider than 0.39 um, run above 1 um
  Mn.f     0.6 um beside Metal2 to Metal5 wider than 10 um, run above 10 um
  TM2.bR   5 um beside TopMetal2 wider than 5 um outside IND, run above 50 um

One line is printed for each rule and metal (M2.e to M5.f), for example

  LU.b violations = 0 worst_um = 12.345
  M1.e violations = 0 worst_um = 0.260

For LU.b, worst_um is the largest distance from any N+ point to the nearest
tie (inf when there is N+ but no tie). For a space, it is the smallest space
beside a wide line with a long enough run, looked for up to twice the rule
value. It reads none when there is nothing to measure.

Exit status is 0 when every rule passes, 1 on any violation, and 2 when the
rules cannot be measured: a missing or unreadable file, a missing cell, a
layer that the kit table does not name, a cell with no shape on any layer
the rules read, or a missing kit table. No rule line is printed then.}

proc run {arguments usage tools} {
    set options [cli::parse $arguments {--gds {} --top {}} {--gds --top} $usage]
    foreach name {PYTHON_EXE PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set script [file join [file dirname $tools] layout rules.py]

    set command [list $::env(PYTHON_EXE) $script $kit [dict get $options --gds] [dict get $options --top]]
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run $::env(PYTHON_EXE): $message"
        }
        return [lindex $code 2]
    }
    return 0
}

# errors of this entry share status 2 with the ones found in the layout script
if {[catch {run $argv $usage $tools} status]} {
    puts stderr "rules: $status"
    exit 2
}
exit $status
