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

    # probed copy of the cells
    set netlist [probe::file [ngspice::signoff_file SIGNOFF_NETLIST] [file join $folder probed.spice] $breaks]
    set deck [ngspice::deck $root $folder loops [ngspice::includes $root $netlist]]
    ngspice::run $folder $deck

    if {[catch {exec [info nameofexecutable] [file join $tools loop_margin.tcl] --dir $folder \
            --data loops.dat --bias bias.dat 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error "loop_margin failed: $output"
    }
    puts $output
}
