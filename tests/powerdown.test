source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $common::tools bias.tcl]

set folder [common::scratch powerdown]
set env(SIGNOFF_PROCESS) tt
set env(SIGNOFF_RES) typ
set env(SIGNOFF_TEMP) 27
set env(SIGNOFF_VDD) 1.2
set reference [bias::design tt typ 27 1.2]

# records in the bench's form
# en low to 0.5 us, high to 1.3 us, low to 1.8 us and high to 2.6 us, with
# 1 ns edges. Six-cycle bursts with 10 ps edges start 1 ns after each rise
# and every 100 ns after that. The time step alternates between 23 ps and
# 27 ps inside a burst and is 1 ns outside, landing on every edge and on the
# middle of each edge of en, as the simulator's own steps would. Linear
# interpolation over such steps reads a tone about 0.2 % low. The on periods are shorter than the bench's,
# so every run passes a shorter hold.
proc record {name args} {
    set settings [dict merge {
        -off {3e-6 3e-6} -tau {50e-9 50e-9} -tone 0.05 -on 5e-3 -iref {} -rises {0.5e-6 1.8e-6}
        -falls {1.3e-6} -end 2.6e-6 -start_high 0 -sign 1.0 -drop {} -scale {}
    } $args]
    dict with settings {}
    if {${-iref} eq ""} {
        set -iref $::reference
    }
    set edges {}
    foreach time ${-rises} {
        lappend edges [list $time 1]
    }
    foreach time ${-falls} {
        lappend edges [list $time 0]
    }
    set edges [lsort -real -index 0 $edges]

    # bursts inside each on period, less any dropped one
    set bursts {}
    foreach rise ${-rises} {
        set fall ${-end}
        foreach time ${-falls} {
            if {$time > $rise} {
                set fall [expr {min($fall, $time)}]
            }
        }
        for {set k 0} {$rise + 1e-9 + $k * 100e-9 + 6.01e-9 < $fall} {incr k} {
            set opening [expr {$rise + 1e-9 + $k * 100e-9}]
            if {[lsearch -exact ${-drop} [list $rise $k]] < 0} {
                lappend bursts $opening
            }
        }
    }
    set breaks {}
    foreach edge $edges {
        lappend breaks [lindex $edge 0] [expr {[lindex $edge 0] + 0.5e-9}] [expr {[lindex $edge 0] + 1e-9}]
    }
    foreach opening $bursts {
        lappend breaks $opening [expr {$opening + 10e-12}] [expr {$opening + 6e-9}] [expr {$opening + 6.01e-9}]
    }
    set breaks [lsort -real -unique $breaks]

    set pi [expr {acos(-1.0)}]
    set lines [list " time  isup  enable  vout  gate  iref"]
    set time 0.0
    set step 0
    while {$time <= ${-end}} {
        set level ${-start_high}
        set since 0.0
        set period 0
        set count 0
        foreach edge $edges {
            lassign $edge at rising
            if {$time >= $at + 1e-9} {
                set level $rising
                set since [expr {$time - $at}]
                if {$rising} {
                    set period $count
                    incr count
                }
            } elseif {$time > $at} {
                set fraction [expr {($time - $at) / 1e-9}]
                set level [expr {$rising ? $fraction : 1.0 - $fraction}]
            }
        }
        set gate 0.0
        set inside 0
        foreach opening $bursts {
            set offset [expr {$time - $opening}]
            if {$offset >= 0.0 && $offset < 6.01e-9} {
                set inside 1
                if {$offset < 10e-12} {
                    set gate [expr {$offset / 10e-12}]
                } elseif {$offset <= 6e-9} {
                    set gate 1.0
                } else {
                    set gate [expr {(6.01e-9 - $offset) / 10e-12}]
                }
            }
        }
        if {$level >= 1.0} {
            set tau [lindex ${-tau} $period]
            set amplitude [expr {${-tone} * (1.0 - exp(-$since / $tau))}]
            foreach change ${-scale} {
                lassign $change from to factor
                if {$time >= $from && $time < $to} {
                    set amplitude [expr {$factor * $amplitude}]
                }
            }
            set current [expr {${-sign} * ${-on}}]
            set iref ${-iref}
        } else {
            set amplitude 0.0
            set current [expr {${-sign} * [lindex ${-off} [expr {min($count, [llength ${-off}] - 1)}]]}]
            set iref 0.0
        }
        set vout [expr {$gate * $amplitude * cos(2.0 * $pi * 1e9 * $time + 0.4)}]
        lappend lines [format " %.15e  %.15e  %.15e  %.15e  %.15e  %.15e" \
            $time $current [expr {1.2 * $level}] $vout $gate $iref]
        set next [expr {$time + ($inside ? (($step % 2) ? 27e-12 : 23e-12) : 1e-9)}]
        foreach point $breaks {
            if {$point > $time + 1e-15 && $point < $next} {
                set next $point
                break
            }
        }
        set time $next
        incr step
    }
    return [common::write [file join $::folder $name] $lines]
}

proc run {name args} {
    return [common::tool powerdown.tcl --dir $::folder --data $name --hold 0.7e-6 {*}$args]
}

proc refused {result} {
    lassign $result status output messages
    return [expr {$status != 0 && ![string match *wake_us* $output] && $messages ne ""}]
}

