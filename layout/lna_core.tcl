source layout/procs.tcl

# unit pitch in the transistor rows
set pitch 3.06

# buses on Metal3: bottom, top, left, right (um)
set bus [dict create \
    gn  {-4.70 -4.20 -12.40 12.40} \
    gp  {-3.80 -3.30 -12.40 12.40} \
    inn {-1.55 -0.25 -22.00 38.20} \
    inp { 0.35  1.65 -38.20 22.00} \
    d1a { 2.50  3.30 -11.90 11.90} \
    d1b { 3.70  4.50 -11.90 11.90} \
    vb2 { 4.90  5.40 -17.00 12.40} \
    drp {10.40 11.30 -17.00 11.40} \
    drn {11.70 12.60 -11.40 17.00}]

# one row of four-finger units, pattern D A B B A A B B A D
# Each unit has Metal2 strips on its outer (3) and inner (2) diffusion
# stripes, 0.51 um apart, and a Metal1 gate bar at the bottom. The gate is
# taken out through the gap beside the unit, on the side away from the row's
# centre, so that the two halves of the row are wired alike. With plate set,
# the gate also drops from the whole bar to its bus on Metal2 through five
# Via1 and five Via2 cuts. Only the input pair takes it, because the cascodes'
# strips to d1a and d1b run down under their bars.
proc pair_row {y outer inner gate {plate 0}} {
    set unit [device sg13_lv_nmos w 3.75 l 0.13 nf 4 guard 0 conn_gates 1 topc 0 botc 1 viagate 0]
    foreach {index side} {0 D 1 A 2 B 3 B 4 A 5 A 6 B 7 B 8 A 9 D} {
        set x [expr {($index - 4.5) * $::pitch}]
        place $unit $x $y
        expect_size 2.34 4.30
        if {$side eq "D"} {
            rect m1 [expr {$x - 1.17}] [expr {$y - 2.08}] [expr {$x + 1.17}] [expr {$y + 1.90}]
            continue
        }
        set which [expr {$side eq "A" ? 0 : 1}]
        foreach offset {-1.02 0 1.02} {
            tap [lindex $outer $which] [expr {$x + $offset}] [expr {$y - 1.75}] [expr {$y + 1.94}]
        }
        foreach offset {-0.51 0.51} {
            tap [lindex $inner $which] [expr {$x + $offset}] [expr {$y - 1.75}] [expr {$y + 1.94}]
        }

        # take-off through the gap
        set gap [expr {$index < 5 ? $x - 1.53 : $x + 1.53}]
        set bar [expr {$index < 5 ? $x - 1.00 : $x + 1.00}]
        rect m1 [expr {min($gap, $bar)}] [expr {$y - 2.08}] [expr {max($gap, $bar)}] [expr {$y - 1.92}]
        rect m1 [expr {$gap - 0.15}] [expr {$y - 2.15}] [expr {$gap + 0.15}] [expr {$y - 1.85}]
        rect m2 [expr {$gap - 0.15}] [expr {$y - 2.15}] [expr {$gap + 0.15}] [expr {$y - 1.85}]
        rect via1 [expr {$gap - 0.10}] [expr {$y - 2.10}] [expr {$gap + 0.10}] [expr {$y - 1.90}]
        tap [lindex $gate $which] $gap [expr {$y - 2.15}] [expr {$y - 1.85}] 0.15
        if {!$plate} {
            continue
        }

        # bar widened down to 0.22 um from the ring
        # The drop from bar to bus is 0.6 um wide, because a plate of full
        # width added gate capacitance and lost gain.
        lassign [dict get $::bus [lindex $gate $which]] bottom top
        set inside [expr {$index < 5 ? $x + 1.02 : $x - 1.02}]
        set outside [expr {$index < 5 ? $gap - 0.15 : $gap + 0.15}]
        rect m1 [expr {$x - 1.02}] [expr {$y - 2.45}] [expr {$x + 1.02}] [expr {$y - 1.92}]
        rect m2 [expr {min($inside, $outside)}] [expr {$y - 2.45}] [expr {max($inside, $outside)}] [expr {$y - 2.00}]
        rect m2 [expr {$x - 0.30}] $top [expr {$x + 0.30}] [expr {$y - 2.45}]
        rect m2 [expr {$x - 1.02}] $bottom [expr {$x + 1.02}] $top
        rect via1 [expr {$x - 0.97}] [expr {$y - 2.40}] [expr {$x + 0.97}] [expr {$y - 2.05}]
        rect via2 [expr {$x - 0.97}] $bottom [expr {$x + 0.97}] $top
    }
}

