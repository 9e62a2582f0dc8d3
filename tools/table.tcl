# one table from the table.md of each bench that signoff sim left
set header ""
set rows {}
foreach path $argv {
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
    lappend rows {*}[lrange $lines 2 end]
}
puts [join [concat $header $rows] \n]
