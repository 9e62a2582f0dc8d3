set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]

set usage {usage: tclsh tools/noise_table.tcl RUN

Output noise contributions of a noise bench run, summed over the parts of
each device and sorted, from RUN/contributions.txt ("print all" of the
noise1 plot). Each share is the device's output noise power over that of
the two port resistors, which is the term it adds to the noise factor.}

cli::main noise_table {
    if {[llength $argv] != 1 || [lindex $argv 0] eq "--help"} {
        puts $usage
        exit [expr {[llength $argv] != 1}]
    }
    set path [file join [lindex $argv 0] contributions.txt]
    if {![file isfile $path]} {
        error "no such file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set power [dict create]
    set total ""
    foreach line $lines {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "contributions.txt: $name is '$value'"
        }
        if {$name eq "onoise_spectrum"} {
            set total [expr {$value ** 2}]
            continue
        }
        # whole devices only, not their thermal, flicker or terminal parts
        if {![regexp {^onoise_([a-z]\.\S+)$} $name -> device]} {
            continue
        }
        set last [regsub {sg13_lv_(nmos|pmos)$} [lindex [split $device .] end] {}]
        if {[string first _ $last] >= 0} {
            continue
        }
        dict set power $device [expr {$value ** 2}]
    }
    if {$total eq "" || ![dict exists $power r.xport.rp] || ![dict exists $power r.xport.rn]} {
        error "contributions.txt holds no total or no port resistor"
    }
    set source [expr {[dict get $power r.xport.rp] + [dict get $power r.xport.rn]}]
    set rows {}
    dict for {device value} $power {
        lappend rows [list $device [expr {$value / $source}]]
    }
    puts [format "noise factor %.4f, noise figure %.3f dB" [expr {$total / $source}] [expr {10.0 * log10($total / $source)}]]
    puts [format "%-48s %s" device share]
    foreach row [lsort -real -decreasing -index 1 $rows] {
        lassign $row device share
        if {$share >= 1e-4} {
            puts [format "%-48s %.4f" $device $share]
        }
    }
}
