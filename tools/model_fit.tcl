set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools twotone.tcl]

namespace eval modelfit {
    variable ac_names {gain_re gain_im zin_re zin_im zload_re zload_im zout_re zout_im}
    variable cycle_tolerance 1e-3
    variable least_product 1e-7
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

# cubic term from a two-tone record
# The model's core vin - 4/3 vin^3 / vip3^2 gives IM3 / tone = (A / vip3)^2
# at the output for tones of A at the pins, so vip3 = A sqrt(tone / IM3),
# taken on the worse side as the iip3 bench takes IIP3. A compressing cubic
# puts the product 180 degrees from 2 theta1 - theta2 of the tones at the
# output, and the nearer of 0 and 180 degrees sets the polarity.
proc modelfit::intercept {path first second span} {
    variable least_product
    set data [twotone::head [twotone::load $path {vpin vout}] $span]
    set label [dict get $data label]
    set sides {}
    foreach side {low high} near [list $first $second] far [list $second $first] {
        set product [expr {2.0 * $near - $far}]
        lassign [phasor $data vpin $near] pin_re pin_im
        lassign [phasor $data vout $near] near_re near_im
        lassign [phasor $data vout $far] far_re far_im
        lassign [phasor $data vout $product] product_re product_im
        set pin [expr {hypot($pin_re, $pin_im)}]
        set tone [expr {hypot($near_re, $near_im)}]
        set size [expr {hypot($product_re, $product_im)}]
        if {$pin == 0.0 || $tone == 0.0} {
            error "$label: no tone at $near Hz"
        }
        if {$size < $least_product * $tone} {
            error [format "%s: the product at %.6g Hz lies %.0f dB under the tone, too little for a cubic term" \
                $label $product [expr {20.0 * log10(max($size, 1e-300) / $tone)}]]
        }
        set delta [expr {atan2($product_im, $product_re) - 2.0 * atan2($near_im, $near_re) + atan2($far_im, $far_re)}]
        dict set sides $side [list [expr {$pin * sqrt($tone / $size)}] [expr {atan2(sin($delta), cos($delta))}]]
    }
    lassign [dict get $sides low] vip3 delta
    lassign [dict get $sides high] other other_delta
    if {$other < $vip3} {
        set vip3 $other
        set delta $other_delta
    }
    set half [expr {acos(-1.0)}]
    return [dict create vip3 $vip3 polarity [expr {cos($delta) <= 0.0 ? 1 : -1}] \
        phase_deg [expr {atan2(-sin($delta), -cos($delta)) * 180.0 / $half}]]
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

proc modelfit::parameters {ac twotone first second span} {
    set small [small_signal [figures $ac] $first]
    return [dict merge $small [intercept $twotone $first $second $span]]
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
    set usage {usage: tclsh tools/model_fit.tcl --ac FILE --twotone FILE [--freq HZ] [--second HZ] [--span S] [--dir FOLDER]

Fits the parameters of the Verilog-A model (model/daunt_lna.va) to the
transistors, as the model bench does.

  --ac       figures of bench/model_ac.spice: gain_re, gain_im (outputs over
             pins), zin_re, zin_im (at the pins), zload_re, zload_im and
             zout_re, zout_im (differential), at --freq
  --twotone  two-tone record, a wrdata file with columns time, vpin and
             vout, whose first --span holds a whole number of cycles of
             both tones and both products
  --freq     first tone and ac frequency (default 1e9)
  --second   second tone (default 1.02e9)
  --span     length of the record used (default 50e-9)
  --dir      folder for relative file names (default $SIGNOFF_DIR)

The script exits non-zero and prints nothing when a file is missing or
garbled, when a tone or product is missing, or when the input conductance
or output resistance is not positive.}
    cli::main model_fit {
        set options [cli::parse $argv {--ac {} --twotone {} --freq 1e9 --second 1.02e9 --span 50e-9 --dir {}} {--ac --twotone} $usage]
        set folder [cli::folder $options]
        set first [cli::number --freq [dict get $options --freq]]
        set second [cli::number --second [dict get $options --second]]
        set span [cli::number --span [dict get $options --span]]
        modelfit::print [modelfit::parameters [wrdata::resolve [dict get $options --ac] $folder] \
            [wrdata::resolve [dict get $options --twotone] $folder] $first $second $span]
    }
}
