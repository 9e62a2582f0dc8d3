source layout/procs.tcl

# outline
set left -33.0
set right 33.0
set bottom -19.0
set top 40.5

# row centres
set follower_y 0.0
set sink_y -11.3

# buses on Metal3: bottom, top, left, right (um)
set bus [dict create \
    vss    {-19.00 -17.00 -33.00  33.00} \
    enb    {-16.60 -16.10 -33.00  23.34} \
    nbias  {-15.70 -15.20 -33.00  19.79} \
    top_left     { -4.00  -3.00 -24.00  -1.00} \
    top_right    { -4.00  -3.00  -0.70  24.00} \
    bottom_left  { -8.50  -7.50 -24.00  -0.20} \
    bottom_right { -8.50  -7.50   0.20  24.00} \
    vdd    {  0.65   2.20 -33.00  33.00} \
    vbf    { 37.40  37.90 -33.00   2.43} \
    vdd_rail { 38.50  40.50 -33.00  33.00}]

# Metal2 from a stripe's contacts at y to a bus, then Via2 across the part of
# the bus between low and high (the whole bus when they are left out)
# On a wide bus the Via2 area stops 0.06 um short of the strip's end, because
# Magic spreads the cuts of a 1 um or wider area to within 0.04 um of its edges (V2.c1).
proc tap {name x y {half 0.1} {low {}} {high {}}} {
    lassign [dict get $::bus $name] bottom top
    if {$low ne ""} {
        set bottom $low
        set top $high
    }
    rect m2 [expr {$x - $half}] [expr {min($y, $bottom)}] [expr {$x + $half}] [expr {max($y, $top)}]
    set inset [expr {$top - $bottom > 0.9 ? 0.06 : 0.0}]
    rect via2 [expr {$x - $half}] [expr {$bottom + $inset}] [expr {$x + $half}] [expr {$top - $inset}]
}

# gate tracks on Metal5 above the vdd bus: bottom, top, left, right (um)
# The two nets swap tracks at the centre line, so that each net has the upper
# track on one half of the row and the lower track on the other.
set gate_track [dict create \
    gfp_left  { 8.40  8.70 -24.63  -0.50} \
    gfn_left  { 4.40  4.70 -24.63  -1.50} \
    gfn_right { 8.40  8.70   0.50  24.63} \
    gfp_right { 4.40  4.70  -1.00  24.63}]

# output tracks between the rows
# On the left half outn has the top track and outp the bottom one, on the
# right half the reverse, so both outputs see the same wiring. A unit next to
# its net's track lands on it strip by strip. A unit of the other net joins
# its strips on a Metal3 collector over its own half of the row and crosses
# the near track once, on a Metal4 link at x.
proc land {net x y strips row link} {
    set half [expr {$x < 0 ? "left" : "right"}]
    set near [expr {$row eq "follower" ? "top" : "bottom"}]
    set far [expr {$row eq "follower" ? "bottom" : "top"}]
    if {($half eq "left") == ($net eq "outn") == ($row eq "follower")} {
        foreach sx $strips {
            tap ${near}_$half $sx $y
        }
        return
    }
    if {$row eq "follower"} {
        set y1 [expr {$y - 1.90}]
        set y2 [expr {$y - 1.10}]
        set edge $y1
    } else {
        set y1 [expr {$y + 0.90}]
        set y2 [expr {$y + 1.70}]
        set edge $y2
    }
    rect m3 [expr {[lindex $strips 0] - 0.10}] $y1 [expr {[lindex $strips end] + 0.10}] $y2
    foreach sx $strips {
        rect m2 [expr {$sx - 0.10}] [expr {min($y, $edge)}] [expr {$sx + 0.10}] [expr {max($y, $edge)}]
        rect via2 [expr {$sx - 0.10}] $y1 [expr {$sx + 0.10}] $y2
    }
    lassign [dict get $::bus ${far}_$half] y3 y4
    rect m4 [expr {$link - 0.25}] [expr {min($y1, $y3)}] [expr {$link + 0.25}] [expr {max($y2, $y4)}]
    rect via3 [expr {$link - 0.25}] $y1 [expr {$link + 0.25}] $y2
    rect via3 [expr {$link - 0.25}] [expr {$y3 + 0.06}] [expr {$link + 0.25}] [expr {$y4 - 0.06}]
}

