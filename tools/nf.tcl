set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools bias.tcl]

set usage {usage: tclsh tools/nf.tcl [--freq HZ] [--data FILE] [--bias FILE] [--curve FILE] [--dir FOLDER]

Noise figure from a .noise run, run as the post script of the noise bench.

  --freq   frequency of the figure in Hz (default 1e9); a row of the file
           must lie within 1 ppm of it
  --data   noise densities (default noise.dat)
  --bias   reference current of the run, checked against its window
  --curve  also write the noise figure at every row of the file to FILE,
           one line "frequency nf_db" a row
  --dir    folder for a relative file name (default $SIGNOFF_DIR)

The file comes from ngspice with wr_singlescale and wr_vecnames set, by
"wrdata noise.dat total source_p source_n". Columns are found by name:
frequency (Hz), total (output noise density, V/sqrt(Hz)), and source_p and
source_n (output noise densities due to the two 50 ohm port resistors, which
the deck holds at 290 K).

  nf_db = 10 log10(total^2 / (source_p^2 + source_n^2))

The script exits non-zero and prints no figure when the file is missing,
empty or garbled, or when no row lies at the frequency.}

proc figure_at {label values row} {
    foreach name {total source_p source_n} {
        set $name [lindex [dict get $values $name] $row]
        if {[set $name] <= 0.0} {
            error "$label: $name is [set $name] at [lindex [dict get $values frequency] $row] Hz, not a noise density"
        }
    }
    set source [expr {$source_p ** 2 + $source_n ** 2}]
    if {$total ** 2 < (1.0 - 1e-9) * $source} {
        error "$label: total noise lies under the noise of the port resistors alone"
    }
    return [expr {10.0 * log10($total ** 2 / $source)}]
}

cli::main nf {
    set options [cli::parse $argv {--freq 1e9 --data noise.dat --bias {} --curve {} --dir {}} {} $usage]
    set frequency [cli::number --freq [dict get $options --freq]]
    if {$frequency <= 0.0} {
        error "frequency $frequency is not positive"
    }
    set folder [cli::folder $options]
    if {[dict get $options --bias] ne ""} {
        bias::check [wrdata::resolve [dict get $options --bias] $folder]
    }
    set path [wrdata::resolve [dict get $options --data] $folder]
    set label [file tail $path]
    set values [wrdata::read $path {frequency total source_p source_n}]

    set row -1
    set distance Inf
    set index 0
    foreach point [dict get $values frequency] {
        set offset [expr {abs($point - $frequency)}]
        if {$offset < $distance} {
            set distance $offset
            set row $index
        }
        incr index
    }
    if {$distance > 1e-6 * $frequency} {
        error [format "%s: no row at %.9g Hz (nearest %.9g Hz)" $label $frequency \
            [lindex [dict get $values frequency] $row]]
    }

    set curve [dict get $options --curve]
    if {$curve ne ""} {
        set lines [list "frequency nf_db"]
        set count [llength [dict get $values frequency]]
        for {set index 0} {$index < $count} {incr index} {
            lappend lines [format "%.9g %.4f" [lindex [dict get $values frequency] $index] [figure_at $label $values $index]]
        }
        set channel [open [wrdata::resolve $curve $folder] w]
        puts $channel [join $lines \n]
        close $channel
    }
    cli::figure nf_db [figure_at $label $values $row]
}
