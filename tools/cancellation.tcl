set tools [file dirname [file normalize [info script]]]
set root [file dirname $tools]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools twotone.tcl]
source [file join $tools ngspice.tcl]

set usage {usage: tclsh tools/cancellation.tcl [options]

Two-tone IIP3 at the drains of lna_core alone against its gate bias vb1, at
typical (tt, 1.2 V, 27 C, typical passives). vb1, vb2 and the supply are
ideal sources, so they are stiff at f2 - f1 and at 2f, and each drain is
loaded by an estimate of the buffer input. The tones are -30 dBm each at
1.00 and 1.02 GHz from the fixture's port and source inductors.

  --vb1 LIST        gate bias values in V (default "0.55 to 0.63 in 5 mV")
  --vb2 V           cascode gate in V (default 1.015, its value at typical at
                    the default code)
  --port MODES      any of floating and grounded: the source's centre left
                    open as specified, or tied to ground (default both)
  --without NAMES   core instances left out of a copy of the netlist, to show
                    what they do (default none)
  --inductor L      source inductance (default: the fixture's)
  --jobs N          ngspice runs at once, one thread each (default 4)
  --dir FOLDER      run folder (default build/cancellation)

One line is printed a bias point: vb1, the current of one input device, and
the worse IIP3 at the drains with both sides, for each port mode. Any failed
run, missing file or unparsed figure fails the whole table.}

set pin -30.0
set first 1.00e9
set second 1.02e9
set drain_load 80f

proc corner_lines {} {
    set models [file join [ngspice::kit] models]
    return [list \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".temp 27"]
}

# the core netlist, less the named instances
proc core_copy {path without} {
    set channel [open [file join $::root circuit lna_core.spice] r]
    set text [read $channel]
    close $channel
    set kept {}
    set dropped {}
    foreach line [split $text \n] {
        set name [string tolower [lindex [split [string trim $line]] 0]]
        if {$name in $without} {
            lappend dropped $name
            continue
        }
        lappend kept $line
    }
    foreach name $without {
        if {$name ni $dropped} {
            error "lna_core has no instance $name"
        }
    }
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
}

proc write_deck {path core vb1 vb2 port inductor} {
    set ground [expr {$port eq "grounded" ? "vcentre mid 0 dc 0" : "* centre left open"}]
    set size [expr {$inductor eq "" ? "" : " l=$inductor"}]
    set lines [concat [list "lna_core two-tone at vb1 = $vb1 V"] [corner_lines] [list \
        ".param vdd=1.2" \
        ".param tone=[expr {sqrt(8 * 100 * 1e-3 * 10 ** ($::pin / 10.0))}]" \
        ".include [file join $::root bench fixture.spice]" \
        ".include $core" \
        "vsupply vdd 0 dc 1.2" \
        "vgate vb1 0 dc $vb1" \
        "vcascode vb2 0 dc $vb2" \
        "xcore vdd 0 inp inn vb1 vb2 drp drn lna_core" \
        "cbufferp drp 0 $::drain_load" \
        "cbuffern drn 0 $::drain_load" \
        "xinductorp inp 0 source_inductor$size" \
        "xinductorn inn 0 source_inductor$size" \
        "xport inp inn sp sn port" \
        "vtone1p sp tp dc 0 sin(0 {tone/2} $::first)" \
        "vtone2p tp mid dc 0 sin(0 {tone/2} $::second)" \
        "vtone1n mid tn dc 0 sin(0 {tone/2} $::first)" \
        "vtone2n tn sn dc 0 sin(0 {tone/2} $::second)" \
        $ground \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option reltol=1e-4 vntol=1n abstol=1p method=gear" \
        "op" \
        "let current = @n.xcore.xm1a.nsg13_lv_nmos\[ids\]" \
        "echo \"current = \$&current\"" \
        "save drp drn vsupply#branch" \
        "tran 5p 80n 20n 5p" \
        "let vout = v(drp)-v(drn)" \
        "let isup = -i(vsupply)" \
        "linearize vout isup" \
        "wrdata twotone.dat vout isup" \
        ".endc" ".end"]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# runs in parallel, one ngspice thread each
proc run_all {folders jobs} {
    set kit [ngspice::kit]
    set ::env(PDK) ihp-sg13g2
    set waiting $folders
    set running {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $waiting] > 0} {
            set waiting [lassign $waiting folder]
            file copy -force [file join $kit .spiceinit] [file join $folder .spiceinit]
            file delete -force [file join $folder status]
            exec sh -c "cd '$folder' && ngspice -b deck.spice > deck.log 2>&1; echo \$? > status" &
            lappend running $folder
        }
        after 500
        set running [lmap folder $running {
            if {[file exists [file join $folder status]]} continue
            set folder
        }]
    }
}

proc result {folder} {
    set channel [open [file join $folder status] r]
    set status [string trim [read $channel]]
    close $channel
    set channel [open [file join $folder deck.log] r]
    set log [read $channel]
    close $channel
    set errors [regexp -all -inline -line {^.*(?:[Ee]rror|ERROR).*$} $log]
    if {$status ne "0" || [llength $errors] > 0} {
        error "ngspice failed in $folder: [join [lrange $errors 0 2] {; }]"
    }
    if {![regexp -line {^current = ([-+0-9.eE]+)$} $log -> current] || ![string is double -strict $current]} {
        error "$folder: no input-device current in deck.log"
    }
    set data [twotone::head [twotone::load [file join $folder twotone.dat] {vout isup}] 50e-9]
    set measured [twotone::measure $data $::first $::second $::pin]
    return [dict create current $current iip3 [dict get $measured iip3_dbm] \
        low [dict get $measured iip3_low_dbm] high [dict get $measured iip3_high_dbm]]
}

cli::main cancellation {
    set options [cli::parse $argv {
        --vb1 {} --vb2 1.015 --port {floating grounded} --without {} --inductor {}
        --jobs 4 --dir build/cancellation
    } {} $usage]
    set values [dict get $options --vb1]
    if {$values eq ""} {
        for {set step 0} {$step <= 16} {incr step} {
            lappend values [format %.3f [expr {0.55 + 0.005 * $step}]]
        }
    }
    set values [cli::numbers --vb1 $values]
    set vb2 [cli::number --vb2 [dict get $options --vb2]]
    set modes [dict get $options --port]
    foreach mode $modes {
        if {$mode ni {floating grounded}} {
            error "port mode '$mode' is neither floating nor grounded"
        }
    }
    set without [string tolower [dict get $options --without]]
    set inductor [dict get $options --inductor]
    if {$inductor ne "" && ![regexp {^[0-9.]+(e-?[0-9]+|[pnu])?$} $inductor]} {
        error "inductance '$inductor' is not a number"
    }
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "option --jobs needs a whole number of at least 1"
    }

    set folder [file normalize [dict get $options --dir]]
    file mkdir $folder
    set core [file join $folder lna_core.spice]
    core_copy $core $without

    set runs {}
    foreach mode $modes {
        foreach vb1 $values {
            set run [file join $folder [format %s_%.4f $mode $vb1]]
            file mkdir $run
            file delete -force [file join $run twotone.dat]
            write_deck [file join $run deck.spice] $core $vb1 $vb2 $mode $inductor
            lappend runs $run
        }
    }
    run_all $runs $jobs

    puts [format "corner = tt, 1.2 V, 27 C; vb2 = %.3f V; drains loaded by %s each" $vb2 $drain_load]
    puts "inductor = [expr {$inductor eq {} ? {the fixture's} : $inductor}]; left out: [expr {$without eq {} ? {none} : $without}]"
    puts "iip3 at the drains in dBm (worse side, then the 2f1-f2 and 2f2-f1 sides)"
    puts ""
    set header [format "%7s %8s" vb1_v id_ma]
    foreach mode $modes {
        append header [format " %9s %7s %7s" $mode low high]
    }
    puts $header
    foreach vb1 $values {
        set line ""
        foreach mode $modes {
            set measured [result [file join $folder [format %s_%.4f $mode $vb1]]]
            if {$line eq ""} {
                set line [format "%7.3f %8.3f" $vb1 [expr {1e3 * [dict get $measured current]}]]
            }
            append line [format " %9.2f %7.2f %7.2f" [dict get $measured iip3] [dict get $measured low] [dict get $measured high]]
        }
        puts $line
    }
}
