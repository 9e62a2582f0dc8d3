set tools [file dirname [file normalize [info script]]]
source [file join $tools cli.tcl]
source [file join $tools wrdata.tcl]
source [file join $tools polyfit.tcl]
source [file join $tools nonlinearity.tcl]
source [file join $tools ngspice.tcl]

set usage {usage: tclsh tools/coefficients.tcl [--corner tt] [--temp 27] [--a 0.78] [options]

Sweeps one sg13_lv_nmos of the input pair's size (w=60u l=0.13u ng=16,
source and bulk at 0) in DC over vgs and vds, fits the drain current
locally at each bias, and evaluates the IM3 of the common-gate half circuit
(Cheng et al., RF Circuit Linearity Optimization Using a General Weak
Nonlinearity Model, Section IV, equation (8), with 1 + A in place of its 2).

  --corner   MOS corner section of cornerMOSlv.lib: tt, ss, ff (default tt)
  --temp     temperature in C (default 27)
  --a        cross-coupling gain A from the ac bench (default 0.78)
  --rs       source resistance per side in ohm (default 50)
  --rload    load per side in ohm (default 375)
  --vds1     drain voltage of the input device M1 in V (default 0.30)
  --vds2     drain voltage of the cascode M2 in V (default 0.35)
  --vgs      sweep "start stop step" in V (default "0.35 0.80 0.005")
  --vds      sweep "start stop step" in V (default "0.15 0.55 0.005")
  --window   half width of the local fit in V, both axes (default 0.02)
  --order    total order of the local fit (default 5)
  --dir      run folder for the deck, log and sweep (default build/coefficients/CORNER)
  --out      table file (default: standard output)
  --sweep    analyse this sweep file instead of running ngspice
  --width    hold both devices at this width in um, as drawn, instead of
             rescaling it at each row (default: rescaled)

The kit is found through $PDK_ROOT (PDK=ihp-sg13g2 is set for ngspice, and
the kit's .spiceinit is copied into the run folder to load the OSDI models).
The sweep file has the columns vgs, vds, id (A into the drain) and vth (V).

Each row is a vgs point at vds1. The overdrive is vgs - vth, with vth the
PSP operating-point threshold at that bias. G300, G030, G120, G210, gm and
gds are the Taylor coefficients of id at the bias point, for the swept
device. For the equation the width is rescaled at each row so that
gm1 (1 + A) Rs = 1 holds, and M2 has the same width and current as M1 at its
own vds2 (bulk at source, so its body effect is left out). The predicted
IIP3 assumes a matched input, resistive nonlinearity only and the follower
left out, and refers to the available power of each tone from the 2 Rs
differential port. im3_dbc is the product under each tone at -30 dBm.}

# device and kit
set device_width 60.0
set device "w=[format %g $device_width]u l=0.13u ng=16"
set kit ihp-sg13g2

proc sweep_values {name text} {
    set values [cli::numbers $name $text]
    if {[llength $values] != 3} {
        error "option $name needs \"start stop step\""
    }
    lassign $values start stop step
    if {$step <= 0.0 || $stop <= $start} {
        error "option $name does not describe a rising sweep"
    }
    return $values
}

proc corner_library {corner} {
    set library [file join [ngspice::kit] models cornerMOSlv.lib]
    set channel [open $library r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\s*\\.lib\\s+mos_$corner\\s*$" $text]} {
        error "corner '$corner' has no section mos_$corner in [file tail $library]"
    }
    return $library
}

proc write_deck {path library corner temp device gate drain} {
    lassign $gate gate_start gate_stop gate_step
    lassign $drain drain_start drain_stop drain_step
    set channel [open $path w]
    puts $channel [string map [list @LIBRARY@ $library @CORNER@ $corner @TEMP@ $temp @DEVICE@ $device \
        @GATE@ "$gate_start $gate_stop $gate_step" @DRAIN@ "$drain_start $drain_stop $drain_step"] {sg13_lv_nmos dc sweep for the weak nonlinearity coefficients
.lib @LIBRARY@ mos_@CORNER@
.temp @TEMP@
.options reltol=1e-9 abstol=1e-15 vntol=1e-12

vg g 0 0.5
vd d 0 0.3
xm1 d g 0 0 sg13_lv_nmos @DEVICE@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save i(vd) v(g) v(d) @n.xm1.nsg13_lv_nmos[vth]
dc vg @GATE@ vd @DRAIN@
let vgs = v(g)
let vds = v(d)
let id = -i(vd)
let vth = @n.xm1.nsg13_lv_nmos[vth]
wrdata sweep.dat vgs vds id vth
quit
.endc
.end}]
    close $channel
}

