set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools twotone.tcl]
source [file join $tools bias.tcl]

set usage {usage: tclsh tools/compression.tcl --levels LIST [--freq HZ] [--bias FILE] [--dir FOLDER]

Input-referred 1 dB compression point from one-tone runs at rising levels,
as the post script of the compression bench.

  --levels  available source powers in dBm, rising, one file each,
            compression_LEVEL.dat
  --freq    tone frequency in Hz (default 1e9)
  --bias    reference current of the run (default bias.dat)
  --dir     folder for relative file names (default $SIGNOFF_DIR)

Each file comes from ngspice with wr_singlescale and wr_vecnames set, after
linearize, by "wrdata FILE vsrc vpin vout": time, the differential source
voltage, the voltage at the input pins and the differential output, over a
whole number of cycles. The gain from the source is
20 log10(|vout(f)| / |vsrc(f)|), and the compression point is the source
power where it first lies 1 dB under its value at the lowest level,
interpolated linearly in dB between levels.

  gain_db      pins to outputs at the lowest level
  p1db_dbm     the compression point, in dBm of available power
  expansion_db largest rise of the gain over its value at the lowest level

One line a level (level, gain from the source, gain from the pins) goes to
compression.txt in the folder. A missing or garbled file, a reference current
outside its window or a sweep that never falls 1 dB exits non-zero with no
figure.}

cli::main compression {
    set options [cli::parse $argv {--levels {} --freq 1e9 --bias bias.dat --dir {}} {--levels} $usage]
    set folder [cli::folder $options]
    set frequency [cli::number --freq [dict get $options --freq]]
    set levels [cli::numbers --levels [dict get $options --levels]]
    if {[llength $levels] < 2} {
        error "at least two levels are needed"
    }
    foreach lower [lrange $levels 0 end-1] upper [lrange $levels 1 end] {
        if {$upper <= $lower} {
            error "levels must rise ($lower then $upper)"
        }
    }
    bias::check [wrdata::resolve [dict get $options --bias] $folder]

    # gain at each level
    set rows {}
    foreach level $levels {
        set name compression_[expr {$level == int($level) ? int($level) : $level}].dat
        set data [twotone::load [wrdata::resolve $name $folder] {vsrc vpin vout}]
        set cycles [expr {$frequency * [dict get $data span]}]
        if {abs($cycles - round($cycles)) > $twotone::cycle_tolerance || round($cycles) < 1} {
            error [format "%s: %.6f cycles of the tone, not a whole number" $name $cycles]
        }
        lassign [twotone::amplitudes $data vsrc [list $frequency]] source
        lassign [twotone::amplitudes $data vpin [list $frequency]] pins
        lassign [twotone::amplitudes $data vout [list $frequency]] output
        if {$source <= 0.0 || $pins <= 0.0 || $output <= 0.0} {
            error "$name: no tone"
        }
        lappend rows [list $level [expr {20.0 * log10($output / $source)}] [expr {20.0 * log10($output / $pins)}]]
    }

    # first fall of 1 dB
    lassign [lindex $rows 0] first reference small_signal
    set point {}
    set expansion 0.0
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $row level gain
        set expansion [expr {max($expansion, $gain - $reference)}]
        if {$gain <= $reference - 1.0} {
            lassign $previous low low_gain
            set fraction [expr {($reference - 1.0 - $low_gain) / ($gain - $low_gain)}]
            set point [expr {$low + $fraction * ($level - $low)}]
            break
        }
        set previous $row
    }

    set channel [open [file join $folder compression.txt] w]
    puts $channel "level_dbm gain_from_source_db gain_from_pins_db"
    foreach row $rows {
        puts $channel [format "%g %.4f %.4f" {*}$row]
    }
    close $channel
    if {$point eq ""} {
        error [format "the gain never falls 1 dB up to %g dBm (least %.3f dB under its first value)" \
            [lindex $levels end] [expr {$reference - [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 1}]]}]]
    }
    cli::figure gain_db $small_signal
    cli::figure p1db_dbm $point
    cli::figure expansion_db $expansion
}
