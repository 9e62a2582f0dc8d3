source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $common::tools bias.tcl]

set folder [common::scratch powerdown]
set env(SIGNOFF_PROCESS) tt
set env(SIGNOFF_RES) typ
set env(SIGNOFF_TEMP) 27
set env(SIGNOFF_VDD) 1.2
set reference [bias::design tt typ 27 1.2]

# en low to 0.5 us, high to 1.3 us, low to 1.8 us, high to 2.6 us, with 1 ns edges
# The time step alternates between 23 ps and 27 ps while en is high and is
# 1 ns while it is low, as the simulator's own steps would. The on periods
# are shorter than the bench's, so every run passes a shorter hold.
proc record {name args} {
    set settings [dict merge {
        -off {3e-6 3e-6} -tau {50e-9 50e-9} -tone 0.05 -on 5e-3 -iref {} -rises {0.5e-6 1.8e-6}
        -falls {1.3e-6} -end 2.6e-6 -start_high 0 -sign 1.0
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
    set pi [expr {acos(-1.0)}]
    set lines [list " time  isup  enable  vout  iref"]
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
                set since [expr {$time - $at - 0.5e-9}]
                if {$rising} {
                    set period $count
                    incr count
                }
            } elseif {$time > $at} {
                set fraction [expr {($time - $at) / 1e-9}]
                set level [expr {$rising ? $fraction : 1.0 - $fraction}]
            }
        }
        if {$level >= 1.0} {
            set tau [lindex ${-tau} $period]
            set amplitude [expr {${-tone} * (1.0 - exp(-$since / $tau))}]
            set current [expr {${-sign} * ${-on}}]
            set iref ${-iref}
            set next [expr {$time + (($step % 2) ? 27e-12 : 23e-12)}]
        } else {
            set amplitude 0.0
            set current [expr {${-sign} * [lindex ${-off} [expr {min($count, [llength ${-off}] - 1)}]]}]
            set iref 0.0
            set next [expr {$time + 1e-9}]
            foreach edge $edges {
                set at [lindex $edge 0]
                if {$time < $at && $next > $at} {
                    set next $at
                }
            }
            if {$next == $time} {
                set next [expr {$time + 0.1e-9}]
            }
        }
        set vout [expr {$amplitude * cos(2.0 * $pi * 1e9 * $time + 0.4)}]
        lappend lines [format " %.15e  %.15e  %.15e  %.15e  %.15e" $time $current [expr {1.2 * $level}] $vout $iref]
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

# settling to 0.5 dB of the final amplitude takes ln(1 / (1 - 10^(-0.5/20))) = 2.8835 time constants
set settle [expr {log(1.0 / (1.0 - 10.0 ** (-0.5 / 20.0)))}]

test powerdown-known {time constants of 50 ns and 100 ns give 144 ns and 288 ns to within one 5 ns window} -body {
    record known.dat -tau {50e-9 100e-9} -off {2e-6 7e-6}
    lassign [run known.dat] status output
    list $status \
        [common::close_to [expr {1e6 * $settle * 50e-9}] [common::figure $output wake1_us] 0.006] \
        [common::close_to [expr {1e6 * $settle * 100e-9}] [common::figure $output wake2_us] 0.006] \
        [common::close_to 2.0 [common::figure $output off1_ua] 1e-6] \
        [common::close_to 7.0 [common::figure $output off2_ua] 1e-6] \
        [common::close_to 50.0 [common::figure $output tone1_mv] 0.25] \
        [common::close_to 5.0 [common::figure $output idd_on_ma] 1e-6]
} -result {0 1 1 1 1 1 1}

test powerdown-worst-second {the larger wake-up time and off current are reported when the second is larger} -body {
    record second.dat -tau {50e-9 100e-9} -off {2e-6 7e-6}
    lassign [run second.dat] status output
    list $status [common::close_to [expr {1e6 * $settle * 100e-9}] [common::figure $output wake_us] 0.006] \
        [common::close_to 7.0 [common::figure $output off_current_ua] 1e-6]
} -result {0 1 1}

test powerdown-worst-first {the larger wake-up time and off current are reported when the first is larger} -body {
    record first.dat -tau {100e-9 50e-9} -off {7e-6 2e-6}
    lassign [run first.dat] status output
    list $status [common::close_to [expr {1e6 * $settle * 100e-9}] [common::figure $output wake_us] 0.006] \
        [common::close_to 7.0 [common::figure $output off_current_ua] 1e-6]
} -result {0 1 1}

test powerdown-band {a 1 dB band gives a shorter wake-up than the default 0.5 dB} -body {
    record band.dat
    lassign [run band.dat --band 1] status output
    set expected [expr {1e6 * 50e-9 * log(1.0 / (1.0 - 10.0 ** (-1.0 / 20.0)))}]
    list $status [common::close_to $expected [common::figure $output wake_us] 0.006]
} -result {0 1}

test powerdown-overshoot {an amplitude that overshoots the band counts until it returns} -body {
    set path [record overshoot.dat -tau {1e-9 1e-9}]
    set lines [common::lines $path]
    set changed [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lassign $line time current enable vout iref
        if {$time > 0.5e-6 && $time < 0.8e-6} {
            set vout [expr {1.5 * $vout}]
        }
        lappend changed [format " %.15e  %.15e  %.15e  %.15e  %.15e" $time $current $enable $vout $iref]
    }
    common::write $path $changed
    lassign [run overshoot.dat] status output
    list $status [common::close_to 0.3 [common::figure $output wake1_us] 0.006]
} -result {0 1}

test powerdown-missing {a missing file prints no figure} -body {
    refused [run absent.dat]
} -result 1

test powerdown-garbled {a garbled line prints no figure} -body {
    set path [record garbled.dat]
    common::replace_line $path [file join $::folder garbled_copy.dat] 2000 " 1.0e-6 oops 1.2 0.0 0.0"
    refused [run garbled_copy.dat]
} -result 1

test powerdown-column {a missing column prints no figure} -body {
    common::drop_column [record column.dat] [file join $::folder column_copy.dat] 3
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

test powerdown-stuck {a reference outside its window at the end of an on period prints no figure} -body {
    record stuck.dat -iref 1e-9
    refused [run stuck.dat]
} -result 1

test powerdown-sign {a supply current of the wrong sign prints no figure} -body {
    record sign.dat -sign -1.0
    refused [run sign.dat]
} -result 1

common::finish
