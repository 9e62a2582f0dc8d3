source [file join [file dirname [file normalize [info script]]] common.tcl]

# synthetic sweep
# id is a polynomial about (0.45, 0.30) that rises with vgs over the whole
# sweep; vth is held at 0.40 V.
set folder [common::scratch coefficients]
set terms {
    0,0 1.0e-3 1,0 5.0e-3 0,1 4.0e-4 2,0 2.0e-2 1,1 2.0e-3 0,2 -1.0e-3
    3,0 6.0e-2 2,1 5.0e-3 1,2 -3.0e-3 0,3 1.0e-3 4,0 -0.1
}
set lines [list " v-sweep  vgs  vds  id  vth"]
for {set q 0} {$q <= 50} {incr q} {
    for {set p 0} {$p <= 40} {incr p} {
        set vgs [expr {0.35 + 0.005 * $p}]
        set vds [expr {0.20 + 0.005 * $q}]
        set x [expr {$vgs - 0.45}]
        set y [expr {$vds - 0.30}]
        set id 0.0
        dict for {key value} $terms {
            lassign [split $key ,] i j
            set id [expr {$id + $value * $x ** $i * $y ** $j}]
        }
        lappend lines [format " %.15e  %.15e  %.15e  %.15e  %.15e" $vgs $vgs $vds $id 0.40]
    }
}
set sweep [common::write [file join $folder sweep.dat] $lines]

proc table_row {text vgs} {
    set header {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "overdrive_v"} {
            set header $line
        } elseif {$header ne "" && [llength $line] == [llength $header] && [lindex $line 1] == $vgs} {
            set row [dict create]
            foreach name $header value $line {
                dict set row $name $value
            }
            return $row
        }
    }
    error "no row at vgs = $vgs in:\n$text"
}

proc relative {expected actual} {
    expr {abs($actual - $expected) / abs($expected)}
}

test coefficients-sweep-terms {the table gives the terms of a known surface} -body {
    lassign [common::tool coefficients.tcl --sweep $sweep] status output
    set row [table_row $output 0.450]
    list $status \
        [expr {[relative 6.0e-2 [dict get $row g300]] < 1e-3}] \
        [expr {[relative 1.0e-3 [dict get $row g030]] < 1e-3}] \
        [expr {[relative -3.0e-3 [dict get $row g120]] < 1e-3}] \
        [expr {[relative 5.0e-3 [dict get $row g210]] < 1e-3}]
} -result {0 1 1 1 1}

test coefficients-sweep-bias {overdrive, density and gm/id of a row} -body {
    lassign [common::tool coefficients.tcl --sweep $sweep] status output
    set row [table_row $output 0.450]
    list \
        [common::close_to 0.05 [dict get $row overdrive_v] 1e-4] \
        [common::close_to [expr {1e-3 * 1e6 / 60.0}] [dict get $row density_ua_per_um] 1e-3] \
        [common::close_to 5.0 [dict get $row gm_over_id] 0.01]
} -result {1 1 1}

test coefficients-matching-width {the width is rescaled to gm1 (1 + A) Rs = 1} -body {
    lassign [common::tool coefficients.tcl --sweep $sweep] status default
    lassign [common::tool coefficients.tcl --sweep $sweep --a 1.0] status unity
    list \
        [common::close_to [expr {60.0 / (50.0 * 1.78 * 5.0e-3)}] [dict get [table_row $default 0.450] width_um] 0.1] \
        [common::close_to [expr {60.0 / (50.0 * 2.0 * 5.0e-3)}] [dict get [table_row $unity 0.450] width_um] 0.1]
} -result {1 1}

test coefficients-table-file {--out writes the table to a file} -body {
    set path [file join $folder table.txt]
    lassign [common::tool coefficients.tcl --sweep $sweep --out $path] status output
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list $status [expr {[dict get [table_row $text 0.450] g300] > 0}]
} -result {0 1}

test coefficients-bad-sweep {a garbled sweep fails} -body {
    set line [lindex $lines 100]
    common::write [file join $folder garbled.dat] [lreplace $lines 100 100 [lreplace $line 3 3 x]]
    lindex [common::tool coefficients.tcl --sweep [file join $folder garbled.dat]] 0
} -result 1

test coefficients-incomplete-sweep {a sweep with a row missing fails} -body {
    common::write [file join $folder incomplete.dat] [lreplace $lines 100 100]
    lindex [common::tool coefficients.tcl --sweep [file join $folder incomplete.dat]] 0
} -result 1

test coefficients-drain-off-grid {a vds1 that is not a sweep point fails} -body {
    lindex [common::tool coefficients.tcl --sweep $sweep --vds1 0.3012] 0
} -result 1

# kit lookup
proc with_kit {root script} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) $root
    try {
        uplevel 1 $script
    } finally {
        if {$saved eq ""} {
            unset ::env(PDK_ROOT)
        } else {
            set ::env(PDK_ROOT) $saved
        }
    }
}

proc fake_kit {name sections} {
    set root [file join $::folder $name]
    set models [file join $root ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    set text {}
    foreach section $sections {
        lappend text ".LIB $section" ".ENDL $section"
    }
    common::write [file join $models cornerMOSlv.lib] $text
    common::write [file join $root ihp-sg13g2 libs.tech ngspice .spiceinit] {{* no models}}
    return $root
}

test coefficients-no-kit {a PDK_ROOT without the kit fails} -body {
    with_kit [file join $folder nokit] {
        lassign [common::tool coefficients.tcl --dir [file join $folder run]] status output messages
    }
    list $status [string match *missing* $messages]
} -result {1 1}

test coefficients-unknown-corner {a corner the library lacks fails} -body {
    with_kit [fake_kit sections {mos_tt}] {
        lassign [common::tool coefficients.tcl --corner ss --dir [file join $folder run]] status output messages
    }
    list $status [string match *mos_ss* $messages]
} -result {1 1}

test coefficients-ngspice-fails {a sweep that ngspice cannot run fails} -body {
    with_kit [fake_kit empty {mos_tt}] {
        lassign [common::tool coefficients.tcl --dir [file join $folder run]] status output messages
    }
    list $status [string match *ngspice* $messages] [string match *overdrive_v* $output]
} -result {1 1 0}

common::finish
