set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools bias.tcl]

set usage {usage: tclsh tools/release.tcl --figures FILE [--bias FILE] [--dir FOLDER]

Prints the figures that a deck wrote, once its reference current is known
to lie in the start-up window, as the post script of the ac and current
benches.

  --figures  lines of the form "name = number" written by the deck
  --bias     reference current of the run (default bias.dat), or none for
             the flat top cell, whose reference device has no name
  --dir      folder for relative file names (default $SIGNOFF_DIR)

The script exits non-zero and prints no figure when either file is missing,
empty or garbled, or when the reference current lies outside its window.}

cli::main release {
    set options [cli::parse $argv {--figures {} --bias bias.dat --dir {}} {--figures} $usage]
    set folder [cli::folder $options]
    set reference {}
    if {[dict get $options --bias] ne "none"} {
        set reference [bias::check [wrdata::resolve [dict get $options --bias] $folder]]
    }

    set path [wrdata::resolve [dict get $options --figures] $folder]
    set label [file tail $path]
    set figures [cli::figures_file $path]
    if {[dict size $figures] == 0} {
        error "$label: no figure in the file"
    }
    dict for {name value} $figures {
        cli::figure $name $value %.6g
    }
    if {$reference ne ""} {
        cli::figure iref_ua [expr {1e6 * $reference}]
    }
}
