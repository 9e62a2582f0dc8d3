set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools twotone.tcl]

namespace eval modelfit {
    variable ac_names {gain_re gain_im zin_re zin_im zload_re zload_im zout_re zout_im}
    variable cycle_tolerance 1e-3
    variable least_change 1e-6
}

# "name = number" lines, every name once
proc modelfit::figures {path} {
    return [cli::figures_file $path]
}

# complex amplitude at one frequency
# Trapezoidal sum over the whole record, which must hold a whole number of
# cycles, so a tone gives its peak amplitude and phase exactly.
proc modelfit::phasor {data column frequency} {
    variable cycle_tolerance
    set label [dict get $data label]
    set cycles [expr {$frequency * [dict get $data span]}]
    if {abs($cycles - round($cycles)) > $cycle_tolerance} {
        error [format "%s: %.6g Hz makes %.6f cycles in the %.6g s record, not a whole number" \
            $label $frequency $cycles [dict get $data span]]
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency * [dict get $data step]}]
    set last [expr {[dict get $data count] - 1}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach sample [dict get $data values $column] {
        set weighted [expr {($index == 0 || $index == $last) ? 0.5 * $sample : double($sample)}]
        set real [expr {$real + $weighted * cos($omega * $index)}]
        set imaginary [expr {$imaginary - $weighted * sin($omega * $index)}]
        incr index
    }
    return [list [expr {2.0 * $real / $last}] [expr {2.0 * $imaginary / $last}]]
}

# one level of the one-tone run: tone phasors at the source, the pins and the outputs
proc modelfit::level {path frequency} {
    set data [twotone::load $path {vsrc vpin vout}]
    set level [dict create label [dict get $data label]]
    foreach column {vsrc vpin vout} {
        dict set level $column [phasor $data $column $frequency]
    }
    return $level
}

proc modelfit::Ratio {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set size [expr {$c ** 2 + $d ** 2}]
    return [list [expr {($a * $c + $b * $d) / $size}] [expr {($b * $c - $a * $d) / $size}]]
}

# gain against level, referred to the generator
# The pair's input impedance is itself nonlinear, while the model's input is
# linear, so each level's pin voltage is taken as the source voltage times
# the pins' small-signal transfer, fitted through the levels as the gain
# is. The cubic term then carries the whole path from the port, as the
# two-tone test sees it.
proc modelfit::referred {levels {degree 1}} {
    set points {}
    foreach level $levels {
        lassign [dict get $level vsrc] re im
        if {$re == 0.0 && $im == 0.0} {
            error "[dict get $level label]: no tone at the source"
        }
        lappend points [list [expr {hypot($re, $im)}] {*}[Ratio [dict get $level vpin] [dict get $level vsrc]]]
    }
    lassign [lindex [Series $points $degree] 0] h_re h_im
    if {$h_re == 0.0 && $h_im == 0.0} {
        error "no tone at the pins"
    }
    return [lmap level $levels {
        lassign [dict get $level vsrc] s_re s_im
        set pin [list [expr {$h_re * $s_re - $h_im * $s_im}] [expr {$h_re * $s_im + $h_im * $s_re}]]
        lassign [Ratio [dict get $level vout] $pin] gain_re gain_im
        dict create amplitude [expr {hypot([lindex $pin 0], [lindex $pin 1])}] \
            gain_re $gain_re gain_im $gain_im
    }]
}

# least squares by the normal equations, rows of {regressors... value}
proc modelfit::Solve {rows} {
    set width [expr {[llength [lindex $rows 0]] - 1}]
    set matrix {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j <= $width} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    for {set i 0} {$i < $width} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < $width} {incr k} {
            if {abs([lindex $matrix $k $i]) > abs([lindex $matrix $pivot $i])} {
                set pivot $k
            }
        }
        set swap [lindex $matrix $i]
        lset matrix $i [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set head [lindex $matrix $i $i]
        if {abs($head) < 1e-12 * max(1.0, abs([lindex $matrix 0 0]))} {
            error "the levels do not determine the fit"
        }
        for {set k [expr {$i + 1}]} {$k < $width} {incr k} {
            set factor [expr {[lindex $matrix $k $i] / $head}]
            for {set j $i} {$j <= $width} {incr j} {
                lset matrix $k $j [expr {[lindex $matrix $k $j] - $factor * [lindex $matrix $i $j]}]
            }
        }
    }
    set result [lrepeat $width 0.0]
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $width]
        for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# complex polynomial in amplitude^2 through {amplitude re im} points
# The points are sorted first, so their order does not move the result.
proc modelfit::Series {points degree} {
    set points [lsort -real -index 0 $points]
    set distinct [lsort -unique -real [lmap point $points {lindex $point 0}]]
    if {[llength $distinct] < $degree + 1} {
        error "[llength $distinct] distinct levels, a fit of degree $degree in x^2 needs [expr {$degree + 1}]"
    }
    set scale [expr {[lindex $distinct end] ** 2}]
    set parts {}
    foreach column {1 2} {
        set rows {}
        foreach point $points {
            set s [expr {[lindex $point 0] ** 2 / $scale}]
            set row {}
            for {set power 0} {$power <= $degree} {incr power} {
                lappend row [expr {$s ** $power}]
            }
            lappend row [lindex $point $column]
            lappend rows $row
        }
        lappend parts [Solve $rows]
    }
    set coefficients {}
    for {set power 0} {$power <= $degree} {incr power} {
        set factor [expr {$scale ** $power}]
        lappend coefficients [list [expr {[lindex $parts 0 $power] / $factor}] [expr {[lindex $parts 1 $power] / $factor}]]
    }
    return $coefficients
}

