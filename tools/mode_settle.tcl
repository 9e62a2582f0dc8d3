set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools bias.tcl]

set usage {usage: tclsh tools/mode_settle.tcl --edges "S ..." [--data FILE] [--nodes "NAME ..."]
       [--tolerance V] [--hold S] [--bias FILE] [--dir FOLDER]

Settling of the bias nodes after each edge of a mode pin, as the post script
of the lowgain_settle bench.

  --edges      times of the pin's edges in s, in any order
  --data       record of the bias nodes (default settle.dat)
  --nodes      columns of the record to judge (default "vb1 vb2 vbf")
  --tolerance  band about each node's value at the end of a segment, in V
               (default 10e-3)
  --hold       time that every segment must run after its edge, in s
               (default 1.5e-6)
  --bias       reference current of the run, checked against its window
  --dir        folder for relative file names (default $SIGNOFF_DIR)

The file comes from ngspice with wr_singlescale and wr_vecnames set, by
"wrdata FILE vb1 vb2 vbf": time (s) and one column a node (V). The edges
split the record into segments, each from an edge to just before the next
edge, or to the end of the record. Within a segment, every node is judged against its own
value at the segment's last sample, and the settling time is the last time
after the edge at which any node lies outside the band.

  settle_us     the longest settling time of all edges
  excursion_mv  the largest distance of any node from its segment's final
                value after an edge

The script exits non-zero and prints no figure when the file is missing,
empty or garbled, when an edge lies outside the record, or when a segment is
shorter than --hold.}

# A segment ends just before the next edge, or with the record's last sample.
proc segment_settle {times values nodes edge end closed tolerance} {
    set latest $edge
    set excursion 0.0
    foreach node $nodes {
        set voltages [dict get $values $node]
        set final ""
        foreach time $times voltage $voltages {
            if {$time < $end || ($closed && $time == $end)} {
                set final $voltage
            }
        }
        foreach time $times voltage $voltages {
            if {$time < $edge || $time > $end || (!$closed && $time == $end)} {
                continue
            }
            set distance [expr {abs($voltage - $final)}]
            set excursion [expr {max($excursion, $distance)}]
            if {$distance > $tolerance && $time > $latest} {
                set latest $time
            }
        }
    }
    return [list [expr {$latest - $edge}] $excursion]
}

cli::main mode_settle {
    set options [cli::parse $argv {
        --edges {} --data settle.dat --nodes {vb1 vb2 vbf} --tolerance 10e-3 --hold 1.5e-6 --bias {} --dir {}
    } {--edges} $usage]
    set edges [lsort -real [cli::numbers --edges [dict get $options --edges]]]
    set tolerance [cli::number --tolerance [dict get $options --tolerance]]
    set hold [cli::number --hold [dict get $options --hold]]
    set nodes [dict get $options --nodes]
    if {[catch {llength $nodes}] || [llength $nodes] == 0} {
        error "option --nodes needs a list of column names"
    }
    set folder [cli::folder $options]
    if {[dict get $options --bias] ne ""} {
        bias::check [wrdata::resolve [dict get $options --bias] $folder]
    }

    set path [wrdata::resolve [dict get $options --data] $folder]
    set label [file tail $path]
    set values [wrdata::read $path [list time {*}$nodes]]
    set times [dict get $values time]
    set first [lindex $times 0]
    set last [lindex $times end]

    set longest 0.0
    set largest 0.0
    set index 0
    foreach edge $edges {
        incr index
        set end [expr {$index < [llength $edges] ? [lindex $edges $index] : $last}]
        if {$edge <= $first || $edge >= $last} {
            error [format "%s: edge at %.4g s lies outside the record (%.4g to %.4g s)" $label $edge $first $last]
        }
        if {$end - $edge < $hold} {
            error [format "%s: the segment after the edge at %.4g s runs %.4g s, under %.4g s" \
                $label $edge [expr {$end - $edge}] $hold]
        }
        set closed [expr {$index == [llength $edges]}]
        lassign [segment_settle $times $values $nodes $edge $end $closed $tolerance] settle excursion
        set longest [expr {max($longest, $settle)}]
        set largest [expr {max($largest, $excursion)}]
    }
    cli::figure settle_us [expr {1e6 * $longest}]
    cli::figure excursion_mv [expr {1e3 * $largest}]
}
