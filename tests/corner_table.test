source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [common::scratch corner_table]

proc values {name lines} {
    return [common::write [file join $::folder $name] [concat [list "row,where,value,unit,netlist"] $lines]]
}

proc table {args} {
    return [common::tool corner_table.tcl {*}$args]
}

test corner-table-pivot {two files give one line a corner and one column a row} -body {
    values a.csv {"gain,hot,15.1,dB,schematic" "gain,cold,14.8,dB,schematic"}
    values b.csv {"nf,hot,4.1,dB,schematic"}
    lassign [table --corners hot,cold [file join $folder a.csv] [file join $folder b.csv]] status output
    list $status [lrange [split $output \n] 2 end]
} -result {0 {{| hot | 15.1 | 4.1 |} {| cold | 14.8 | - |}}}

test corner-table-fixed-conditions {a row at a fixed supply keeps its conditions beside the value} -body {
    values c.csv {"supply_current,hot temp=27 vdd=1.2,6.4,mA,schematic"}
    lassign [table --corners hot [file join $folder c.csv]] status output
    list $status [lindex [split $output \n] 2]
} -result {0 {| hot | 6.4 temp=27 vdd=1.2 |}}

test corner-table-skip {a skipped row has no column} -body {
    values d.csv {"iip3,hot,1.0,dBm,schematic" "iip3_stretch,hot,1.0,dBm,schematic"}
    lassign [table --corners hot --skip iip3_stretch [file join $folder d.csv]] status output
    list $status [lindex [split $output \n] 0]
} -result {0 {| corner | iip3 (dBm) |}}

test corner-table-garbled {a line with a missing field fails} -body {
    values e.csv {"gain,hot,15.1,dB"}
    lassign [table --corners hot [file join $folder e.csv]] status output messages
    list $status [string match *garbled* $messages]
} -result {1 1}

test corner-table-missing {a missing file fails} -body {
    lassign [table --corners hot [file join $folder absent.csv]] status output messages
    list $status [string match "*no values*" $messages]
} -result {1 1}

common::finish
