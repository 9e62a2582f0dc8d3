source [file join [file dirname [file normalize [info script]]] common.tcl]

set table [file join $common::cases table crossings.md]

test table-skip {a skipped row leaves the table and the others stay} -body {
    lassign [common::tool table.tcl --skip "IIP3 goal at typical" $table] status output
    list $status [string match "*IIP3 goal*" $output] [string match "*| gain |*" $output]
} -result {0 0 1}

test table-skip-absent {a row to skip that no table holds fails} -body {
    lassign [common::tool table.tcl --skip "noise figure" $table] status
    expr {$status != 0}
} -result 1

test table-missing {a missing table fails} -body {
    lassign [common::tool table.tcl [file join $common::cases table absent.md]] status
    expr {$status != 0}
} -result 1

common::finish