# sink gate bar to a pad in the gap beside the unit, then Metal2 down to the
# nbias bus
proc take_off {x y bar gap} {
    set bar_y [expr {$y - 2.625}]
    set bar_end [expr {$gap < $x ? $x - $bar + 0.10 : $x + $bar - 0.10}]
    rect m1 [expr {min($gap, $bar_end)}] [expr {$bar_y - 0.08}] [expr {max($gap, $bar_end)}] [expr {$bar_y + 0.08}]
    foreach layer {m1 m2} {
        rect $layer [expr {$gap - 0.15}] [expr {$bar_y - 0.15}] [expr {$gap + 0.15}] [expr {$bar_y + 0.15}]
    }
    rect via1 [expr {$gap - 0.10}] [expr {$bar_y - 0.10}] [expr {$gap + 0.10}] [expr {$bar_y + 0.10}]
    tap nbias $gap [expr {$bar_y - 0.15}] 0.15
}

# follower gate bar to a via stack in the gap beside the unit, then Metal4
# straight up to the gate track
proc rise {track x y bar gap} {
    set bar_y [expr {$y + 2.625}]
    set bar_end [expr {$gap < $x ? $x - $bar + 0.10 : $x + $bar - 0.10}]
    rect m1 [expr {min($gap, $bar_end)}] [expr {$bar_y - 0.08}] [expr {max($gap, $bar_end)}] [expr {$bar_y + 0.08}]
    rect m1 [expr {$gap - 0.15}] [expr {$bar_y - 0.15}] [expr {$gap + 0.15}] [expr {$bar_y + 0.15}]
    foreach layer {m2 m3} {
        rect $layer [expr {$gap - 0.15}] [expr {$bar_y - 0.15}] [expr {$gap + 0.15}] [expr {$bar_y + 0.35}]
    }
    stack 1 3 [expr {$gap - 0.10}] [expr {$bar_y - 0.10}] [expr {$gap + 0.10}] [expr {$bar_y + 0.10}]
    lassign [dict get $::gate_track $track] bottom top
    rect m4 [expr {$gap - 0.15}] [expr {$bar_y - 0.15}] [expr {$gap + 0.15}] $top
    rect via4 [expr {$gap - 0.10}] [expr {$bottom + 0.05}] [expr {$gap + 0.10}] [expr {$top - 0.05}]
}

load sf_buffer -silent
box values 0 0 0 0

# followers, ten-finger units: D A B B A A B B A D
# Even stripes are drains on vdd, odd stripes sources to the outputs.
# Two contacts in the middle of each stripe, so that the drain and source
# metal of neighbouring stripes face each other over 0.7 um instead of 5 um.
set unit [device sg13_lv_nmos w 5 l 0.13 nf 10 guard 0 conn_gates 1 topc 1 botc 0 viagate 0 \
    diffcov 15 viasrc 15 viadrn 15]
set pitch 6.12
foreach {index side} {0 A 1 B 2 B 3 A 4 A 5 B 6 B 7 A} {
    set x [expr {($index - 3.5) * $pitch}]
    place $unit $x $follower_y
    expect_size 5.4 5.55
    lassign [expr {$side eq "A" ? {gfp outp} : {gfn outn}}] gate out
    set strips {}
    for {set stripe 0} {$stripe <= 10} {incr stripe} {
        set sx [expr {$x - 2.55 + 0.51 * $stripe}]
        if {$stripe % 2 == 0} {
            tap vdd $sx $follower_y
        } else {
            lappend strips $sx
        }
    }
    land $out $x $follower_y $strips follower $x
    set gap [expr {$index < 4 ? $x - $pitch / 2 : $x + $pitch / 2}]
    rise ${gate}_[expr {$index < 4 ? "left" : "right"}] $x $follower_y 2.55 $gap
}

