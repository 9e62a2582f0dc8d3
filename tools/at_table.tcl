set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]

set usage {usage: tclsh tools/at_table.tcl --param NAME --figures LIST [--order VALUES] [--peak FIGURE] [--gap FIGURE] LOG ...

Reads the printed results of `signoff sim ... --at NAME=VALUES` runs, one
log file a bench, and prints one row for each value of NAME with the listed
figures (each BENCH:FIGURE, for example iip3:iip3_dbm noise:nf_db, or
BENCH@CORNER:FIGURE, which a bench run at more than one corner needs).

  --order VALUES  the values of NAME in the order of the table and of its
                  ends (default: ascending), each exactly once
  --peak FIGURE   also print where FIGURE is largest, and fail when that is
                  the first or the last value of NAME
  --gap FIGURE    also print FIGURE at the last value less FIGURE at the first

Every value of NAME must give every figure. A log line that names a bench and
a corner but cannot be read, a missing figure or a value seen in one bench
only fails the table.}

namespace eval at_table {}

# result lines of signoff sim
# "iip3 tt centre=1.0: iref=6.3e-05, iip3_dbm=5.56, ..."
proc at_table::read_logs {paths param} {
    set results {}
    set seen {}
    set shared {}
    foreach path $paths {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {![regexp {^(\S+) (\S+) (\S+=\S+): (.*)$} $line -> bench corner point values]} {
                continue
            }
            if {![regexp "^[string map {. \\.} $param]=(\\S+)\$" $point -> value]} {
                error "$path: a result line without $param: $line"
            }
            set value [cli::number $param $value]
            foreach pair [split $values ,] {
                if {![regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $pair -> name number]} {
                    error "$path: cannot read '$pair' in: $line"
                }
                set number [cli::number $name $number]
                dict set results $value $bench@$corner:$name $number
                if {[dict exists $seen $bench] && [dict get $seen $bench] ne $corner} {
                    dict set shared $bench 1
                }
                dict set seen $bench $corner
                dict set results $value $bench:$name $number
            }
        }
    }
    if {[dict size $results] == 0} {
        error "no result line with $param in [join $paths {, }]"
    }

    # a bench run at two corners is named with its corner
    dict for {value figures} $results {
        dict for {figure number} $figures {
            if {[regexp {^([^@:]+):} $figure -> bench] && [dict exists $shared $bench]} {
                dict unset results $value $figure
            }
        }
    }
    return $results
}

proc at_table::main {arguments usage} {
    if {"--help" in $arguments || "-h" in $arguments} {
        puts $usage
        return
    }
    set options {--param {} --figures {} --order {} --peak {} --gap {}}
    set logs {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {[string match --* $name]} {
            if {![dict exists $options $name] || [llength $arguments] == 0} {
                error "option $name is unknown or has no value (see --help)"
            }
            set arguments [lassign $arguments value]
            dict set options $name $value
        } else {
            lappend logs $name
        }
    }
    foreach name {--param --figures} {
        if {[dict get $options $name] eq ""} {
            error "option $name is required (see --help)"
        }
    }
    if {[llength $logs] == 0} {
        error "no log file given"
    }
    set param [dict get $options --param]
    set figures [dict get $options --figures]
    foreach name {--peak --gap} {
        set figure [dict get $options $name]
        if {$figure ne "" && $figure ni $figures} {
            error "$name $figure is not one of --figures"
        }
    }

    # table
    set results [read_logs $logs $param]
    set values [lsort -real [dict keys $results]]
    set order [dict get $options --order]
    if {$order ne ""} {
        set order [cli::numbers --order $order]
        if {[lsort -real $order] ne [lmap value $values {expr {double($value)}}]} {
            error "--order [join $order { }] does not hold each value of $param exactly once ([join $values { }])"
        }
        set values $order
    }
    puts [join [concat [list [format %-10s $param]] [lmap figure $figures {format %22s $figure}]] " "]
    foreach value $values {
        set row [list [format %-10g $value]]
        foreach figure $figures {
            if {![dict exists $results $value $figure]} {
                error "$param = $value has no $figure"
            }
            lappend row [format %22.3f [dict get $results $value $figure]]
        }
        puts [join $row " "]
    }

    # summaries
    set figure [dict get $options --gap]
    if {$figure ne ""} {
        set first [dict get $results [lindex $values 0] $figure]
        set last [dict get $results [lindex $values end] $figure]
        puts [format "gap of %s, %s = %g less %s = %g: %.3f" $figure $param [lindex $values end] $param [lindex $values 0] [expr {$last - $first}]]
    }
    set figure [dict get $options --peak]
    if {$figure ne ""} {
        set best [lindex $values 0]
        foreach value $values {
            if {[dict get $results $value $figure] > [dict get $results $best $figure]} {
                set best $value
            }
        }
        puts [format "largest %s = %.3f at %s = %g" $figure [dict get $results $best $figure] $param $best]
        if {$best == [lindex $values 0] || $best == [lindex $values end]} {
            error "the largest $figure lies at an end of the $param range"
        }
    }
}

if {[catch {at_table::main $argv $usage} message]} {
    puts stderr "at_table: $message"
    exit 1
}
