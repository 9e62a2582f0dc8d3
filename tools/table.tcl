# one table from the table.md of each bench that signoff sim left
# --skip ROW drops a row that holds at a corner the run did not include.
set header ""
set rows {}
set skip {}
set paths {}
while {[llength $argv] > 0} {
    set argv [lassign $argv item]
    if {$item eq "--skip"} {
        if {[llength $argv] == 0} {
            puts stderr "table: --skip needs a row"
            exit 1
        }
        set argv [lassign $argv row]
        lappend skip $row
    } else {
        lappend paths $item
    }
}
set dropped {}
foreach path $paths {
    if {![file isfile $path]} {
        puts stderr "table: no table at $path"
        exit 1
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        puts stderr "table: $path holds no row"
        exit 1
    }
    set header [lrange $lines 0 1]
    foreach line [lrange $lines 2 end] {
        set first [string trim [lindex [split $line |] 1]]
        if {$first in $skip} {
            lappend dropped $first
            continue
        }
        lappend rows $line
    }
}
foreach row $skip {
    if {$row ni $dropped} {
        puts stderr "table: no row '$row' to skip"
        exit 1
    }
}
puts [join [concat $header $rows] \n]