# follower dummies, two fingers on the ring at each row end
set dummy [device sg13_lv_nmos w 5 l 0.13 nf 2 guard 0 conn_gates 1 topc 1 botc 0 viagate 0]
foreach side {-1 1} {
    set x [expr {$side * 25.50}]
    place $dummy $x $follower_y
    expect_size 1.32 5.55
    rect m1 [expr {$x - 0.66}] [expr {$follower_y - 2.525}] [expr {$x + 0.66}] [expr {$follower_y + 2.705}]
    lassign [lsort -real [list [expr {$x + $side * 0.5}] [expr {$side * 27.08}]]] x1 x2
    rect m1 $x1 [expr {$follower_y - 1.0}] $x2 [expr {$follower_y + 1.0}]
}

# sinks, ten-finger units: A B B A
# Odd stripes are drains to the outputs, even stripes sources on vss.
set unit [device sg13_lv_nmos w 5 l 0.5 nf 10 guard 0 conn_gates 1 topc 0 botc 1 viagate 0 \
    diffcov 20 viasrc 20 viadrn 20]
set pitch 9.82
# A sink of the far track's net links at x, the right A unit off its centre
# to clear the follower drop above it.
foreach {index side link} {0 A {} 1 B -4.91 2 B {} 3 A 12.30} {
    set x [expr {($index - 1.5) * $pitch}]
    place $unit $x $sink_y
    expect_size 9.1 5.55
    set out [expr {$side eq "A" ? "outp" : "outn"}]
    set strips {}
    for {set stripe 0} {$stripe <= 10} {incr stripe} {
        set sx [expr {$x - 4.4 + 0.88 * $stripe}]
        if {$stripe % 2 == 0} {
            tap vss $sx [expr {$sink_y + 0.1}]
        } else {
            lappend strips $sx
        }
    }
    land $out $x [expr {$sink_y + 0.1}] $strips sink $link
    set gap [expr {$index < 2 ? $x - $pitch / 2 : $x + $pitch / 2}]
    take_off $x $sink_y 4.4 $gap
}

# sink dummies, taken to vss from their middle stripe
set dummy [device sg13_lv_nmos w 5 l 0.5 nf 2 guard 0 conn_gates 1 topc 0 botc 1 viagate 0]
foreach side {-1 1} {
    set x [expr {$side * 21.03}]
    place $dummy $x $sink_y
    expect_size 2.06 5.55
    rect m1 [expr {$x - 1.03}] [expr {$sink_y - 2.705}] [expr {$x + 1.03}] [expr {$sink_y + 2.525}]
    tap vss $x [expr {$sink_y - 2.375}]
}

# power-down shunts beyond the sink dummies, source on the ring
set shunt [device sg13_lv_nmos w 1 l 0.13 nf 1 guard 0 conn_gates 1 topc 0 botc 1 viagate 0]
foreach side {-1 1} out {outp outn} {
    set x [expr {$side * 23.19}]
    place $shunt $x $sink_y
    expect_size 0.81 1.55
    tap bottom_[expr {$side < 0 ? "left" : "right"}] [expr {$x - $side * 0.255}] [expr {$sink_y + 0.565}]
    lassign [lsort -real [list [expr {$x + $side * 0.2}] [expr {$side * 27.08}]]] x1 x2
    rect m1 $x1 [expr {$sink_y - 0.3}] $x2 [expr {$sink_y + 0.5}]
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.15}] [expr {$sink_y - 0.95}] [expr {$x + 0.15}] [expr {$sink_y - 0.65}]
    }
    rect via1 [expr {$x - 0.10}] [expr {$sink_y - 0.90}] [expr {$x + 0.10}] [expr {$sink_y - 0.70}]
    tap enb $x [expr {$sink_y - 0.95}] 0.15
}

