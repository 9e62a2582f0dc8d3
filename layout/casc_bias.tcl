source layout/procs.tcl

# buses on Metal3: bottom, top, left, right (um)
set bus [dict create \
    top          {17.20 17.60 -21.90 17.45} \
    foot         {18.00 18.40 -20.50  7.36} \
    vb1          {18.00 18.40  13.10 21.60} \
    tap_side     {18.80 19.20 -13.70  2.10} \
    en           {18.80 19.20   7.60  8.00} \
    mid          {18.80 19.20  12.55 17.05} \
    mid_side     {19.60 20.00  -5.90 -3.10} \
    enb          {19.60 20.00   9.20  9.60} \
    vb2          {20.40 20.80 -12.76 21.60} \
    sense_gate   {21.20 21.60 -10.10 13.40} \
    tap          {22.00 22.40 -21.30  -8.30} \
    icasc        {29.20 29.60 -25.30  -5.50} \
    sense_left   {30.00 30.40 -10.54  -5.10} \
    sense_right  {30.80 31.20  -8.06  -4.20} \
    amp          {31.60 32.00 -14.31   1.75} \
    pass_drain   {42.20 42.60 -13.62   4.50} \
    vdd          {43.40 44.40 -25.30  21.60} \
    vss          { 0.00  1.00 -25.30  21.60}]

# Metal4 trunk at x between two buses, with Via3 on each
proc trunk {x from to} {
    set spans {}
    foreach name [list $from $to] {
        if {[string is double $name]} {
            lappend spans $name $name
        } else {
            lassign [dict get $::bus $name] bottom top
            rect via3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
            lappend spans $bottom $top
        }
    }
    rect m4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$spans] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$spans]
}

# gate taken out through the gap beside a narrow unit, to a Metal2 stub at gap
proc gate_gap {x contact gap} {
    rect m1 [expr {min($x, $gap)}] $contact [expr {max($x, $gap)}] [expr {$contact + 0.16}]
    set middle [expr {$contact + 0.08}]
    rect m1 [expr {$gap - 0.15}] [expr {$middle - 0.15}] [expr {$gap + 0.15}] [expr {$middle + 0.15}]
    rect m2 [expr {$gap - 0.10}] [expr {$middle - 0.15}] [expr {$gap + 0.10}] [expr {$middle + 0.15}]
    rect via1 [expr {$gap - 0.10}] [expr {$middle - 0.10}] [expr {$gap + 0.10}] [expr {$middle + 0.10}]
    return [list [expr {$middle - 0.15}] [expr {$middle + 0.15}]]
}

# dummy resistor: both terminals joined by Metal1 on its outer side
proc dummy_resistor {x y width length side} {
    set end [expr {$length / 2.0 + 0.385}]
    lassign [lsort -real [list [expr {$x + $side * ($width / 2.0 - 0.1)}] \
        [expr {$x + $side * ($width / 2.0 + 0.5)}]]] x1 x2
    rect m1 $x1 [expr {$y - $end}] $x2 [expr {$y + $end}]
    return [list $x1 $x2]
}

load casc_bias -silent
box values 0 0 0 0

# substrate ring, joined to the vss rail along its bottom side
box values -24.80 0.50 21.20 42.90
sg13g2::guard_ring_draw psc psd
rect m1 -24.80 0.30 21.20 0.75
rect m2 -24.80 0.30 21.20 0.75
rect via1 -24.50 0.40 20.90 0.65
rect via2 -24.50 0.40 20.90 0.65

# decoupling, 15 fingers of 10u x 2u with the gates joined at the bottom
set cap [device sg13_lv_nmos w 10 l 2 nf 15 guard 0 topc 0 botc 1 viagate 0 conn_gates 1]
place $cap 0 7.00
expect_size 36.00 10.55
rect m1 -17.85 1.35 17.85 1.955
rect m2 -17.85 1.35 17.85 1.85
rect m3 -17.85 1.35 17.85 1.85
stack 1 2 -17.50 1.45 17.50 1.75
# every diffusion stripe on the vss bar, which meets the ring on the right
rect m2 -17.95 12.00 21.20 12.40
rect m1 20.80 11.95 21.28 12.45
rect via1 20.90 12.10 21.10 12.30

