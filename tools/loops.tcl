set tools [file dirname [file normalize [info script]]]
set root [file dirname $tools]
source [file join $tools cli.tcl]
source [file join $tools ngspice.tcl]
source [file join $tools probe.tcl]

set usage {usage: tclsh tools/loops.tcl [--dir FOLDER]

The command of the loops bench. It copies the netlist named by
SIGNOFF_NETLIST into the run folder with a 0 V source in series with the
gate of each device below, runs bench/loops.spice on that copy with the
kit's header from SIGNOFF_HEADER, and prints the figures of
tools/loop_margin.tcl.

  subckt     instance     source        gate side
  casc_bias  xcasc_sense  vcasc_probe   mid_gate
  cgm_bias   xfol_pass    vfol_probe    famp_gate

  --dir  run folder (default $SIGNOFF_DIR)

The script exits non-zero and prints no figure when an instance or a
subcircuit is missing, when the simulation fails, or when the post fails.}

set breaks {
    {casc_bias xcasc_sense vcasc_probe}
    {cgm_bias xfol_pass vfol_probe}
}

cli::main loops {
    set options [cli::parse $argv {--dir {}} {} $usage]
    set folder [file normalize [cli::folder $options]]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }

    # probed copy of the cells
    set netlist [probe::file $env(SIGNOFF_NETLIST) [file join $folder probed.spice] $breaks]

    # deck: the committed title line, the includes, then the committed body
    set includes {}
    foreach path [list $env(SIGNOFF_HEADER) $netlist [file join $root bench fixture.spice] \
            [file join $root circuit daunt_lna.spice] [file join $root bench nodeset.spice]] {
        if {![file isfile $path]} {
            error "[file tail $path] is missing ($path)"
        }
        lappend includes ".include $path"
    }
    set channel [open [file join $root bench loops.spice] r]
    set body [split [read -nonewline $channel] \n]
    close $channel
    set channel [open [file join $folder loops.cir] w]
    puts $channel [join [concat [lrange $body 0 0] $includes [lrange $body 1 end]] \n]
    close $channel
    ngspice::run $folder loops.cir

    if {[catch {exec [info nameofexecutable] [file join $tools loop_margin.tcl] --dir $folder \
            --data loops.dat --bias bias.dat 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error "loop_margin failed: $output"
    }
    puts $output
}