proc run_sweep {folder library corner temp device gate drain} {
    file mkdir $folder
    file delete -force [file join $folder sweep.dat]
    write_deck [file join $folder sweep.cir] $library $corner $temp $device $gate $drain
    ngspice::run $folder sweep.cir
    return [file join $folder sweep.dat]
}

proc axis_count {values} {
    lassign $values start stop step
    return [expr {int(round(($stop - $start) / $step)) + 1}]
}

proc crossing {rows key} {
    set found {}
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [dict get $previous $key] * [dict get $row $key] <= 0.0
                && [dict get $previous $key] != [dict get $row $key]} {
            set fraction [expr {[dict get $previous $key] / ([dict get $previous $key] - [dict get $row $key])}]
            set point [dict create]
            foreach name {overdrive vgs density current width} {
                set low [dict get $previous $name]
                dict set point $name [expr {$low + $fraction * ([dict get $row $name] - $low)}]
            }
            lappend found $point
        }
        set previous $row
    }
    return $found
}

cli::main coefficients {
    # The fit is of order 5 because, over a symmetric window, fifth-order
    # terms fold into the third-order ones. At order 4 the G030 of the input
    # pair moved by 20 % between 15 and 30 mV windows, at order 5 by under 1 %.
    set options [cli::parse $argv {
        --corner tt --temp 27 --a 0.78 --rs 50 --rload 375 --vds1 0.30 --vds2 0.35
        --vgs {0.35 0.80 0.005} --vds {0.15 0.55 0.005} --window 0.02 --order 5
        --dir {} --out {} --sweep {} --width {}
    } {} $usage]
    set corner [dict get $options --corner]
    if {![regexp {^[a-z]+$} $corner]} {
        error "corner '$corner' is not a section name"
    }
    foreach name {--temp --a --rs --rload --vds1 --vds2 --window} {
        set [string range $name 2 end] [cli::number $name [dict get $options $name]]
    }
    set order [dict get $options --order]
    if {![string is integer -strict $order] || $order < 3} {
        error "option --order needs a whole number of at least 3"
    }
    foreach name {rs rload window} {
        if {[set $name] <= 0.0} {
            error "option --$name must be positive"
        }
    }
    if {$a <= -1.0} {
        error "option --a must lie above -1"
    }
    set fixed_width [dict get $options --width]
    if {$fixed_width ne ""} {
        set fixed_width [cli::number --width $fixed_width]
        if {$fixed_width <= 0.0} {
            error "option --width must be positive"
        }
    }
    set gate [sweep_values --vgs [dict get $options --vgs]]
    set drain [sweep_values --vds [dict get $options --vds]]

    # sweep
    if {[dict get $options --sweep] ne ""} {
        set path [dict get $options --sweep]
        set source "sweep file [file tail $path]"
    } else {
        set library [corner_library $corner]
        set folder [dict get $options --dir]
        if {$folder eq ""} {
            set folder [file join build coefficients $corner]
        }
        set path [run_sweep $folder $library $corner $temp $device $gate $drain]
        set source "ngspice dc sweep, $kit mos_$corner"
    }
    set values [wrdata::read $path {vgs vds id vth}]
    set grid [nonlinearity::grid [dict get $values vgs] [dict get $values vds] \
        [dict create id [dict get $values id] vth [dict get $values vth]]]
    if {[dict get $options --sweep] eq ""} {
        foreach axis {vgs vds} values [list $gate $drain] {
            if {[llength [dict get $grid $axis]] != [axis_count $values]} {
                error "sweep.dat holds [llength [dict get $grid $axis]] $axis values, the deck asked for [axis_count $values]"
            }
        }
    }
    foreach value [list $vds1 $vds2] name {--vds1 --vds2} {
        if {[lsearch -exact [dict get $grid vds] [nonlinearity::key $value]] < 0} {
            error "$name = $value V is not a point of the vds sweep"
        }
    }

    # rows
    set width $device_width
    set gate_axis [dict get $grid vgs]
    set lowest [expr {[lindex $gate_axis 0] + $window - 1e-9}]
    set highest [expr {[lindex $gate_axis end] - $window + 1e-9}]
    set reference_pin -30.0
    set rows {}
    foreach vgs $gate_axis {
        if {$vgs < $lowest || $vgs > $highest} {
            continue
        }
        set m1 [nonlinearity::local $grid $vgs $vds1 $window $window $order]
        if {[dict get $m1 gm] <= 0.0 || [dict get $m1 id] <= 0.0} {
            continue
        }
        try {
            set vgs2 [nonlinearity::vgs_at_current $grid [dict get $m1 id] $vds2 $window $window $order]
        } trap {NONLINEARITY RANGE} {} {
            continue
        }
        set m2 [nonlinearity::local $grid $vgs2 $vds2 $window $window $order]

        if {$fixed_width eq ""} {
            set scale [expr {1.0 / ($rs * (1.0 + $a) * [dict get $m1 gm])}]
        } else {
            set scale [expr {$fixed_width / $width}]
        }
        set scaled1 [dict map {name value} $m1 {expr {$value * $scale}}]
        set scaled2 [dict map {name value} $m2 {expr {$value * $scale}}]
        set im3 [nonlinearity::cg_im3 $scaled1 $scaled2 $rs $rload $a]
        set iip3 [nonlinearity::cg_iip3_dbm [dict get $im3 k] $rs $rload]

        set row [dict create \
            overdrive [expr {$vgs - [nonlinearity::interpolate $grid vth $vgs $vds1]}] \
            vgs $vgs \
            density [expr {1e6 * [dict get $m1 id] / $width}] \
            gm_over_id [expr {[dict get $m1 gm] / [dict get $m1 id]}] \
            width [expr {$width * $scale}] \
            current [expr {1e3 * [dict get $m1 id] * $scale}]]
        foreach name {g300 g030 g120 g210} {
            dict set row $name [dict get $m1 $name]
        }
        dict set row bracket_m1 [dict get $im3 bracket_m1]
        dict set row bracket_m2 [dict get $im3 bracket_m2]
        dict set row k [dict get $im3 k]
        dict set row im3_dbc [expr {2.0 * ($reference_pin - $iip3)}]
        dict set row iip3 $iip3
        lappend rows $row
    }
    if {[llength $rows] < 3} {
        error "only [llength $rows] bias points lie inside the sweep with a $window V fit window"
    }

    # table
    set lines {}
    lappend lines "source = $source"
    lappend lines "device = sg13_lv_nmos $device, source and bulk at 0"
    lappend lines [format "corner = %s, temp_c = %g" $corner $temp]
    lappend lines [format "a = %g, rs_ohm = %g, rload_ohm = %g, vds_m1_v = %.3f, vds_m2_v = %.3f" $a $rs $rload $vds1 $vds2]
    lappend lines [format "fit = total order %d over +-%.1f mV in vgs and vds" $order [expr {1e3 * $window}]]
    lappend lines "vth = PSP operating-point vth at each bias"
    if {$fixed_width eq ""} {
        lappend lines "gm_over_id in 1/V; g300 g030 g120 g210 in A/V^3 for the swept device; brackets in A/V^3 for the rescaled width"
    } else {
        lappend lines [format "gm_over_id in 1/V; g300 g030 g120 g210 in A/V^3 for the swept device; brackets in A/V^3 at the fixed width of %g um" $fixed_width]
    }
    lappend lines ""
    set columns {
        overdrive_v vgs_v density_ua_per_um gm_over_id width_um id_ma
        g300 g030 g120 g210 bracket_m1 bracket_m2 im3_dbc iip3_dbm
    }
    set formats {
        %11.4f %6.3f %18.3f %10.2f %8.1f %6.3f
        %10.3e %10.3e %10.3e %10.3e %10.3e %10.3e %8.2f %8.2f
    }
    set header {}
    foreach column $columns form $formats {
        regexp {%(\d+)} $form -> size
        lappend header [format %${size}s $column]
    }
    lappend lines [join $header " "]
    foreach row $rows {
        set fields {}
        foreach key {overdrive vgs density gm_over_id width current g300 g030 g120 g210 bracket_m1 bracket_m2 im3_dbc iip3} form $formats {
            lappend fields [format $form [dict get $row $key]]
        }
        lappend lines [join $fields " "]
    }
    lappend lines ""

    # peak and crossings
    # The third-order model has no finite peak: where k changes sign the
    # predicted intercept is unbounded, so the peak is given as that zero.
    set best [lindex [lsort -real -decreasing -index 1 [lmap row $rows {list $row [dict get $row iip3]}]] 0 0]
    foreach key {k g300} label {iip3_peak g300_zero} note {{, where the predicted product changes sign} {}} {
        set points [crossing $rows $key]
        if {[llength $points] == 0} {
            lappend lines "$label = none in the sweep"
        }
        foreach point $points {
            lappend lines [format "%s = overdrive %.4f V, vgs %.4f V, %.3f uA/um, %.3f mA and %.1f um per side%s" \
                $label [dict get $point overdrive] [dict get $point vgs] [dict get $point density] \
                [dict get $point current] [dict get $point width] $note]
        }
    }
    lappend lines [format "iip3_largest_row = %.2f dBm at overdrive %.4f V, vgs %.3f V, %.3f uA/um" \
        [dict get $best iip3] [dict get $best overdrive] [dict get $best vgs] [dict get $best density]]

    set text [join $lines \n]
    if {[dict get $options --out] eq ""} {
        puts $text
    } else {
        set channel [open [dict get $options --out] w]
        puts $channel $text
        close $channel
    }
}