# A burst's window covers its last four cycles, and the wake-up time runs from
# the crossing of en, 0.5 ns into its edge, to the window's end, so burst k
# after a rise gives k x 100 ns + 6.505 ns. A time constant of 50 ns reaches
# the 0.5 dB band after 2.88 of them, 144 ns, within burst 2, and one of
# 100 ns after 288 ns, within burst 3.
proc wake {k} {
    return [expr {1e6 * ($k * 100e-9 + 6.505e-9)}]
}

test powerdown-known {time constants of 50 ns and 100 ns give the windows of bursts 2 and 3} -body {
    record known.dat -tau {50e-9 100e-9} -off {2e-6 7e-6}
    lassign [run known.dat] status output
    list $status \
        [common::close_to [wake 2] [common::figure $output wake1_us] 1e-4] \
        [common::close_to [wake 3] [common::figure $output wake2_us] 1e-4] \
        [common::close_to 2.0 [common::figure $output off1_ua] 1e-4] \
        [common::close_to 7.0 [common::figure $output off2_ua] 1e-4] \
        [common::close_to 50.0 [common::figure $output tone1_mv] 0.25] \
        [common::close_to 5.0 [common::figure $output idd_on_ma] 1e-4]
} -result {0 1 1 1 1 1 1}

test powerdown-worst-second {the larger wake-up time and off current are reported when the second is larger} -body {
    record second.dat -tau {50e-9 100e-9} -off {2e-6 7e-6}
    lassign [run second.dat] status output
    list $status [common::close_to [wake 3] [common::figure $output wake_us] 1e-4] \
        [common::close_to 7.0 [common::figure $output off_current_ua] 1e-4]
} -result {0 1 1}

test powerdown-worst-first {the larger wake-up time and off current are reported when the first is larger} -body {
    record first.dat -tau {100e-9 50e-9} -off {7e-6 2e-6}
    lassign [run first.dat] status output
    list $status [common::close_to [wake 3] [common::figure $output wake_us] 1e-4] \
        [common::close_to 7.0 [common::figure $output off_current_ua] 1e-4]
} -result {0 1 1}

test powerdown-band {a 1 dB band takes a 40 ns time constant one burst earlier than the default 0.5 dB} -body {
    record band.dat -tau {40e-9 40e-9}
    lassign [run band.dat] status output
    lassign [run band.dat --band 1] wide_status wide_output
    list $status $wide_status [common::close_to [wake 2] [common::figure $output wake_us] 1e-4] \
        [common::close_to [wake 1] [common::figure $wide_output wake_us] 1e-4]
} -result {0 0 1 1}

test powerdown-overshoot {an amplitude that overshoots the band counts until it returns} -body {
    record overshoot.dat -tau {1e-9 1e-9} -scale {{0.5e-6 0.75e-6 1.5}}
    lassign [run overshoot.dat] status output
    list $status [common::close_to [wake 3] [common::figure $output wake1_us] 1e-4] \
        [common::close_to [wake 0] [common::figure $output wake2_us] 1e-4]
} -result {0 1 1}

test powerdown-missing {a missing file prints no figure} -body {
    refused [run absent.dat]
} -result 1

test powerdown-garbled {a garbled line prints no figure} -body {
    set path [record garbled.dat]
    common::replace_line $path [file join $::folder garbled_copy.dat] 2000 " 1.0e-6 oops 1.2 0.0 0.0 0.0"
    refused [run garbled_copy.dat]
} -result 1

test powerdown-column {a missing column prints no figure} -body {
    common::drop_column [record column.dat] [file join $::folder column_copy.dat] 4
    refused [run column_copy.dat]
} -result 1

test powerdown-one-rise {a record with one rising edge where two are asked for prints no figure} -body {
    record one.dat -falls {} -rises {0.5e-6} -end 1.3e-6
    refused [run one.dat]
} -result 1

test powerdown-start-high {en high at the start prints no figure} -body {
    record high.dat -start_high 1
    refused [run high.dat]
} -result 1

test powerdown-short {an on period under the hold time prints no figure} -body {
    record short.dat -falls {1.1e-6} -rises {0.5e-6 1.6e-6} -end 2.4e-6
    refused [run short.dat]
} -result 1

test powerdown-window {an off window longer than the time en is low prints no figure} -body {
    record window.dat
    refused [run window.dat --window 600e-9]
} -result 1

test powerdown-gap {a burst missing from an on period prints no figure} -body {
    record gap.dat -drop {{1.8e-6 3}}
    refused [run gap.dat]
} -result 1

test powerdown-burst-length {bursts shorter than the skipped and measured cycles print no figure} -body {
    record length.dat
    refused [run length.dat --skip 3]
} -result 1

test powerdown-unsettled {a tone outside its band at the last burst prints no figure} -body {
    record unsettled.dat -scale {{2.5e-6 2.6e-6 0.5}}
    refused [run unsettled.dat]
} -result 1

test powerdown-stuck {a reference outside its window at the end of an on period prints no figure} -body {
    record stuck.dat -iref 1e-9
    refused [run stuck.dat]
} -result 1

test powerdown-sign {a supply current of the wrong sign prints no figure} -body {
    record sign.dat -sign -1.0
    refused [run sign.dat]
} -result 1

common::finish