# cubic term from gain against level
# The gain of a cubic a1 x + a3 x^3 at the fundamental is a1 + 3/4 a3 x^2,
# so a polynomial in x^2 is fitted to the complex gain and the intercept
# amplitude is 1 / sqrt(|3/4 a3 / a1|).
proc modelfit::cubic {levels {degree 1}} {
    variable least_change
    if {$degree < 1} {
        error "degree $degree: the fit needs at least the x^2 term"
    }
    set points [lmap level $levels {
        list [dict get $level amplitude] [dict get $level gain_re] [dict get $level gain_im]
    }]
    set coefficients [Series $points $degree]
    lassign [lindex $coefficients 0] g0_re g0_im
    lassign [lindex $coefficients 1] g2_re g2_im
    set scale [expr {[lindex [lsort -real [lmap point $points {lindex $point 0}]] end] ** 2}]
    set size [expr {$g0_re ** 2 + $g0_im ** 2}]
    if {$size == 0.0} {
        error "the fitted small-signal gain is zero"
    }
    set c_re [expr {($g2_re * $g0_re + $g2_im * $g0_im) / $size}]
    set c_im [expr {($g2_im * $g0_re - $g2_re * $g0_im) / $size}]
    set magnitude [expr {hypot($c_re, $c_im)}]
    if {$magnitude * $scale < $least_change} {
        error [format "the gain changes by %.3g over the levels, too little to fit a cubic term" [expr {$magnitude * $scale}]]
    }
    return [dict create gain [expr {sqrt($size)}] vip3 [expr {1.0 / sqrt($magnitude)}] \
        polarity [expr {$c_re <= 0.0 ? 1 : -1}] phase_deg [expr {atan2(-$c_im, -$c_re) * 180.0 / acos(-1.0)}]]
}

# gain, input admittance and output resistance from the ac run
# The gain at the pins is loaded by the mixer load, so the unloaded gain
# behind rout is |gain| |zload + rout| / |zload|.
proc modelfit::small_signal {figures frequency} {
    variable ac_names
    foreach name $ac_names {
        if {![dict exists $figures $name]} {
            error "ac figures lack $name"
        }
    }
    dict with figures {}
    set loaded [expr {hypot($gain_re, $gain_im)}]
    if {$loaded == 0.0} {
        error "the ac gain is zero"
    }
    set zin [expr {$zin_re ** 2 + $zin_im ** 2}]
    if {$zin == 0.0} {
        error "the input impedance is zero"
    }
    set conductance [expr {$zin_re / $zin}]
    set susceptance [expr {-$zin_im / $zin}]
    if {$conductance <= 0.0} {
        error [format "the input conductance %.4g S is not positive, no input resistance" $conductance]
    }
    if {$zout_re <= 0.0} {
        error [format "the output resistance %.4g ohm is not positive" $zout_re]
    }
    set load [expr {hypot($zload_re, $zload_im)}]
    if {$load == 0.0} {
        error "the load impedance is zero"
    }
    set unloaded [expr {$loaded * hypot($zload_re + $zout_re, $zload_im) / $load}]
    return [dict create gain $unloaded gain_db [expr {20.0 * log10($loaded)}] \
        rin [expr {1.0 / $conductance}] cin [expr {$susceptance / (2.0 * acos(-1.0) * $frequency)}] \
        rout $zout_re]
}

proc modelfit::parameters {ac tones frequency {degree 1}} {
    set small [small_signal [figures $ac] $frequency]
    set cubic [cubic [referred [lmap path $tones {level $path $frequency}] $degree] $degree]
    return [dict merge $small [dict create vip3 [dict get $cubic vip3] \
        polarity [dict get $cubic polarity] phase_deg [dict get $cubic phase_deg] \
        gain_tone [dict get $cubic gain]]]
}

proc modelfit::print {parameters} {
    dict with parameters {}
    cli::figure gain_db $gain_db
    cli::figure gain_unloaded $gain %.6g
    cli::figure rin_ohm $rin
    cli::figure cin_pf [expr {1e12 * $cin}] %.6g
    cli::figure rout_ohm $rout
    cli::figure vip3_v $vip3 %.6g
    cli::figure polarity $polarity %d
    cli::figure cubic_phase_deg $phase_deg %.2f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage {usage: tclsh tools/model_fit.tcl --ac FILE --tones "FILE ..." [--freq HZ] [--degree N] [--dir FOLDER]

Fits the parameters of the Verilog-A model (model/daunt_lna.va) to the
transistors, as the model bench does.

  --ac      figures of bench/model_ac.spice: gain_re, gain_im (outputs over
            pins), zin_re, zin_im (at the pins), zload_re, zload_im and
            zout_re, zout_im (differential), at --freq
  --tones   one-tone records at two or more levels, each a wrdata file with
            columns time, vsrc (source voltage), vpin and vout over a
            whole number of cycles
  --freq    tone and ac frequency (default 1e9)
  --degree  terms in x^2 fitted to the gain after the constant (default 1)
  --dir     folder for relative file names (default $SIGNOFF_DIR)

The script exits non-zero and prints nothing when a file is missing or
garbled, when the levels cannot determine the fit, or when the input
conductance or output resistance is not positive.}
    cli::main model_fit {
        set options [cli::parse $argv {--ac {} --tones {} --freq 1e9 --degree 1 --dir {}} {--ac --tones} $usage]
        set folder [cli::folder $options]
        set frequency [cli::number --freq [dict get $options --freq]]
        set degree [dict get $options --degree]
        if {![string is integer -strict $degree]} {
            error "option --degree value '$degree' is not a whole number"
        }
        set tones [lmap path [dict get $options --tones] {wrdata::resolve $path $folder}]
        modelfit::print [modelfit::parameters [wrdata::resolve [dict get $options --ac] $folder] $tones $frequency $degree]
    }
}
