set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]

set usage {usage: tclsh tools/area.tcl [--drawn FILE] NETLIST...

Device area of hand-written block netlists, one subcircuit a file, in um2.
Every x line is a device whose model is the last word before its first
name=value pair:

  sg13_lv_nmos, sg13_lv_pmos   gate area, w times l (times m)
  cap_cmim                     plate area, w times l
  rppd, rhigh                  body area, w times l, in one resistor column
  cparasitic                   a wire-load estimate, counted nowhere

w and l take the suffixes f, p, n, u and m (milli) or none (metres), with
an optional exponent. Any other suffix (k, meg, g, mil, um, ...) is refused
rather than guessed. A device whose instance name ends in _cap is bias
decoupling and is counted in its own column, whatever its kind.

With --drawn, the drawn blocks are read from FILE, one line a cell of the
form "CELL: AREA um2 (WIDTH um x HEIGHT um)" as layout/bbox.py prints it,
and each is printed beside the device area as its bounding box, never added
to it.

The script exits 1 and prints no table when a file is missing or holds no
subcircuit or no device, when a device has no w or l or a value that
cannot be read, or when an x line names an unknown model.}

namespace eval area {
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0}
    variable kinds {sg13_lv_nmos mos sg13_lv_pmos mos cap_cmim cmim rppd resistor rhigh resistor cparasitic none}
    variable columns {mos cmim decoupling resistor}
}

# size in um
proc area::size {text line} {
    variable scale
    if {![regexp -nocase {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number unit]
            || ![dict exists $scale [string tolower $unit]]} {
        error "cannot read the size '$text' in: $line"
    }
    set value [expr {double($number) * [dict get $scale [string tolower $unit]] * 1e6}]
    if {$value <= 0.0} {
        error "size '$text' is not positive in: $line"
    }
    return $value
}

# logical lines of one file, comments dropped and continuations joined
proc area::statements {path} {
    if {![file isfile $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set statements {}
    foreach line [split $text \n] {
        regsub {[;$].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "$path: continuation with nothing to continue: $line"
            }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
            continue
        }
        lappend statements $line
    }
    return $statements
}

# areas of one block
proc area::block {path} {
    variable kinds
    variable columns
    set name ""
    set sums [dict create]
    foreach column $columns {
        dict set sums $column 0.0
    }
    set devices 0
    set decoupling 0

    foreach statement [statements $path] {
        set fields [regexp -all -inline {\S+} $statement]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            if {$name ne ""} {
                error "$path: more than one subcircuit"
            }
            set name [lindex $fields 1]
            continue
        }
        if {[string index $head 0] ne "x"} {
            continue
        }

        set model ""
        set parameters [dict create]
        foreach field [lrange $fields 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $field -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {[dict size $parameters] == 0} {
                set model [string tolower $field]
            } else {
                error "$path: word '$field' after the parameters in: $statement"
            }
        }
        if {![dict exists $kinds $model]} {
            error "$path: unknown model '$model' in: $statement"
        }
        set kind [dict get $kinds $model]
        if {$kind eq "none"} {
            continue
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$path: no $key= in: $statement"
            }
        }
        set width [size [dict get $parameters w] $statement]
        set length [size [dict get $parameters l] $statement]
        set copies 1
        if {[dict exists $parameters m]} {
            set copies [dict get $parameters m]
            if {![string is integer -strict $copies] || $copies < 1} {
                error "$path: m='$copies' is not a positive integer in: $statement"
            }
        }

        if {[string match -nocase *_cap [lindex $fields 0]]} {
            set kind decoupling
            incr decoupling $copies
        }
        dict set sums $kind [expr {[dict get $sums $kind] + $copies * $width * $length}]
        incr devices
    }

    if {$name eq ""} {
        error "$path: no .subckt line"
    }
    if {$devices == 0} {
        error "$path: no device with an area"
    }
    return [list $name $sums $decoupling]
}

# drawn areas, one line a cell
proc area::drawn {path} {
    if {![file isfile $path]} {
        error "no drawn-area listing at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set cells {}
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+): ([0-9]+(?:\.[0-9]+)?) um2 \(([0-9.]+) um x ([0-9.]+) um\)$} $line -> cell area width height]} {
            error "$path: unreadable line '$line'"
        }
        lappend cells [list $cell $area $width $height]
    }
    if {[llength $cells] == 0} {
        error "$path: no drawn cell"
    }
    return $cells
}

proc area::row {label values} {
    puts [format "%-10s %14s %14s %14s %14s %14s" $label {*}[lmap value $values {format %.2f $value}]]
}

proc area::run {arguments} {
    variable columns
    set options {--drawn {}}
    set netlists {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[dict exists $options $word]} {
            if {[llength $arguments] == 0} {
                error "option $word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            error "unknown option '$word' (see --help)"
        } else {
            lappend netlists $word
        }
    }
    if {[llength $netlists] == 0} {
        error "no netlist given (see --help)"
    }

    # read everything before printing, so a failure leaves no table
    set blocks {}
    foreach path $netlists {
        lappend blocks [block $path]
    }
    set drawn {}
    if {[dict get $options --drawn] ne ""} {
        set drawn [drawn [dict get $options --drawn]]
    }

    puts [format "%-10s %14s %14s %14s %14s %14s" block mos_um2 cmim_um2 decoupling_um2 resistor_um2 total_um2]
    set totals [lrepeat 5 0.0]
    set cells 0
    foreach item $blocks {
        lassign $item name sums count
        set values [lmap column $columns {dict get $sums $column}]
        lappend values [tcl::mathop::+ {*}$values]
        row $name $values
        set totals [lmap total $totals value $values {expr {$total + $value}}]
        incr cells $count
    }
    row total $totals

    puts ""
    puts "decoupling_cells = $cells"
    puts [format "decoupling_um2 = %.2f" [lindex $totals 2]]
    puts [format "device_total_um2 = %.2f" [lindex $totals 4]]
    foreach cell $drawn {
        lassign $cell name drawn_area width height
        puts "drawn_${name}_um2 = $drawn_area"
        puts "drawn_${name}_box_um = ${width}x$height"
    }
}

if {[lsearch -exact $argv --help] >= 0 || [lsearch -exact $argv -h] >= 0} {
    puts $usage
    exit 0
}
cli::main area {
    area::run $argv
}
