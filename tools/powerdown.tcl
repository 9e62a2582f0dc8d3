set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools bias.tcl]

set usage {usage: tclsh tools/powerdown.tcl [--data FILE] [--freq HZ] [--wakes N] [--window S]
                                 [--cycles N] [--skip N] [--spacing S] [--final S] [--hold S]
                                 [--band DB] [--dir FOLDER]

Supply current with en low, and the time the output tone takes to return
after en rises, as the post script of the powerdown bench.

  --data     waveforms (default powerdown.dat)
  --freq     tone frequency in Hz (default 1e9)
  --wakes    number of rising edges of en that the record must hold (default 2)
  --window   length of the off-current window that ends at each rising edge,
             in s (default 200e-9)
  --cycles   tone cycles in the amplitude window at the end of each burst
             (default 4)
  --skip     tone cycles that each burst must run before its window (default 2)
  --spacing  longest time from a rising edge to its first burst, and between
             the starts of two bursts, in s (default 100e-9)
  --final    the bursts whose windows end in this last part of an on period
             give its final amplitude, in s (default 200e-9)
  --hold     time each on period must run after its rising edge, in s
             (default 2.1e-6)
  --band     band around the final amplitude, in dB (default 0.5)
  --dir      folder for a relative file name (default $SIGNOFF_DIR)

The file comes from ngspice with wr_singlescale and wr_vecnames set, by
"wrdata FILE isup enable vout gate iref" on the simulator's own time points:
time (s), isup (supply current into the IP, A), enable (voltage at en),
vout (differential output), gate (1 while a tone burst is sent, else 0) and
iref (reference current, A). en must start low. Its edges are where it
crosses half of its highest value, and an on period runs from a rising edge
to the next falling edge or to the end. A burst runs while gate lies above
0.5, and only bursts that lie wholly inside an on period count.

The output amplitude at the tone frequency is taken over the last whole
cycles of each burst, integrating the piecewise linear waveform exactly.
The wake-up time of an on period runs from its rising edge to the end of the
first window after which no window lies outside the band around that
period's final amplitude, so it is resolved to the burst spacing and never
reads early. The reference current at the end of every on period must lie in
its start-up window, so a bias that never starts prints no figure.

  off_current_ua   mean supply current over the off windows, the larger
  wake_us          wake-up time, the larger over the on periods
  offN_ua          mean supply current before rising edge N
  wakeN_us         wake-up time after rising edge N
  toneN_mv         final output amplitude after rising edge N
  idd_on_ma        mean supply current over the final part of the last on period}

namespace eval powerdown {}

