set tools [file dirname [file normalize [info script]]]
source [file join $tools model_fit.tcl]

set usage {usage: tclsh tools/model_record.tcl --corners LIST --runs FOLDER

One table of the model bench's parameters and figures for each gain mode, a
line for each corner, from the model.txt that tools/model.tcl leaves in each run folder
(FOLDER/spec/model/CORNER). A corner without its figures shows dashes, and
the script then exits non-zero after printing the table.

  --corners  the corners in the order of the table, with commas between them
  --runs     the --out folder of signoff sim}

set columns {
    gain_db "gain (dB)"
    gain_transistor_db "transistor gain (dB)"
    rin_ohm "rin (ohm)"
    cin_pf "cin (pF)"
    rout_ohm "rout (ohm)"
    gain_unloaded "unloaded gain"
    vip3_v "vip3 (V)"
    polarity "polarity"
    cubic_phase_deg "cubic phase (deg)"
    iip3_model_dbm "model IIP3 (dBm)"
    iip3_transistor_dbm "transistor IIP3 (dBm)"
    iip3_offset_db "model - transistors (dB)"
}

# the name model.tcl gives a figure of the low-gain fit
proc low_name {name} {
    if {[regexp {^(.*)_(db|dbm|ohm|pf|v|deg)$} $name -> stem unit]} {
        return ${stem}_low_$unit
    }
    return ${name}_low
}

cli::main model_record {
    set options [cli::parse $argv {--corners {} --runs {}} {--corners --runs} $usage]
    set missing {}
    set heading [list corner]
    dict for {name title} $columns {
        lappend heading $title
    }
    set results {}
    foreach corner [split [dict get $options --corners] ,] {
        set path [file join [dict get $options --runs] spec model $corner model.txt]
        if {[catch {modelfit::figures $path} figures]} {
            lappend missing "$corner ($figures)"
            set figures {}
        }
        dict set results $corner $figures
    }
    foreach mode {high low} title {"high gain (lg low)" "low gain (lg high)"} {
        puts $title
        puts ""
        puts "| [join $heading { | }] |"
        puts "|[string repeat {---|} [llength $heading]]"
        dict for {corner figures} $results {
            set line [list $corner]
            dict for {name title} $columns {
                if {$mode eq "low"} {
                    set name [low_name $name]
                }
                if {[dict exists $figures $name]} {
                    lappend line [format %.6g [dict get $figures $name]]
                } else {
                    if {[dict size $figures] > 0} {
                        lappend missing "$corner ($name)"
                    }
                    lappend line -
                }
            }
            puts "| [join $line { | }] |"
        }
        puts ""
    }
    if {[llength $missing] > 0} {
        error "no figures for [join $missing {, }]"
    }
}
