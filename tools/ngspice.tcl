namespace eval ngspice {}

# the kit's ngspice folder
proc ngspice::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    foreach path [list [file join $folder models cornerMOSlv.lib] [file join $folder .spiceinit]] {
        if {![file isfile $path]} {
            error "kit file $path is missing (PDK_ROOT=$::env(PDK_ROOT))"
        }
    }
    return $folder
}

# one batch run of a deck in its own folder
# The kit's .spiceinit loads the OSDI models and needs PDK set. Any error
# line in the log fails the run, because ngspice often exits 0 after one.
proc ngspice::run {folder deck} {
    file copy -force [file join [kit] .spiceinit] [file join $folder .spiceinit]
    set ::env(PDK) ihp-sg13g2
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set text ""
    if {[file exists [file join $folder $log]]} {
        set channel [open [file join $folder $log] r]
        set text [read $channel]
        close $channel
    }
    set errors [regexp -all -inline -line {^.*(?:[Ee]rror|ERROR).*$} $text]
    if {$failed || [llength $errors] > 0} {
        error "ngspice failed in $folder: [join [lrange [concat $errors [list $message]] 0 4] {; }]"
    }
    return $text
}

# the whole IP in the benches' fixture, as the bench decks place it: the
# constant supply, the trim pins held at the given levels, the source
# inductors, the port with its source shorted, and the mixer loads
proc ngspice::whole_ip {trim2 trim1 trim0} {
    return [list "xsupply vdd 0 supply_fixed" \
        "vtrim2 trim2 0 dc $trim2" "vtrim1 trim1 0 dc $trim1" "vtrim0 trim0 0 dc $trim0" \
        "ven en 0 dc \{vdd\}" "vlg lg 0 dc 0" \
        "xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna" \
        "xinductorp inp 0 source_inductor" "xinductorn inn 0 source_inductor" \
        "xport inp inn sp sn port" "vsource sp sn dc 0" \
        "xloadp outp 0 mixer_load" "xloadn outn 0 mixer_load"]
}

# a file that signoff names to a command bench
proc ngspice::signoff_file {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# include lines of a command bench: the kit's header, the cells (by default
# the netlist that signoff wrote), the fixture, the top cell and the nodesets
proc ngspice::includes {root {netlist {}}} {
    set header [signoff_file SIGNOFF_HEADER]
    if {$netlist eq ""} {
        set netlist [signoff_file SIGNOFF_NETLIST]
    }
    set lines {}
    foreach path [list $header $netlist [file join $root bench fixture.spice] \
            [file join $root circuit daunt_lna.spice] [file join $root bench nodeset.spice]] {
        if {![file isfile $path]} {
            error "[file tail $path] is missing ($path)"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# run deck from a committed one
# The title line stays first; the given lines follow it as absolute paths,
# because ngspice runs in the run folder.
proc ngspice::deck {root folder name lines} {
    set channel [open [file join $root bench $name.spice] r]
    set body [split [read -nonewline $channel] \n]
    close $channel
    set channel [open [file join $folder $name.cir] w]
    puts $channel [join [concat [lrange $body 0 0] $lines [lrange $body 1 end]] \n]
    close $channel
    return $name.cir
}
