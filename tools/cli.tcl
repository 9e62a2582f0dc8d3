namespace eval cli {}

# options
proc cli::parse {arguments defaults required usage} {
    if {[lsearch -exact $arguments --help] >= 0 || [lsearch -exact $arguments -h] >= 0} {
        puts $usage
        exit 0
    }
    set options $defaults
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {![dict exists $defaults $name]} {
            error "unknown option '$name' (see --help)"
        }
        if {[llength $arguments] == 0} {
            error "option $name needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $name $value
    }
    foreach name $required {
        if {[dict get $options $name] eq ""} {
            error "option $name is required (see --help)"
        }
    }
    return $options
}

proc cli::number {name value} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value] || abs($value) == Inf} {
        error "option $name value '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc cli::numbers {name value} {
    if {[catch {llength $value}] || [llength $value] == 0} {
        error "option $name needs a list of numbers"
    }
    return [lmap item $value {number $name $item}]
}

# run folder
proc cli::folder {options} {
    set folder [dict get $options --dir]
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "no run folder: SIGNOFF_DIR is not set and --dir is not given"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    return $folder
}

proc cli::figure {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

proc cli::main {program script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -code] == 1} {
            puts stderr "$program: $message"
            exit 1
        }
        return -options $options $message
    }
}

# "name = number" lines, every name once
proc cli::figures_file {path} {
    set label [file tail $path]
    if {![file isfile $path]} {
        error "$label: no such file ($path)"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set figures [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$label: line $number is not 'name = number': $line"
        }
        if {[dict exists $figures $name]} {
            error "$label: $name is given twice"
        }
        if {[catch {number $name $value} parsed]} {
            error "$label: line $number: $parsed"
        }
        dict set figures $name $parsed
    }
    return $figures
}
