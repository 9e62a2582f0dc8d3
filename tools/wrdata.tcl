namespace eval wrdata {
    variable field {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable number ^${field}$
}

proc wrdata::Reject {label number_of_line line width} {
    variable number
    if {[catch {llength $line} count]} {
        error "$label: line $number_of_line cannot be parsed"
    }
    if {$count != $width} {
        error "$label: line $number_of_line has $count fields, the header has $width"
    }
    foreach item $line {
        if {![regexp $number $item]} {
            error "$label: line $number_of_line has a non-numeric field '$item'"
        }
    }
    error "$label: line $number_of_line cannot be parsed"
}

proc wrdata::resolve {name directory} {
    if {[file pathtype $name] eq "relative"} {
        return [file join $directory $name]
    }
    return $name
}

# reading a wrdata file
# Expects ngspice's wrdata output with wr_singlescale and wr_vecnames set:
# one header line of vector names, then one row of numbers per point.
# Returns a dict of name -> list of values for each name in columns.
# Every field of every row must be a finite number, not only the requested
# columns, so that a truncated or interleaved file never passes.
proc wrdata::read {path columns} {
    variable field
    variable number
    set label [file tail $path]
    if {![file exists $path]} {
        error "$label: no such file ($path)"
    }
    if {![file isfile $path]} {
        error "$label: not a regular file ($path)"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split $text \n]
    set header {}
    set number_of_line 0
    foreach line $lines {
        incr number_of_line
        if {[string trim $line] ne ""} {
            if {[catch {llength $line}]} {
                error "$label: header line $number_of_line cannot be parsed"
            }
            set header $line
            break
        }
    }
    if {$header eq ""} {
        error "$label: file is empty"
    }
    foreach name $header {
        if {[regexp $number $name]} {
            error "$label: first line holds numbers, not vector names (set wr_vecnames)"
        }
    }
    set width [llength $header]
    set row "^\\s*$field"
    append row [string repeat "\\s+$field" [expr {$width - 1}]] {\s*$}

    set indices {}
    foreach name $columns {
        set matches [lsearch -all -exact $header $name]
        if {[llength $matches] == 0} {
            error "$label: no column '$name' (columns are: [join $header {, }])"
        }
        if {[llength $matches] > 1} {
            error "$label: column '$name' appears [llength $matches] times"
        }
        lappend indices [lindex $matches 0]
    }

    set values [dict create]
    foreach name $columns {
        dict set values $name {}
    }
    set rows 0
    foreach line [lrange $lines $number_of_line end] {
        incr number_of_line
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp $row $line]} {
            Reject $label $number_of_line $line $width
        }
        if {[regexp {[eE][-+]?[0-9]{3}} $line]} {
            foreach item $line {
                if {abs($item) == Inf} {
                    error "$label: line $number_of_line has a value '$item' out of range"
                }
            }
        }
        foreach name $columns index $indices {
            dict lappend values $name [lindex $line $index]
        }
        incr rows
    }
    if {$rows == 0} {
        error "$label: header only, no data rows"
    }
    return $values
}