# rows above the capacitor, sources down to the vss bar, gates at the top
set long [device sg13_lv_nmos w 1 l 1.5 nf 1 guard 0 topc 1 botc 0 viagate 0]
foreach {x role} {-16.2 D -13.6 pull -11.0 pull -8.4 dump -5.8 diode -3.2 drive -0.6 pull 2.0 pull 4.6 D} {
    place $long $x 13.50
    expect_size 2.18 1.55
    rect m2 [expr {$x - 1.04}] 12.00 [expr {$x - 0.84}] 12.94
    if {$role eq "D"} {
        rect m1 [expr {$x - 1.09}] 12.975 [expr {$x + 1.09}] 14.205
        continue
    }
    rect m1 [expr {$x - 0.25}] 14.045 [expr {$x + 0.25}] 14.50
    rect m2 [expr {$x - 0.10}] 14.20 [expr {$x + 0.10}] 14.50
    rect via1 [expr {$x - 0.10}] 14.25 [expr {$x + 0.10}] 14.45
    set drain [dict get {pull vb2 dump tap_side diode mid_side drive {}} $role]
    set gate [dict get {pull tap_side dump tap_side diode mid_side drive mid_side} $role]
    tap $gate $x 14.20 14.50
    if {$drain ne ""} {
        tap $drain [expr {$x + 0.94}] 12.94 13.875
    }
}
# drive's drain goes straight up to the amp bus
tap amp -2.26 12.94 13.875

set switch [device sg13_lv_nmos w 2 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0]
foreach {x drain gate} {7.0 foot en 8.6 vb2 enb} {
    place $switch $x 14.00
    expect_size 0.81 2.55
    rect m2 [expr {$x - 0.355}] 12.00 [expr {$x - 0.155}] 12.94
    tap $drain [expr {$x + 0.255}] 12.935 14.875
    tap $gate [expr {$x + 0.8}] {*}[gate_gap $x 15.045 [expr {$x + 0.8}]]
}

# replica of one cascode and one input finger a side: D T B B T D
# its poly keeps 0.18 um from the decoupling's
set row 14.70
set finger [device sg13_lv_nmos w 3.75 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0]
foreach {x left right gate gap} {
    10.8 {} {} {} {}
    12.4 top mid vb2 11.6
    14.0 mid {} vb1 13.2
    15.6 {} mid vb1 16.4
    17.2 mid top vb2 18.0
    18.8 {} {} {} {}} {
    place $finger $x $row
    expect_size 0.81 4.30
    if {$gate eq ""} {
        rect m1 [expr {$x - 0.405}] [expr {$row - 1.90}] [expr {$x + 0.405}] [expr {$row + 2.08}]
        rect m2 [expr {$x - 0.355}] 12.00 [expr {$x - 0.155}] [expr {$row - 1.90}]
        continue
    }
    foreach side {-1 1} net [list $left $right] {
        set strip [expr {$x + $side * 0.255}]
        if {$net eq ""} {
            rect m2 [expr {$strip - 0.1}] 12.00 [expr {$strip + 0.1}] [expr {$row - 1.90}]
        } else {
            tap $net $strip [expr {$row - 1.94}] [expr {$row + 1.75}]
        }
    }
    tap $gate $gap {*}[gate_gap $x [expr {$row + 1.92}] $gap]
}

# divider, D U L D, with the feet at the bottom
set divider [device rhigh w 0.5 l 29 bar 0 guard 0]
foreach x {-23.3 -21.9 -20.5 -19.1} {
    place $divider $x 17.00
    expect_size 0.50 29.86
}
tap top -21.9 2.075 2.445
tap foot -20.5 2.075 2.445
rect m2 -21.9 31.555 -20.5 31.925
tap tap -21.2 31.555 31.925
# the dummies' pads alone are under the Metal2 minimum area
foreach x {-23.3 -19.1} {
    rect m2 [expr {$x - 0.18}] 1.99 [expr {$x + 0.18}] 2.53
    rect m2 [expr {$x - 0.18}] 31.47 [expr {$x + 0.18}] 32.01
}
lassign [dummy_resistor -23.3 17.00 0.5 29 -1] x1 x2
rect m1 -24.80 16.50 $x2 17.50
lassign [dummy_resistor -19.1 17.00 0.5 29 1] x1 x2
rect m1 $x1 6.50 -17.70 7.50

# sense pair in its own well on icasc: D S R D
set sense [device sg13_lv_pmos w 4 l 0.5 nf 1 guard 0 topc 0 botc 1 viagate 0]
box values -12.80 22.90 -5.60 28.60
sg13g2::guard_ring_draw nsc nsd
rect nwell -13.30 22.40 -5.10 29.10
foreach {x left right gate} {
    -11.6 {} icasc {}
    -10.0 sense_left icasc sense_gate
    -8.4 icasc sense_right tap
    -6.8 icasc {} {}} {
    place $sense $x 25.70
    expect_size 1.80 4.68
    if {$gate eq ""} {
        rect m1 [expr {$x - 0.59}] 23.495 [expr {$x + 0.59}] 27.725
    } else {
        rect m1 [expr {$x - 0.23}] 23.20 [expr {$x + 0.23}] 23.655
        rect m2 [expr {$x - 0.10}] 23.20 [expr {$x + 0.10}] 23.50
        rect via1 [expr {$x - 0.10}] 23.25 [expr {$x + 0.10}] 23.45
        tap $gate $x 23.20 23.50
    }
    foreach side {-1 1} net [list $left $right] {
        if {$net ne ""} {
            tap $net [expr {$x + $side * 0.44}] 23.825 27.765
        }
    }
}
rect m1 -5.75 27.85 -5.45 28.15
rect via1 -5.70 27.90 -5.50 28.10
rect m2 -5.70 27.85 -5.50 28.15
tap icasc -5.60 27.85 28.15