# crossings of a level by linear interpolation, each {time rising}
proc powerdown::edges {times values level} {
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set below [expr {$previous < $level}]
        if {$below != ($value < $level)} {
            set crossing [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            lappend edges [list $crossing $below]
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

# value at a time between samples
proc powerdown::at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# first sample index at or after a time
proc powerdown::index {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {[lindex $times $high] < $time} {
        return [llength $times]
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# the samples of one interval, with interpolated ends
proc powerdown::slice {times values start stop} {
    set first [index $times $start]
    set last [expr {[index $times $stop] - 1}]
    set slice_times [list $start]
    set slice_values [list [at $times $values $start]]
    for {set i $first} {$i <= $last} {incr i} {
        set time [lindex $times $i]
        if {$time > $start && $time < $stop} {
            lappend slice_times $time
            lappend slice_values [lindex $values $i]
        }
    }
    lappend slice_times $stop
    lappend slice_values [at $times $values $stop]
    return [list $slice_times $slice_values]
}

proc powerdown::mean {times values start stop} {
    lassign [slice $times $values $start $stop] slice_times slice_values
    set sum 0.0
    foreach t0 [lrange $slice_times 0 end-1] t1 [lrange $slice_times 1 end] \
            v0 [lrange $slice_values 0 end-1] v1 [lrange $slice_values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$sum / ($stop - $start)}]
}

# peak amplitude at one frequency over a whole number of cycles
# Each segment is linear, v = v0 + s (t - t0), and its integral against
# exp(-jwt) is exp(-jwt) (j v / w + s / w^2) taken between its ends.
proc powerdown::amplitude {times values start stop frequency} {
    lassign [slice $times $values $start $stop] slice_times slice_values
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set real 0.0
    set imaginary 0.0
    foreach t0 [lrange $slice_times 0 end-1] t1 [lrange $slice_times 1 end] \
            v0 [lrange $slice_values 0 end-1] v1 [lrange $slice_values 1 end] {
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        foreach time [list $t1 $t0] value [list $v1 $v0] sign {1.0 -1.0} {
            set c [expr {cos($omega * $time)}]
            set s [expr {-sin($omega * $time)}]
            set a [expr {$slope / $omega ** 2}]
            set b [expr {$value / $omega}]
            set real [expr {$real + $sign * ($c * $a - $s * $b)}]
            set imaginary [expr {$imaginary + $sign * ($c * $b + $s * $a)}]
        }
    }
    return [expr {2.0 * hypot($real, $imaginary) / ($stop - $start)}]
}

cli::main powerdown {
    set options [cli::parse $argv {
        --data powerdown.dat --freq 1e9 --wakes 2 --window 200e-9 --cycles 4 --skip 2
        --spacing 100e-9 --final 200e-9 --hold 2.1e-6 --band 0.5 --dir {}
    } {} $usage]
    foreach name {--freq --window --cycles --spacing --final --hold --band} {
        set value [cli::number $name [dict get $options $name]]
        if {$value <= 0.0} {
            error "option $name value $value is not positive"
        }
        set [string range $name 2 end] $value
    }
    set skip [cli::number --skip [dict get $options --skip]]
    if {$skip < 0.0} {
        error "option --skip value $skip is negative"
    }
    set wakes [dict get $options --wakes]
    if {![string is integer -strict $wakes] || $wakes < 1} {
        error "option --wakes value '$wakes' is not a positive whole number"
    }
    if {$cycles != round($cycles)} {
        error "option --cycles value $cycles is not a whole number"
    }
    set path [wrdata::resolve [dict get $options --data] [cli::folder $options]]
    set label [file tail $path]
    set data [wrdata::read $path {time isup enable vout gate iref}]
    foreach name {time isup enable vout gate iref} {
        set $name [dict get $data $name]
    }
    set previous -Inf
    foreach value $time {
        if {$value <= $previous} {
            error "$label: time does not increase at $value s"
        }
        set previous $value
    }
    set start [lindex $time 0]
    set end [lindex $time end]

    # en edges
    set high [tcl::mathfunc::max {*}$enable]
    if {$high <= 0.0} {
        error "$label: en never rises above 0 V"
    }
    if {[lindex $enable 0] >= 0.5 * $high} {
        error "$label: en is high at the start of the record"
    }
    set rises {}
    set falls {}
    foreach edge [powerdown::edges $time $enable [expr {0.5 * $high}]] {
        lassign $edge crossing rising
        if {$rising} {
            lappend rises $crossing
        } else {
            lappend falls $crossing
        }
    }
    if {[llength $rises] != $wakes} {
        error "$label: en rises [llength $rises] times, not $wakes"
    }

    # bursts, each {start stop}
    set bursts {}
    set opened ""
    if {[lindex $gate 0] >= 0.5} {
        error "$label: a burst is under way at the start of the record"
    }
    foreach edge [powerdown::edges $time $gate 0.5] {
        lassign $edge crossing rising
        if {$rising} {
            set opened $crossing
        } elseif {$opened ne ""} {
            lappend bursts [list $opened $crossing]
            set opened ""
        }
    }

    set period [expr {1.0 / $freq}]
    set off_worst -Inf
    set wake_worst -Inf
    set number 0
    foreach rise $rises {
        incr number
        set fall $end
        set before $start
        foreach edge $falls {
            if {$edge > $rise} {
                set fall [expr {min($fall, $edge)}]
            } else {
                set before [expr {max($before, $edge)}]
            }
        }

        # off current
        if {$rise - $window < $before} {
            error [format "%s: en is low for %.4g s before rising edge %d, under the %.4g s window" \
                $label [expr {$rise - $before}] $number $window]
        }
        set off [powerdown::mean $time $isup [expr {$rise - $window}] $rise]
        if {$off <= 0.0} {
            error [format "%s: supply current %.4g A before rising edge %d is not positive" $label $off $number]
        }
        if {$fall - $rise < $hold} {
            error [format "%s: on period %d lasts %.4g s, under %.4g s" $label $number [expr {$fall - $rise}] $hold]
        }

        # tone amplitude at the end of each burst
        set ends {}
        set amplitudes {}
        set last $rise
        foreach burst $bursts {
            lassign $burst opening closing
            if {$opening < $rise || $closing > $fall} {
                continue
            }
            if {$opening - $last > $spacing + 0.5 * $period} {
                error [format "%s: no burst for %.4g s from %.4g s in on period %d, over the %.4g s spacing" \
                    $label [expr {$opening - $last}] $last $number $spacing]
            }
            if {$closing - $opening < ($skip + $cycles - 0.01) * $period} {
                error [format "%s: the burst at %.4g s lasts %.4g s, under %g cycles" \
                    $label $opening [expr {$closing - $opening}] [expr {$skip + $cycles}]]
            }
            lappend ends $closing
            lappend amplitudes [powerdown::amplitude $time $vout [expr {$closing - $cycles * $period}] $closing $freq]
            set last $opening
        }
        if {$fall - $last > $spacing + ($skip + $cycles) * $period} {
            error [format "%s: no burst in the last %.4g s of on period %d" $label [expr {$fall - $last}] $number]
        }
        set finals [lmap value $amplitudes closing $ends {
            expr {$closing >= $fall - $final ? $value : [continue]}
        }]
        if {[llength $finals] == 0} {
            error "$label: no burst ends in the final [format %.4g $final] s of on period $number"
        }
        set final_amplitude [expr {[tcl::mathop::+ {*}$finals] / [llength $finals]}]
        if {$final_amplitude <= 0.0} {
            error "$label: no tone at the end of on period $number"
        }
        set low [expr {$final_amplitude * 10.0 ** (-$band / 20.0)}]
        set high_band [expr {$final_amplitude * 10.0 ** ($band / 20.0)}]
        set settled 0
        set i 0
        foreach value $amplitudes {
            incr i
            if {$value < $low || $value > $high_band} {
                set settled $i
            }
        }
        if {$settled == [llength $amplitudes]} {
            error "$label: the tone is outside its band at the last burst of on period $number"
        }
        set wake [expr {[lindex $ends $settled] - $rise}]

        # bias at the end of the on period
        set reference [powerdown::at $time $iref [expr {$fall - 0.5 * $period}]]
        bias::verify $reference "$label, on period $number"
        set on_current [powerdown::mean $time $isup [expr {$fall - $final}] $fall]
        if {$on_current <= 0.0} {
            error [format "%s: supply current %.4g A at the end of on period %d is not positive" $label $on_current $number]
        }

        set off_worst [expr {max($off_worst, $off)}]
        set wake_worst [expr {max($wake_worst, $wake)}]
        lappend figures [list off${number}_ua [expr {1e6 * $off}]] [list wake${number}_us [expr {1e6 * $wake}]] \
            [list tone${number}_mv [expr {1e3 * $final_amplitude}]]
    }
    cli::figure off_current_ua [expr {1e6 * $off_worst}]
    cli::figure wake_us [expr {1e6 * $wake_worst}]
    foreach figure $figures {
        cli::figure {*}$figure
    }
    cli::figure idd_on_ma [expr {1e3 * $on_current}]
}
