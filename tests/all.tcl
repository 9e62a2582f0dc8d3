set here [file dirname [file normalize [info script]]]
set shell [info nameofexecutable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] daunt-tests-[pid]]
file mkdir $scratch

# known misses, one test name a line
set misses {}
set channel [open [file join $here known_misses.txt] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        lappend misses $line
    }
}
close $channel

# each test file in its own process
# A file that stops early, or whose counts disagree with its own summary,
# is counted as one more failure under the file's name.
set passed {}
set failed {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set folder [file join $scratch [file rootname $name]]
    file mkdir $folder
    set status [catch {exec $shell $file -verbose pe -tmpdir $folder 2>@1} output]
    puts $output

    set file_passed [regexp -all -line -inline {^\+\+\+\+ (\S+) PASSED} $output]
    set file_failed [regexp -all -line -inline {^==== (\S+) FAILED} $output]
    foreach {line test} $file_passed {
        lappend passed $test
    }
    foreach {line test} $file_failed {
        lappend failed $test
    }
    set counted [expr {([llength $file_passed] + [llength $file_failed]) / 2}]
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]
            || $total != $counted || $skip != 0 || ($status != 0 && $fail == 0)} {
        puts "$name did not run to the end, or skipped tests"
        lappend failed $name
    }
}
file delete -force $scratch

set unexpected 0
foreach test $failed {
    if {$test in $misses} {
        puts "known miss: $test"
    } else {
        incr unexpected
    }
}
foreach test $misses {
    if {$test in $passed} {
        puts "listed miss now passes: $test"
    }
}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {$unexpected > 0}]