# substrate ring around both rows, tied down to the vss rail
box values -27.0 -14.7 27.0 3.4
sg13g2::guard_ring_draw psc psd
foreach x {-25.5 0.0 25.5} {
    rect m1 [expr {$x - 0.2}] -14.9 [expr {$x + 0.2}] -14.5
    rect via1 [expr {$x - 0.1}] -14.8 [expr {$x + 0.1}] -14.6
    rect m2 [expr {$x - 0.2}] -14.9 [expr {$x + 0.2}] -14.5
    tap vss $x -14.9
}

dict for {name span} $bus {
    lassign $span y1 y2 x1 x2
    rect m3 $x1 $y1 $x2 $y2
}

# vdd down both sides from the rail to the drain bus
lassign [dict get $bus vdd] y1 y2
foreach x [list $left [expr {$right - 2.0}]] {
    rect m4 $x $y1 [expr {$x + 2.0}] $top
    rect via3 $x $y1 [expr {$x + 2.0}] $y2
    rect via3 $x 38.50 [expr {$x + 2.0}] $top
}

# gate bias resistors: D A B D
set resistor [device rppd w 0.5 l 20 bar 0 guard 0]
set resistor_y 23.2
foreach index {0 1 2 3} gate {{} gfp gfn {}} {
    set x [expr {($index - 1.5) * 1.5}]
    place $resistor $x $resistor_y
    expect_size 0.5 20.86
    tap vbf $x [expr {$resistor_y + 10.425}] 0.18
    set pad_bottom [expr {$resistor_y - 10.50}]
    set pad_top [expr {$resistor_y - 9.98}]
    rect m2 [expr {$x - 0.25}] $pad_bottom [expr {$x + 0.25}] $pad_top
    if {$gate eq ""} {
        # dummy: both terminals joined on its outer side
        set side [expr {$x < 0 ? -1 : 1}]
        lassign [lsort -real [list [expr {$x + $side * 0.15}] [expr {$x + $side * 0.75}]]] x1 x2
        rect m1 $x1 [expr {$resistor_y - 10.385}] $x2 [expr {$resistor_y + 10.385}]
        continue
    }
    # Metal4 down to the upper gate track, and on for gfp to its lower track
    # on the right half
    stack 2 3 [expr {$x - 0.25}] $pad_bottom [expr {$x + 0.25}] $pad_top
    set half [expr {$x < 0 ? "left" : "right"}]
    lassign [dict get $gate_track ${gate}_$half] y1 y2
    set leg_bottom $y1
    rect via4 [expr {$x - 0.20}] [expr {$y1 + 0.05}] [expr {$x + 0.20}] [expr {$y2 - 0.05}]
    if {$gate eq "gfp"} {
        lassign [dict get $gate_track gfp_right] y1 y2
        set leg_bottom $y1
        rect via4 [expr {$x - 0.20}] [expr {$y1 + 0.05}] [expr {$x + 0.20}] [expr {$y2 - 0.05}]
    }
    rect m4 [expr {$x - 0.25}] $leg_bottom [expr {$x + 0.25}] $pad_top
}

# gfn across the centre line, from its lower track on the left to its upper
# track on the right: Metal3 under the gfp leg, then Metal4 up
lassign [dict get $gate_track gfn_left] y1 y2
lassign [dict get $gate_track gfn_right] y3 y4
rect m3 -1.80 $y1 1.80 $y2
rect m4 -1.80 [expr {$y2 - 0.50}] -1.50 $y2
stack 3 4 -1.75 [expr {$y1 + 0.05}] -1.55 [expr {$y2 - 0.05}]
rect m4 1.50 $y1 1.80 $y4
rect via3 1.55 [expr {$y1 + 0.05}] 1.75 [expr {$y2 - 0.05}]
rect via4 1.55 [expr {$y3 + 0.05}] 1.75 [expr {$y4 - 0.05}]

