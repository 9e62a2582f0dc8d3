set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]

set usage {usage: tclsh tools/corner_table.tcl --corners LIST [--skip LIST] FILE...

One Markdown table of figures, a line for each corner and a column for each
row, from the values.csv files that signoff sim leaves. A row that has no
figure at a corner, because it was not run there or gave none, shows a dash.

  --corners  the corners in the order of the table, with commas between them
  --skip     rows left out, with commas between them}

proc read_values {path} {
    if {![file isfile $path]} {
        error "no values at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: garbled line '$line'"
        }
        lappend found $fields
    }
    return $found
}

cli::main corner_table {
    if {[llength $argv] < 3 || [lindex $argv 0] ne "--corners"} {
        puts stderr $usage
        exit 1
    }
    set corners [split [lindex $argv 1] ,]
    set files [lrange $argv 2 end]
    set skip {}
    if {[lindex $files 0] eq "--skip"} {
        set skip [split [lindex $files 1] ,]
        set files [lrange $files 2 end]
    }
    if {[llength $files] == 0} {
        puts stderr $usage
        exit 1
    }
    set rows {}
    set units {}
    set values {}
    foreach path $files {
        foreach fields [read_values $path] {
            lassign $fields row where value unit
            if {$row in $skip} {
                continue
            }
            # a row judged at a fixed supply and temperature is listed as "corner vdd=... temp=..."
            set corner [lindex [split $where] 0]
            if {$row ni $rows} {
                lappend rows $row
                dict set units $row $unit
            }
            dict set values $corner $row [string trim "$value [lrange [split $where] 1 end]"]
        }
    }
    if {[llength $rows] == 0} {
        error "no figure in the files"
    }
    set header "| corner |"
    set rule "|---|"
    foreach row $rows {
        append header " $row ([dict get $units $row]) |"
        append rule "---|"
    }
    puts $header
    puts $rule
    foreach corner $corners {
        set line "| $corner |"
        foreach row $rows {
            if {[dict exists $values $corner $row] && [dict get $values $corner $row] ne ""} {
                append line " [dict get $values $corner $row] |"
            } else {
                append line " - |"
            }
        }
        puts $line
    }
}