# pass and mirror, one array on vdd: D P P P P M M P P P P D
set pass [device sg13_lv_pmos w 8 l 1 nf 12 guard 0 topc 0 botc 1 viagate 0 conn_gates 0]
place $pass -8.00 36.60
expect_size 17.48 8.68
box values -17.40 31.70 3.60 41.50
sg13g2::guard_ring_draw nsc nsd
rect nwell -17.90 31.20 4.10 42.00
foreach index {0 1 2 3 4 5 6 7 8 9 10 11 12} net {vdd vdd pass_drain vdd pass_drain vdd amp vdd pass_drain vdd pass_drain vdd vdd} {
    set x [expr {-16.28 + 1.38 * $index}]
    tap $net $x 32.725 40.665
}
rect m1 -14.69 32.395 -1.31 32.555
foreach finger {2 5 6 9} {
    set x [expr {-15.59 + 1.38 * $finger}]
    rect m1 [expr {$x - 0.25}] 32.10 [expr {$x + 0.25}] 32.555
    rect m2 [expr {$x - 0.10}] 32.10 [expr {$x + 0.10}] 32.40
    rect via1 [expr {$x - 0.10}] 32.15 [expr {$x + 0.10}] 32.35
    tap amp $x 32.10 32.40
}
# dummy gates on their outer stripes
rect m1 -16.43 32.395 -15.11 32.555
rect m1 -16.43 32.395 -16.13 32.80
rect m1 -0.89 32.395 0.43 32.555
rect m1 0.13 32.395 0.43 32.80
# well ring to the rail at both top corners
foreach x {-17.40 3.60} {
    rect m1 [expr {$x - 0.15}] 41.35 [expr {$x + 0.15}] 41.65
    rect via1 [expr {$x - 0.10}] 41.40 [expr {$x + 0.10}] 41.60
    rect m2 [expr {$x - 0.10}] 41.35 [expr {$x + 0.10}] 41.65
    tap vdd $x 41.35 41.65
}

# pass off switch, inside the pass well
set off [device sg13_lv_pmos w 0.5 l 0.13 nf 1 guard 0 topc 0 botc 1 viagate 0]
place $off 1.90 34.40
expect_size 1.43 1.18
tap amp 1.645 34.275 34.715
tap vdd 2.155 34.275 34.715
lassign [gate_gap 1.90 33.945 2.90] y1 y2
rect m2 2.80 $y1 3.00 34.60
rect m3 2.70 34.20 8.00 34.60
rect via2 2.80 34.25 3.00 34.55

# load replica, four series segments of the core's unit: D 1 2 3 4 D
set segment [device rppd w 2 l 5.5 bar 0 guard 0]
foreach x {5.8 8.5 11.2 13.9 16.6 19.3} {
    place $segment $x 38.60
    expect_size 2.00 6.36
}
rect m2 8.50 35.425 11.20 35.795
rect m2 11.20 41.405 13.90 41.775
rect m2 13.90 35.425 16.60 35.795
foreach x {5.8 8.5 19.3} {
    tap vdd $x 41.405 41.775
}
dummy_resistor 5.8 38.60 2 5.5 -1
dummy_resistor 19.3 38.60 2 5.5 1
stack 2 3 16.40 41.49 16.80 41.69
rect m3 16.40 41.41 16.80 41.77
trunk 16.6 top 41.77

dict for {name span} $bus {
    lassign $span bottom top left right
    rect m3 $left $bottom $right $top
}

# links between the rows, and the decoupling's gate bus
trunk 13.2 mid sense_gate
trunk -5.3 mid_side sense_left
trunk -4.4 tap_side sense_right
trunk 4.3 vb2 pass_drain
rect via3 10.80 1.40 11.20 1.80
trunk 11.0 1.40 vb2
rect via3 7.60 34.20 8.00 34.60
trunk 7.8 0.00 en
trunk 7.8 en 34.60
trunk 9.4 0.00 enb

# ports
pin vss m3 -25.30 0.00 21.60 1.00
pin vdd m3 -25.30 43.40 21.60 44.40
pin vb2 m3 20.80 20.40 21.60 20.80
pin vb1 m3 20.80 18.00 21.60 18.40
pin icasc m3 -25.30 29.20 -24.50 29.60
pin en m4 7.60 0.00 8.00 0.80
pin enb m4 9.20 0.00 9.60 0.80

file mkdir build/gds
gds write build/gds/casc_bias.gds
quit -noprompt
