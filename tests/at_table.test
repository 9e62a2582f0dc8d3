source [file join [file dirname [file normalize [info script]]] common.tcl]

set logs [file join $common::cases at_table]

proc table {args} {
    set paths {}
    set options {}
    foreach item $args {
        if {[string match *.log $item]} {
            lappend paths [file join $::logs $item]
        } else {
            lappend options $item
        }
    }
    common::tool at_table.tcl {*}$options {*}$paths
}

proc row {output value} {
    regexp -line "^$value +(.*)\$" $output -> fields
    return $fields
}

test at-table-rows {one row a trim code, with figures from both benches} -body {
    lassign [table --param trim_code --figures "iip3:iip3_dbm noise:nf_db" trim_iip3.log trim_noise.log] status output
    list $status [row $output 0] [row $output 1] [row $output 2]
} -result {0 {4.100                  3.900} {5.200                  3.700} {4.700                  3.500}}

test at-table-peak-inside {a largest IIP3 inside the range passes and is named} -body {
    lassign [table --param trim_code --figures iip3:iip3_dbm --peak iip3:iip3_dbm trim_iip3.log] status output
    list $status [string match "*largest iip3:iip3_dbm = 5.200 at trim_code = 1*" $output]
} -result {0 1}

test at-table-peak-end {a largest figure at an end of the range fails} -body {
    lassign [table --param trim_code --figures noise:nf_db --peak noise:nf_db trim_noise.log] status output messages
    list [expr {$status != 0}] [string match *end* $messages]
} -result {1 1}

test at-table-gap {the gap is the last value less the first} -body {
    lassign [table --param trim_code --figures iip3:iip3_dbm --gap iip3:iip3_dbm trim_iip3.log] status output
    list $status [string match "*: 0.600" [string trim $output]]
} -result {0 1}

test at-table-missing-value {a code that one bench lacks fails} -body {
    lassign [table --param trim_code --figures "iip3:iip3_dbm noise:nf_db" trim_iip3.log trim_noise_short.log] status
    expr {$status != 0}
} -result 1

test at-table-garbled {a figure that is no number fails} -body {
    lassign [table --param trim_code --figures noise:nf_db trim_garbled.log] status
    expr {$status != 0}
} -result 1

test at-table-other-param {logs without the named parameter fail} -body {
    lassign [table --param centre --figures noise:nf_db trim_noise.log] status
    expr {$status != 0}
} -result 1

test at-table-missing-log {a missing log fails} -body {
    lassign [table --param trim_code --figures noise:nf_db absent.log] status
    expr {$status != 0}
} -result 1

test at-table-order {values in a given order, and the ends judged in that order} -body {
    lassign [table --param trim_code --figures iip3:iip3_dbm --order "1 2 0" --peak iip3:iip3_dbm trim_iip3.log] status output messages
    list [expr {$status != 0}] [string match *end* $messages] \
        [regexp {trim_code +iip3:iip3_dbm\n1 [^\n]*\n2 [^\n]*\n0 } $output]
} -result {1 1 1}

test at-table-order-inside {a peak inside the given order passes} -body {
    lassign [table --param trim_code --figures iip3:iip3_dbm --order "2 1 0" --peak iip3:iip3_dbm trim_iip3.log] status output
    list $status [string match "*largest iip3:iip3_dbm = 5.200 at trim_code = 1*" $output]
} -result {0 1}

test at-table-order-incomplete {an order that misses a value fails} -body {
    lassign [table --param trim_code --figures iip3:iip3_dbm --order "1 0" trim_iip3.log] status output messages
    list [expr {$status != 0}] [string match *order* $messages]
} -result {1 1}

test at-table-corner {a bench run at two corners is named with its corner} -body {
    lassign [table --param trim_code --figures "iip3@tt:iip3_dbm iip3@fast_hot:cascode_margin_v" trim_iip3.log trim_iip3_fast_hot.log] status output
    list $status [row $output 1]
} -result {0 {5.200                 -0.004}}

test at-table-corner-ambiguous {a bench at two corners without its corner fails} -body {
    lassign [table --param trim_code --figures iip3:iip3_dbm trim_iip3.log trim_iip3_fast_hot.log] status
    expr {$status != 0}
} -result 1

common::finish
