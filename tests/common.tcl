package require tcltest
namespace import tcltest::*

namespace eval common {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tools [file join $root tools]
    variable cases [file join $root tests cases]
    variable pi [expr {acos(-1.0)}]
    variable own_folder ""
}

# scratch space
# Run alone, a test file works in a fresh folder under $TMPDIR or /tmp, which it
# removes at the end; tests/all.tcl passes its own -tmpdir.
if {[lsearch -exact $argv -tmpdir] < 0} {
    set common::own_folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        daunt-[file rootname [file tail $::argv0]]-[pid]]
    file mkdir $common::own_folder
    tcltest::configure -tmpdir $common::own_folder
}
tcltest::configure {*}$argv

proc common::finish {} {
    variable own_folder
    tcltest::cleanupTests
    if {$own_folder ne ""} {
        file delete -force $own_folder
    }
}

proc common::scratch {name} {
    set folder [tcltest::makeDirectory $name]
    foreach item [glob -nocomplain -directory $folder *] {
        file delete -force $item
    }
    return $folder
}

# waveform files in the wrdata format
# signal and supply are lambdas of time. The time column is written with
# 16 digits, as ngspice does with numdgt=15.
proc common::waveform {path signal {supply {t {expr {1.4e-3}}}} args} {
    set settings [dict merge {-start 20e-9 -span 60e-9 -step 10e-12} $args]
    dict with settings {}
    set count [expr {int(round(${-span} / ${-step})) + 1}]
    set channel [open $path w]
    puts $channel " time                   vout                   isup"
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {${-start} + $i * ${-step}}]
        puts $channel [format " %.15e  %.15e  %.15e" $t [apply $signal $t] [apply $supply $t]]
    }
    close $channel
    return $path
}

# sum of cosines, each {frequency amplitude phase}
proc common::tones {components} {
    variable pi
    set terms {}
    foreach component $components {
        lassign $component frequency amplitude phase
        if {$phase eq ""} {
            set phase 0.0
        }
        lappend terms "$amplitude * cos(2.0 * $pi * $frequency * \$t + $phase)"
    }
    return [list t "expr {[join $terms { + }]}"]
}

# two tones through y = a1 x + a3 x^3
proc common::cubic {a1 a3 amplitude first second} {
    variable pi
    return [list t [format {
        set x [expr {%.17g * (cos(2.0 * %.17g * %.17g * $t) + cos(2.0 * %.17g * %.17g * $t + 0.3))}]
        expr {%.17g * $x + %.17g * $x ** 3}
    } $amplitude $pi $first $pi $second $a1 $a3]]
}

# matched pin amplitude per tone for a port power in dBm
# Available power is Vs^2 / (8 x 100 ohm) for the differential source
# amplitude Vs, and the pins see half of Vs.
proc common::pin_amplitude {dbm} {
    set source [expr {sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
    return [expr {$source / 2.0}]
}

proc common::pin_dbm {amplitude} {
    set source [expr {2.0 * $amplitude}]
    return [expr {10.0 * log10($source ** 2 / (8.0 * 100.0) / 1e-3)}]
}

proc common::drifting {current pct} {
    return [list t [format {expr {%.17g * (1.0 + %.17g * ($t - 20e-9) / 50e-9)}} $current [expr {$pct / 100.0}]]]
}

# running a tool
# Returns {status stdout stderr}.
proc common::tool {script args} {
    variable tools
    set command [list [info nameofexecutable] [file join $tools $script] {*}$args]
    set errors [tcltest::makeFile {} tool.stderr]
    set status 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set messages [string trim [read $channel]]
    close $channel
    tcltest::removeFile tool.stderr
    return [list $status $output $messages]
}

# altered copies of a file
proc common::lines {path} {
    set channel [open $path r]
    set text [read -nonewline $channel]
    close $channel
    return [split $text \n]
}

proc common::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc common::replace_line {source target number text} {
    return [write $target [lreplace [lines $source] $number $number $text]]
}

proc common::drop_column {source target index} {
    return [write $target [lmap line [lines $source] {join [lreplace $line $index $index] "  "}]]
}

proc common::figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in:\n$output"
    }
    return $value
}

proc common::close_to {expected actual tolerance} {
    return [expr {abs($actual - $expected) <= $tolerance}]
}
