set tools [file dirname [file normalize [info script]]]
source [file join $tools model_fit.tcl]
source [file join $tools ngspice.tcl]
source [file join $tools bias.tcl]

set usage {usage: tclsh tools/model.tcl [--dir FOLDER]

The command of the model bench. It fits the Verilog-A model of the RF path
(model/daunt_lna.va) to the transistors at the run's corner in both gain
modes, then runs the model and the transistors through the two-tone test of
the iip3 bench in each mode. The small-signal parameters come from an ac
run, the cubic term from two tones 5 dB above the checked level.

  --dir  run folder (default $SIGNOFF_DIR); the decks include the files
         named by SIGNOFF_HEADER and SIGNOFF_NETLIST

Figures printed:

  gain_db              model's gain from the pins to the outputs at 1 GHz (ac)
  gain_transistor_db   the same from the transistors
  rin_ohm, cin_pf      model's differential input resistance and capacitance
  rout_ohm             model's differential output resistance
  gain_unloaded        model's gain parameter, behind rout
  vip3_v               model's input intercept, differential peak volts
  polarity             1 for a compressing cubic, -1 for an expanding one
  cubic_phase_deg      phase of the fitted cubic against a compressing one
  iip3_model_dbm       two-tone IIP3 of the model
  iip3_transistor_dbm  two-tone IIP3 of the transistors
  iip3_error_db        size of their difference
  iip3_offset_db       model minus transistors
  floor_margin_db      model's product over its one-tone floor
  idd_drift_pct        supply drift over the transistors' two-tone record
  iref_ua              reference current of the transistors

The same figures of the low-gain mode (lg high) follow, each with _low
before its unit (gain_low_db, iip3_error_low_db, gain_unloaded_low).

The script exits non-zero and prints no figure when a compile or a
simulation fails, or when any record is missing or garbled.}

set frequency 1.00e9
set second_tone 1.02e9
set pin_dbm -30
set span 50e-9
# one gain mode: the transistors' runs, the fit, then the model with the
# fitted parameters of this mode (and of high gain, which low gain carries too)
proc mode {folder header low_gain {high {}}} {
    global frequency second_tone pin_dbm span root
    file mkdir $folder
    file copy -force [file join [file dirname $folder] daunt_lna.osdi] [file join $folder daunt_lna.osdi]
    set header [linsert $header 0 ".param low_gain=$low_gain"]

    # transistors: small signal, then two tones above the checked level for
    # the cubic term, then the two tones of the check
    ngspice::run $folder [ngspice::deck $root $folder model_ac $header]
    set reference [bias::check [file join $folder bias.dat]]
    ngspice::run $folder [ngspice::deck $root $folder model_fit $header]
    ngspice::run $folder [ngspice::deck $root $folder model_twotone $header]

    set parameters [modelfit::parameters [file join $folder model_ac.txt] \
        [file join $folder fit.dat] $frequency $second_tone $span]
    set record [twotone::load [file join $folder twotone.dat] {vout isup}]
    set transistor [twotone::measure [twotone::head $record $span] $frequency $second_tone $pin_dbm]
    set drift [twotone::drift $record [expr {$second_tone - $frequency}]]

    # the model in the same fixture
    if {$low_gain} {
        set sets [list "" $high _low $parameters]
    } else {
        set sets [list "" $parameters _low $parameters]
    }
    set values [list ".param model_low_gain=$low_gain"]
    foreach {suffix set} $sets {
        foreach {name key} {model_gain gain model_rin rin model_cin cin model_rout rout model_vip3 vip3 model_polarity polarity} {
            lappend values [format ".param %s%s=%.10g" $name $suffix [dict get $set $key]]
        }
    }
    lappend values ".include [file join $root bench fixture.spice]"
    ngspice::run $folder [ngspice::deck $root $folder model_va $values]
    set model_ac [modelfit::figures [file join $folder model_va.txt]]
    if {![dict exists $model_ac gain_db]} {
        error "model_va.txt lacks gain_db"
    }
    set data [twotone::head [twotone::load [file join $folder twotone_model.dat] {vout}] $span]
    set floor [twotone::head [twotone::load [file join $folder floor_model.dat] {vout}] $span]
    set model [twotone::measure $data $frequency $second_tone $pin_dbm]
    set margin [twotone::floor_margin $floor $data $frequency $second_tone [dict get $model im3_dbv]]

    set offset [expr {[dict get $model iip3_dbm] - [dict get $transistor iip3_dbm]}]
    set figures [list \
        gain_db [format %.4f [dict get $model_ac gain_db]] \
        gain_transistor_db [format %.4f [dict get $parameters gain_db]] \
        gain_unloaded [format %.6g [dict get $parameters gain]] \
        rin_ohm [format %.4f [dict get $parameters rin]] \
        cin_pf [format %.6g [expr {1e12 * [dict get $parameters cin]}]] \
        rout_ohm [format %.4f [dict get $parameters rout]] \
        vip3_v [format %.6g [dict get $parameters vip3]] \
        polarity [dict get $parameters polarity] \
        cubic_phase_deg [format %.2f [dict get $parameters phase_deg]] \
        iip3_model_dbm [format %.4f [dict get $model iip3_dbm]] \
        iip3_transistor_dbm [format %.4f [dict get $transistor iip3_dbm]] \
        iip3_error_db [format %.4f [expr {abs($offset)}]] \
        iip3_offset_db [format %.4f $offset] \
        floor_margin_db [format %.4f $margin] \
        idd_drift_pct [format %.4f $drift] \
        iref_ua [format %.4f [expr {1e6 * $reference}]]]
    return [list $parameters $figures]
}

cli::main model {
    set options [cli::parse $argv {--dir {}} {} $usage]
    set folder [file normalize [cli::folder $options]]
    set root [file dirname $tools]
    set header [ngspice::includes $root]

    # model
    if {[catch {exec openvaf [file join $root model daunt_lna.va] -o [file join $folder daunt_lna.osdi] 2>@1} message]} {
        error "openvaf failed: $message"
    }

    # both gain modes, each in its own folder
    lassign [mode [file join $folder high] $header 0] high figures
    lassign [mode [file join $folder low] $header 1 $high] low low_figures
    foreach {name value} $low_figures {
        if {$name in {floor_margin_db idd_drift_pct iref_ua}} {
            set name [string map {_db _low_db _pct _low_pct _ua _low_ua} $name]
        } elseif {[regexp {^(.*)_(db|dbm|ohm|pf|v|deg)$} $name -> stem unit]} {
            set name ${stem}_low_$unit
        } else {
            set name ${name}_low
        }
        lappend figures $name $value
    }

    set lines [lmap {name value} $figures {string cat "$name = $value"}]
    set channel [open [file join $folder model.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}
