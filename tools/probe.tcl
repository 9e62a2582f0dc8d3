namespace eval probe {}

# a netlist's logical lines, each with its "+" continuations joined
proc probe::logical {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc probe::words {line} {
    return [regexp -all -inline {\S+} [string tolower $line]]
}

# the netlist with the gate of each named MOS instance moved to a new node
# Each break is {subckt instance source}. The gate net NET becomes NET_gate
# on the instance alone, and the 0 V source "source NET NET_gate" is placed
# after it, so the source's + side is the driving side and its branch
# current flows into the gate side. An instance, subcircuit or name that is
# missing, doubled or already taken is an error.
proc probe::insert {text breaks} {
    set lines [logical $text]
    foreach break $breaks {
        lassign $break subckt instance source
        set start -1
        set end -1
        set count 0
        for {set row 0} {$row < [llength $lines]} {incr row} {
            set words [words [lindex $lines $row]]
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $subckt]} {
                incr count
                set start $row
            } elseif {$start >= 0 && $end < 0 && [lindex $words 0] eq ".ends"} {
                set end $row
            }
        }
        if {$count == 0} {
            error "subckt $subckt is not in the netlist"
        }
        if {$count > 1} {
            error "subckt $subckt is defined $count times"
        }
        if {$end < 0} {
            error "subckt $subckt has no .ends"
        }

        set found {}
        for {set row [expr {$start + 1}]} {$row < $end} {incr row} {
            set name [lindex [words [lindex $lines $row]] 0]
            if {$name eq [string tolower $instance]} {
                lappend found $row
            }
            if {$name eq [string tolower $source]} {
                error "$subckt already holds $source"
            }
        }
        if {[llength $found] == 0} {
            error "instance $instance is not in subckt $subckt"
        }
        if {[llength $found] > 1} {
            error "instance $instance appears [llength $found] times in subckt $subckt"
        }
        set row [lindex $found 0]
        set words [regexp -all -inline {\S+} [lindex $lines $row]]
        if {[llength $words] < 6 || ![string match -nocase *mos* [lindex $words 5]]} {
            error "$instance in $subckt is not a four-terminal MOS instance: [lindex $lines $row]"
        }
        set gate [lindex $words 2]
        set node ${gate}_gate
        for {set other [expr {$start + 1}]} {$other < $end} {incr other} {
            set tokens [words [lindex $lines $other]]
            if {![string match {[*;]*} [lindex $tokens 0]] && [string tolower $node] in $tokens} {
                error "node $node is already used in subckt $subckt"
            }
        }
        set lines [lreplace $lines $row $row [join [lreplace $words 2 2 $node]] "$source $gate $node dc 0"]
    }
    return [join $lines \n]
}

proc probe::file {source target breaks} {
    if {![::file isfile $source]} {
        error "netlist $source is missing"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set channel [open $target w]
    puts -nonewline $channel [insert $text $breaks]
    close $channel
    return $target
}
