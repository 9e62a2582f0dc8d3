source layout/procs.tcl

# outline
set left -40.0
set right 40.0
set top 56.6

# buses on Metal3: bottom, top, left, right (um)
set bus [dict create \
    vss      { 0.00  1.00 -40.00  40.00} \
    gsg      { 3.00  3.40  -2.40  20.43} \
    lg       { 3.80  4.20 -20.43   6.00} \
    vdd_feed {10.60 11.00 -40.00 -11.80} \
    gsn      {12.80 13.20  -1.63  22.00} \
    gsp      {13.60 14.00 -22.00   1.63} \
    drp      {54.20 54.60 -21.50  -0.50} \
    drn      {54.20 54.60   0.50  21.50} \
    vdd      {55.60 56.60 -40.00  40.00}]

# Metal2 from y at x to a bus, then Via2 across the bus
proc tap {name x y {half 0.1}} {
    lassign [dict get $::bus $name] bottom top
    rect m2 [expr {$x - $half}] [expr {min($y, $bottom)}] [expr {$x + $half}] [expr {max($y, $top)}]
    rect via2 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# Via1 pad on Metal1 at x, y, with Metal2 over it
proc pad {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# dummy resistor: both terminals joined by Metal1 on its outer side
proc dummy_resistor {x y width length side} {
    set end [expr {$length / 2.0 + 0.385}]
    lassign [lsort -real [list [expr {$x + $side * ($width / 2.0 - 0.1)}] \
        [expr {$x + $side * ($width / 2.0 + 0.5)}]]] x1 x2
    rect m1 $x1 [expr {$y - $end}] $x2 [expr {$y + $end}]
}

load gain_switch -silent
box values 0 0 0 0

# gate resistor, turned to lie along the bottom edge: lg on the left, gsg on the right
set gate [device rppd w 0.5 l 40 bar 0 guard 0]
box values 0 2.0 0 2.0
getcell $gate 90 child 0 0
expect_size 40.86 0.50
tap lg -20.24 1.82 0.19
tap gsg 20.24 1.82 0.19

# substrate ring around the transistors, tied to the vss rail
box values -19.0 4.6 19.0 12.2
sg13g2::guard_ring_draw psc psd
foreach x {-16.0 -10.0 10.0 16.0} {
    rect m1 [expr {$x - 0.2}] 4.40 [expr {$x + 0.2}] 4.80
    rect via1 [expr {$x - 0.1}] 4.50 [expr {$x + 0.1}] 4.70
    tap vss $x 4.80 0.15
}

# switch, xgswa and xgswb interleaved finger by finger
# Even stripes are gsp and odd stripes gsn, so every finger lies between the
# two terminals and neighbouring fingers belong to the two halves.
set row 8.6
set switch [device sg13_lv_nmos w 5 l 0.13 nf 6 guard 0 conn_gates 1 topc 0 botc 1 viagate 0]
place $switch 0 $row
expect_size 3.36 5.55
for {set stripe 0} {$stripe <= 6} {incr stripe} {
    set x [expr {-1.53 + 0.51 * $stripe}]
    tap [expr {$stripe % 2 == 0 ? "gsp" : "gsn"}] $x [expr {$row + 2.565}]
}
# gate bar out to both gaps, then down to gsg
set bar [expr {$row - 2.625}]
rect m1 -2.45 [expr {$bar - 0.08}] 2.45 [expr {$bar + 0.08}]
foreach x {-2.3 2.3} {
    pad $x $bar
    tap gsg $x [expr {$bar + 0.15}]
}

# switch dummies, every terminal on the ring
set dummy [device sg13_lv_nmos w 5 l 0.13 nf 1 guard 0 conn_gates 1 topc 0 botc 1 viagate 0]
foreach x {-3.2 3.2} {
    place $dummy $x $row
    expect_size 0.81 5.55
    rect m1 [expr {$x - 0.405}] 4.52 [expr {$x + 0.405}] [expr {$row + 2.525}]
}

# keepers, drain outside, source down to the ring
set keeper [device sg13_lv_nmos w 0.15 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0]
set keeper_y 5.6
foreach side {-1 1} terminal {gsp gsn} {
    set x [expr {$side * 5.0}]
    place $keeper $x $keeper_y
    expect_size 0.87 0.775
    set inner [expr {$x - $side * 0.285}]
    rect m1 [expr {$inner - 0.15}] 4.52 [expr {$inner + 0.15}] [expr {$keeper_y - 0.03}]
    rect m2 [expr {$inner - 0.10}] [expr {$keeper_y - 0.72}] [expr {$inner + 0.10}] [expr {$keeper_y + 0.01}]
    set outer [expr {$x + $side * 0.285}]
    rect m1 [expr {$outer - 0.15}] [expr {$keeper_y - 0.55}] [expr {$outer + 0.15}] [expr {$keeper_y - 0.03}]
    tap $terminal [expr {$x + $side * 0.285}] [expr {$keeper_y - 0.28}]
    set gap [expr {$x + $side * 0.8}]
    lassign [lsort -real [list $x [expr {$gap + $side * 0.15}]]] x1 x2
    rect m1 $x1 [expr {$keeper_y + 0.155}] $x2 [expr {$keeper_y + 0.315}]
    pad $gap [expr {$keeper_y + 0.235}]
    tap lg $gap [expr {$keeper_y + 0.385}]
}

# lg pull-down, source on the ring, gate up to the vdd feed
# The generator's gate contact on a 0.15 um finger lies too close to the
# source and drain Metal1, so the gate is contacted on a poly tab above it.
set pull [device sg13_lv_nmos w 0.15 l 10 nf 1 guard 0 conn_gates 0 topc 0 botc 0 viagate 0]
set pull_x -12.0
set pull_y 7.5
place $pull $pull_x $pull_y
expect_size 10.74 0.51
set source [expr {$pull_x - 5.22}]
set drain [expr {$pull_x + 5.22}]
rect m1 [expr {$source - 0.15}] 4.52 [expr {$source + 0.15}] [expr {$pull_y + 0.105}]
rect m2 [expr {$source - 0.10}] [expr {$pull_y - 0.60}] [expr {$source + 0.10}] [expr {$pull_y + 0.145}]
rect m1 [expr {$drain - 0.15}] [expr {$pull_y - 0.105}] [expr {$drain + 0.45}] [expr {$pull_y + 0.105}]
tap lg $drain [expr {$pull_y + 0.145}]
set contact [expr {$pull_y + 1.10}]
rect poly [expr {$pull_x - 0.2}] [expr {$pull_y}] [expr {$pull_x + 0.2}] [expr {$contact - 0.2}]
box values $pull_x [expr {$contact - 0.40}] $pull_x [expr {$contact - 0.40}]
sg13g2::draw_contact 0.16 0.16 0.07 0.05 0.16 poly pc m1
rect m1 [expr {$pull_x - 0.15}] [expr {$contact - 0.55}] [expr {$pull_x + 0.15}] [expr {$contact + 0.15}]
rect m2 [expr {$pull_x - 0.15}] [expr {$contact - 0.15}] [expr {$pull_x + 0.15}] [expr {$contact + 0.15}]
rect via1 [expr {$pull_x - 0.10}] [expr {$contact - 0.10}] [expr {$pull_x + 0.10}] [expr {$contact + 0.10}]
tap vdd_feed $pull_x $contact

# shunt resistors under the capacitors, gsp or gsn below and gcp or gcn above
set shunt [device rppd w 4 l 1.2 bar 0 guard 0]
set shunt_y 16.0
foreach side {-1 1} terminal {gsp gsn} {
    set x [expr {$side * 21.0}]
    place $shunt $x $shunt_y
    expect_size 4.00 2.06
    tap $terminal $x [expr {$shunt_y - 0.655}] 1.0
    set pad_bottom [expr {$shunt_y + 0.66}]
    set pad_top [expr {$shunt_y + 1.02}]
    stack 2 4 [expr {$x - 1.5}] $pad_bottom [expr {$x + 1.5}] $pad_top
    rect m5 [expr {$x - 1.5}] $pad_bottom [expr {$x + 1.5}] 18.40
}

# coupling capacitors, bottom plate down to the shunt, top plate up to the drain pin
set cap [device cap_cmim w 34 l 34]
set cap_y 35.6
foreach side {-1 1} drain {drp drn} {
    set x [expr {$side * 21.0}]
    place $cap $x $cap_y
    expect_size 35.20 35.20
    rect m6 [expr {$x - 1.0}] 52.00 [expr {$x + 1.0}] 55.20
    top_via $x 54.4
    rect via4 [expr {$x - 0.45}] 53.95 [expr {$x + 0.45}] 54.85
    rect m4 [expr {$x - 0.5}] 53.95 [expr {$x + 0.5}] $top
    rect via3 [expr {$x - 0.4}] 54.20 [expr {$x + 0.4}] 54.60
}

# terminal bias between the capacitors: D P N D
# P and N drop to their switch terminal on Metal4 and take the drain at the top.
set bias [device rhigh w 0.5 l 37 bar 0 guard 0]
set bias_y 33.6
foreach x {-2.1 -0.7 0.7 2.1} drain {drp drp drn drn} terminal {{} gsp gsn {}} {
    place $bias $x $bias_y
    expect_size 0.50 37.86
    tap $drain $x [expr {$bias_y + 18.555}]
    # the generator's bottom pad alone is under the Metal2 minimum area
    set pad_bottom [expr {$bias_y - 19.01}]
    set pad_top [expr {$bias_y - 18.47}]
    rect m2 [expr {$x - 0.18}] $pad_bottom [expr {$x + 0.18}] $pad_top
    if {$terminal eq ""} {
        dummy_resistor $x $bias_y 0.5 37 [expr {$x < 0 ? -1 : 1}]
        continue
    }
    stack 2 3 [expr {$x - 0.18}] $pad_bottom [expr {$x + 0.18}] $pad_top
    lassign [dict get $bus $terminal] y1 y2
    rect m4 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $pad_top
    rect via3 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
}

dict for {name span} $bus {
    lassign $span y1 y2 x1 x2
    rect m3 $x1 $y1 $x2 $y2
}

# vdd down the left edge to the pull-down's gate
rect m4 -39.8 10.60 -39.2 $top
rect via3 -39.8 10.60 -39.2 11.00
rect via3 -39.8 55.60 -39.2 $top

# lg up from the bottom edge
rect m4 -0.2 0.0 0.2 4.20
rect via3 -0.2 3.80 0.2 4.20

# ports
pin vss m3 $left 0.0 $right 1.0
pin vdd m3 $left 55.6 $right $top
pin drp m4 -21.5 55.8 -20.5 $top
pin drn m4 20.5 55.8 21.5 $top
pin lg m4 -0.2 0.0 0.2 0.8

file mkdir build/gds
gds write build/gds/gain_switch.gds
quit -noprompt