dict for {name span} $gate_track {
    lassign $span y1 y2 x1 x2
    rect m5 $x1 $y1 $x2 $y2
}

# coupling capacitors, bottom plate up to the drain pin and top plate down to
# the upper gate track
set cap [device cap_cmim w 26 l 26]
set cap_x 17.1
foreach side {-1 1} {
    set x [expr {$side * $cap_x}]
    place $cap $x $resistor_y
    expect_size 27.2 27.2

    rect m5 [expr {$x - 1.0}] 36.60 [expr {$x + 1.0}] $top
    rect m4 [expr {$x - 1.0}] 39.50 [expr {$x + 1.0}] $top
    rect via4 [expr {$x - 1.0}] 39.50 [expr {$x + 1.0}] $top

    # Metal5 stays 0.6 um clear of the bottom plate at y = 9.6
    rect m6 [expr {$x - 1.0}] 7.60 [expr {$x + 1.0}] 10.60
    rect m5 [expr {$x - 1.0}] 7.60 [expr {$x + 1.0}] 9.00
    rect via5 [expr {$x - 0.5}] 8.05 [expr {$x + 0.5}] 8.85
}

# outputs down to the bottom edge, each strap landing on the bottom track of
# its side
foreach side {-1 1} half {left right} {
    set x [expr {$side * $cap_x}]
    lassign [dict get $bus bottom_$half] y1 y2
    rect m4 [expr {$x - 0.75}] $bottom [expr {$x + 0.75}] $y2
    rect via3 [expr {$x - 0.75}] [expr {$y1 + 0.06}] [expr {$x + 0.75}] [expr {$y2 - 0.06}]
}

# outputs across the centre line: outp from the bottom left track to the top
# right one on Metal4, outn from the top left track over it on Metal5 to the
# bottom right one
lassign [dict get $bus top_left] y3 y4
lassign [dict get $bus bottom_left] y1 y2
rect m4 -0.70 $y1 -0.20 $y4
rect via3 -0.70 [expr {$y3 + 0.06}] -0.20 [expr {$y4 - 0.06}]
rect via3 -0.70 [expr {$y1 + 0.06}] -0.20 [expr {$y2 - 0.06}]
foreach x1 {-1.40 0.20} y [list $y3 $y1] {
    rect m4 $x1 $y [expr {$x1 + 0.40}] [expr {$y + 1.0}]
    stack 3 4 [expr {$x1 + 0.05}] [expr {$y + 0.06}] [expr {$x1 + 0.35}] [expr {$y + 0.94}]
}
rect m5 -1.40 [expr {$y3 + 0.25}] 0.60 [expr {$y4 - 0.25}]
rect m5 0.20 $y1 0.60 [expr {$y4 - 0.25}]

# ports
pin vdd m3 $left 38.50 $right $top
pin vss m3 $left $bottom $right -17.00
pin drp m4 [expr {-$cap_x - 1.0}] 39.50 [expr {-$cap_x + 1.0}] $top
pin drn m4 [expr {$cap_x - 1.0}] 39.50 [expr {$cap_x + 1.0}] $top
pin vbf m3 $left 37.40 [expr {$left + 0.8}] 37.90
pin nbias m3 $left -15.70 [expr {$left + 0.8}] -15.20
pin outp m4 [expr {-$cap_x - 0.75}] $bottom [expr {-$cap_x + 0.75}] [expr {$bottom + 0.8}]
pin outn m4 [expr {$cap_x - 0.75}] $bottom [expr {$cap_x + 0.75}] [expr {$bottom + 0.8}]
pin enb m3 $left -16.60 [expr {$left + 0.8}] -16.10

file mkdir build/gds
gds write build/gds/sf_buffer.gds
quit -noprompt