# rppd in a row with vertical bodies, returning the centres
# Each terminal is a Metal2 pad of the resistor's width less 0.07 um, 0.37 um
# high, whose centre lies 0.24 um beyond the body's end.
proc resistor_row {y width length pitch count} {
    set cell [device rppd w $width l $length bar 0 guard 0]
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
        place $cell $x $y
        expect_size $width [expr {$length + 0.86}]
        lappend centres $x
    }
    return $centres
}

# dummy resistor: both terminals joined on its outer side and taken to y = reach
proc dummy_resistor {x y width length side reach} {
    set end [expr {$length / 2.0 + 0.385}]
    lassign [lsort -real [list [expr {$x + $side * ($width / 2.0 - 0.1)}] \
        [expr {$x + $side * ($width / 2.0 + 0.5)}]]] x1 x2
    rect m1 $x1 [expr {min($reach, $y - $end)}] $x2 [expr {max($reach, $y + $end)}]
}

# a pair of cap_cmim mirrored about x = 0
proc cap_pair {size x y} {
    set cell [device cap_cmim w $size l $size]
    place $cell [expr {-$x}] $y
    place $cell $x $y
    expect_size [expr {$size + 1.2}] [expr {$size + 1.2}]
}

load lna_core -silent
box values 0 0 0 0

# input pair and cascodes
pair_row 0.00 {inp inn} {d1a d1b} {gp gn} 1
pair_row 7.90 {d1a d1b} {drp drn} {vb2 vb2}

# substrate ring around both rows, joined to the dummies
box values -15.74 -2.75 15.74 10.75
sg13g2::guard_ring_draw psc psd
foreach y {0.00 7.90} {
    rect m1 -15.74 [expr {$y - 1.0}] -14.90 [expr {$y + 1.0}]
    rect m1 14.90 [expr {$y - 1.0}] 15.74 [expr {$y + 1.0}]
}

dict for {name span} $bus {
    lassign $span bottom top left right
    rect m3 $left $bottom $right $top
}

# The input buses carry the signal current of the pair, about 50 ohm a side,
# so each is doubled on Metal4 over its whole length, and its feed from
# the pad to the row is widened to 3.95 um on both levels, away from the
# other input.
foreach name {inp inn} {
    lassign [dict get $bus $name] bottom top left right
    rect m4 $left $bottom $right $top
    rect via3 $left $bottom $right $top
}
# The gate buses are doubled on Metal4 as well. gn's strap stops short of
# gp's link at x = -10, which crosses it.
foreach {name left right} {gp -12.40 12.40 gn -8.70 12.40} {
    lassign [dict get $bus $name] bottom top
    rect m4 $left $bottom $right $top
    rect via3 $left $bottom $right $top
}
foreach {x1 y1 x2 y2} {-38.20 0.35 -16.30 4.30 16.30 -4.20 38.20 -0.25} {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect via3 $x1 $y1 $x2 $y2
    rect m6 $x1 $y1 $x2 $y2
}
# Metal5 and TopVia1 join TopMetal1 to the feeds. On the inn side they
# leave a gap for the Metal5 link of inp's coupling capacitor at x = 20 to 22.
foreach {x1 y1 x2 y2} {-38.20 0.35 -16.30 4.30 16.30 -4.20 19.40 -0.25 22.60 -4.20 38.20 -0.25} {
    rect m5 $x1 $y1 $x2 $y2
    rect via4 $x1 $y1 $x2 $y2
    rect via5 [expr {$x1 + 0.50}] [expr {$y1 + 0.50}] [expr {$x2 - 0.50}] [expr {$y2 - 0.50}]
}

# loads, two 2u x 5.5u halves in parallel per side: D A B B A D
set centres [resistor_row 16.50 2 5.5 2.7 6]
# Metal4 down to the drain buses, clear of the cascodes' Metal2 strips
foreach x $centres name {{} drp drn drn drp {}} {
    if {$name eq ""} {
        continue
    }
    lassign [dict get $bus $name] bottom top
    stack 2 3 [expr {$x - 0.40}] 13.325 [expr {$x + 0.40}] 13.695
    rect m4 [expr {$x - 0.40}] $bottom [expr {$x + 0.40}] 13.695
    rect via3 [expr {$x - 0.40}] $bottom [expr {$x + 0.40}] $top
}
set rail [expr {[lindex $centres end-1] + 0.93}]
rect m2 -$rail 19.305 $rail 20.50
dummy_resistor [lindex $centres 0] 16.50 2 5.5 -1 10.70
dummy_resistor [lindex $centres end] 16.50 2 5.5 1 10.70

# gate resistors: D A B D
set centres [resistor_row -15.50 1 20 2.0 4]
tap gp [lindex $centres 1] -5.445 -5.075 0.3
tap gn [lindex $centres 2] -5.445 -5.075 0.3
rect m2 -1.43 -25.925 1.43 -25.555
rect via2 -0.40 -25.925 0.40 -25.555

# vb1 leaves under the vss bridge of the shunt capacitors
rect m3 -0.40 -74.00 0.40 -25.555
foreach x [list [lindex $centres 0] [lindex $centres end]] side {-1 1} {
    dummy_resistor $x -15.50 1 20 $side -2.70
    # the dummies also carry vss down to the shunt capacitors
    set strap [expr {$x + $side * 0.75}]
    rect m1 [expr {$strap - 0.40}] -31.70 [expr {$strap + 0.40}] -25.80
    stack 1 4 [expr {$strap - 0.40}] -31.70 [expr {$strap + 0.40}] -30.90
    rect m5 [expr {$strap - 0.40}] -35.20 [expr {$strap + 0.40}] -30.90
}

# cross-coupling capacitors, top plate on the gate, bottom plate on the far input
cap_pair 26 19.60 -20.60
# The gate link is 2 um wide with a full array on every level, because its
# resistance is in series with each gate and its noise adds to the input's.
foreach side {-1 1} gate {gp gn} {
    set x [expr {$side * 10.0}]
    lassign [dict get $bus $gate] bottom top
    rect m6 [expr {$x - 1.0}] -7.80 [expr {$x + 1.0}] -4.20
    # Metal5 stays 0.6 um clear of the capacitor's bottom plate at y = -7.0
    rect m5 [expr {$x - 1.0}] -6.40 [expr {$x + 1.0}] -4.20
    rect via5 [expr {$x - 0.5}] -6.06 [expr {$x + 0.5}] -4.60
    rect m4 [expr {$x - 1.0}] -6.40 [expr {$x + 1.0}] $top
    rect via4 [expr {$x - 1.0}] -6.40 [expr {$x + 1.0}] -4.20
    rect via3 [expr {$x - 1.0}] $bottom [expr {$x + 1.0}] $top
}
foreach side {-1 1} input {inn inp} {
    lassign [dict get $bus $input] bottom top
    set x1 [expr {$side * 20.0}]
    set x2 [expr {$side * 22.0}]
    rect m5 [expr {min($x1, $x2)}] -7.00 [expr {max($x1, $x2)}] $top
    stack 3 4 [expr {min($x1, $x2)}] $bottom [expr {max($x1, $x2)}] $top
}

# common-mode shunt capacitors, bottom plates joined on vss
cap_pair 36.5 20.15 -54.05
rect m5 -1.30 -72.90 1.30 -35.20
foreach side {-1 1} input {inp inn} {
    lassign [dict get $bus $input] bottom top
    set x1 [expr {$side * 36.2}]
    set x2 [expr {$side * 38.2}]
    rect m6 [expr {min($x1, $x2)}] -36.00 [expr {max($x1, $x2)}] 2.10
    # The input current enters here. Via3 and Via4 are 9 ohm a cut and
    # TopVia1 2.2 ohm, so the bus end is widened into a 2 x 7.65 um pad
    # under the strip with a full array on each level (a 1 um stack with one
    # TopVia1 put 7.2 ohm in series with each input).
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    foreach layer {m3 m4 m5} {
        rect $layer $left -6.00 $right $top
    }
    stack 3 4 $left -6.00 $right $top
    rect via5 [expr {$left + 0.50}] -5.50 [expr {$right - 0.50}] [expr {$top - 0.50}]
}

# ports
pin inp m6 -38.20 1.20 -36.20 2.10
pin inn m6 36.20 1.20 38.20 2.10
pin vb1 m3 -0.40 -74.00 0.40 -73.20
pin vss m5 -1.30 -72.90 1.30 -72.00
pin vb2 m3 -17.00 4.90 -16.00 5.40
pin drp m3 -17.00 10.40 -16.00 11.30
pin drn m3 16.00 11.70 17.00 12.60
pin vdd m2 -$rail 19.70 $rail 20.50

file mkdir build/gds
gds write build/gds/lna_core.gds
quit -noprompt
