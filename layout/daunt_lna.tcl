source layout/procs.tcl

# The blocks are read back from their own GDS as they stand, so the top cell
# changes none of them.
gds readonly true
foreach block {lna_core gain_switch sf_buffer casc_bias cgm_bias} {
    gds read build/gds/$block.gds
}
load daunt_lna -silent

# placements, each of the block's own origin
# The core sits at the origin, with the gain switch and the buffer above it
# on the centre line, the buffer flipped so that its drain pins face down.
# Below the core, a channel of bias tracks, then the two bias blocks side by
# side, the cascode bias flipped so that its en and enb pins face up.
set gain_bottom 24.0
set gain_top [expr {$gain_bottom + 56.6}]
set buffer_y [expr {$gain_top + 6.0 + 40.5}]
set cgm_x 27.37
set cgm_top -85.0
set cgm_y [expr {$cgm_top - 114.67}]
set casc_x -52.8
set casc_y [expr {$cgm_y + 44.4}]

proc place_block {cell x y {orientation 0}} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0
}

place_block lna_core 0 0
place_block gain_switch 0 $gain_bottom
place_block sf_buffer 0 $buffer_y v
place_block cgm_bias $cgm_x $cgm_y
place_block casc_bias $casc_x $casc_y v
box values 0 0 0 0

# pins of the blocks as placed
set gain_drain_x 21.0
set buffer_pin [expr {$buffer_y - 40.5}]
set casc_right [expr {$casc_x + 21.6}]
set casc_left [expr {$casc_x - 25.3}]

# stacked pads and vias from Metal first to Metal last on a square at (x, y)
proc landing {first last x y {size 0.6}} {
    set half [expr {$size / 2.0}]
    for {set level $first} {$level <= $last} {incr level} {
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $first} {$level < $last} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# straight wires, 0.4 um wide unless given
proc horizontal {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vertical {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}
proc via3_at {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# drains
# Each drain rises straight from the core's pin to the buffer's on
# TopMetal1, 2 um wide, over the gain switch, whose pin it meets on the way.
# The two sides are mirror images except where the core's pins differ.
foreach side {-1 1} core_pin {10.85 12.15} {
    set x [expr {$side * 17.0}]
    set core_x [expr {$side * 16.5}]
    rect via3 [expr {$core_x - 0.4}] [expr {$core_pin - 0.3}] [expr {$core_x + 0.4}] [expr {$core_pin + 0.3}]
    rect m4 [expr {min($core_x, $x) - 0.4}] [expr {$core_pin - 0.3}] [expr {max($core_x, $x) + 0.45}] 14.25
    rect m5 [expr {$x - 0.45}] 13.35 [expr {$x + 0.45}] 14.25
    rect via4 [expr {$x - 0.45}] 13.35 [expr {$x + 0.45}] 14.25
    top_via $x 13.8
    rect m6 [expr {$x - 1.0}] 13.0 [expr {$x + 1.0}] [expr {$buffer_pin - 2.2}]

    set gain_x [expr {$side * $gain_drain_x}]
    rect m4 [expr {min($gain_x, $x) - 0.45}] [expr {$gain_top - 0.8}] [expr {max($gain_x, $x) + 0.45}] [expr {$gain_top + 1.95}]
    rect m5 [expr {$x - 0.45}] [expr {$gain_top + 1.05}] [expr {$x + 0.45}] [expr {$gain_top + 1.95}]
    rect via4 [expr {$x - 0.45}] [expr {$gain_top + 1.05}] [expr {$x + 0.45}] [expr {$gain_top + 1.95}]
    top_via $x [expr {$gain_top + 1.5}]

    top_via $x [expr {$buffer_pin - 3.0}]
    rect m5 [expr {$x - 0.45}] [expr {$buffer_pin - 3.45}] [expr {$x + 0.45}] [expr {$buffer_pin - 2.55}]
    rect via4 [expr {$x - 0.45}] [expr {$buffer_pin - 3.45}] [expr {$x + 0.45}] [expr {$buffer_pin - 2.55}]
    rect m4 [expr {$x - 0.45}] [expr {$buffer_pin - 3.45}] [expr {$x + 0.45}] [expr {$buffer_pin + 1.0}]
}

# bias channel
# Each pin of the constant-gm bias rises on Metal4 to a Metal3 track of its
# own between the block and the core. The tracks run to the core's vb1, to
# Metal4 risers up the core's left side or down to the cascode bias, or to
# the pins at the left edge of the cell.
set edge -91.0
set names {trim2 trim1 trim0 vb1 icasc vbf nbias vb2 en enb}
set tracks {trim2 -84.5 trim1 -83.6 trim0 -82.7 en -81.8 icasc -80.9 enb -80.0 vbf -79.1 nbias -78.2 vb2 -77.3 vb1 -76.4}
set ends {trim2 -91.0 trim1 -91.0 trim0 -91.0 en -91.0 icasc -80.0 enb -43.4 vbf -41.2 nbias -42.1 vb2 -44.3 vb1 -29.4}
foreach name $names {
    set x [expr {$cgm_x - 4.95 + 0.9 * [lsearch $names $name]}]
    set y [dict get $tracks $name]
    vertical m4 $x [expr {$cgm_top - 0.4}] $y
    via3_at $x $y
    horizontal m3 $y $x [dict get $ends $name]
}

# vb1 to the core, and down to the cascode bias with vb2
vertical m4 0.0 -76.4 -73.6
via3_at 0.0 -76.4
via3_at 0.0 -73.6
foreach {name x pin} {vb1 -29.4 18.2 vb2 -28.0 20.6} {
    set track [dict get $tracks $name]
    set y [expr {$casc_y - $pin}]
    vertical m4 $x $track $y
    via3_at $x $track
    via3_at $x $y
    horizontal m3 $y [expr {$casc_right - 0.4}] $x
}

# vb2 up the core's left side to its pin
vertical m4 -44.3 -77.3 5.15
via3_at -44.3 -77.3
via3_at -44.3 5.15
horizontal m3 5.15 -44.3 -16.5

# icasc round the cascode bias to its left pin
set y [expr {$casc_y - 29.4}]
vertical m4 -80.0 -80.9 $y
via3_at -80.0 -80.9
via3_at -80.0 $y
horizontal m3 $y -80.0 [expr {$casc_left + 0.4}]

# en down to the cascode bias, enb from it up to the buffer
vertical m4 -45.0 -81.8 [expr {$casc_y - 0.4}]
via3_at -45.0 -81.8
set buffer_bias [list vbf -41.2 [expr {$buffer_y - 37.65}] nbias -42.1 [expr {$buffer_y + 15.45}] \
    enb -43.4 [expr {$buffer_y + 16.35}]]
foreach {name x y} $buffer_bias {
    set track [dict get $tracks $name]
    vertical m4 $x [expr {$name eq "enb" ? $casc_y - 0.4 : $track}] $y
    via3_at $x $track
    via3_at $x $y
    horizontal m3 $y $x -32.6
}

# lg from the left edge to the gain switch
horizontal m3 22.6 $edge 0.0
vertical m4 0.0 22.6 [expr {$gain_bottom + 0.4}]
via3_at 0.0 22.6

# supplies
# vdd trunks on Metal5 at the outer edges and vss trunks inside them, joined
# by the blocks' rails extended on Metal3 (the core's vdd on Metal2).
set bottom $cgm_y
set top [expr {$buffer_y + 19.0}]
foreach side {-1 1} {
    rect m5 [expr {$side > 0 ? 87.0 : -91.0}] $bottom [expr {$side > 0 ? 91.0 : -87.0}] $top
    rect m5 [expr {$side > 0 ? 82.0 : -86.0}] $bottom [expr {$side > 0 ? 86.0 : -82.0}] $top
}
proc rail {net layer y1 y2 left right} {
    set x [expr {$net eq "vdd" ? 89.0 : 84.0}]
    rect $layer [expr {$left eq "trunk" ? -$x - 2.0 : $left}] $y1 [expr {$right eq "trunk" ? $x + 2.0 : $right}] $y2
    set level [string index $layer end]
    foreach side {-1 1} end [list $left $right] {
        if {$end ne "trunk"} {
            continue
        }
        set centre [expr {$side * $x}]
        for {set index $level} {$index < 5} {incr index} {
            rect via$index [expr {$centre - 1.8}] $y1 [expr {$centre + 1.8}] $y2
            rect m[expr {$index + 1}] [expr {$centre - 2.0}] $y1 [expr {$centre + 2.0}] $y2
        }
    }
}

# The core's vdd rail is carried up clear of its dummy resistors' pads.
rect m2 -4.98 20.5 4.98 20.8
rail vdd m2 20.8 21.6 trunk trunk
rail vss m3 $gain_bottom [expr {$gain_bottom + 1.0}] trunk trunk
rail vdd m3 [expr {$gain_top - 1.0}] $gain_top trunk trunk
rail vdd m3 [expr {$buffer_y - 40.5}] [expr {$buffer_y - 38.5}] trunk trunk
rail vss m3 [expr {$buffer_y + 17.0}] $top trunk trunk
rail vdd m3 [expr {$cgm_top - 1.4}] $cgm_top trunk trunk
rail vss m3 $cgm_y [expr {$cgm_y + 1.4}] [expr {$cgm_x - 52.57}] trunk
rail vdd m3 [expr {$casc_y - 44.4}] [expr {$casc_y - 43.4}] trunk $casc_right
rail vss m3 [expr {$casc_y - 1.0}] $casc_y trunk $casc_right
rect m5 0.6 -75.8 1.3 -72.0
landing 3 5 0.95 -75.3 0.7
rail vss m3 -75.8 -74.8 trunk trunk

# inputs out to the edges on TopMetal1
rect m6 $edge 0.35 -38.2 4.3
rect m6 38.2 -4.2 [expr {-$edge}] -0.25

# ports
pin inp m6 $edge 0.35 [expr {$edge + 2.0}] 4.3
pin inn m6 [expr {-$edge - 2.0}] -4.2 [expr {-$edge}] -0.25
pin outp m4 -17.85 [expr {$buffer_y + 18.2}] -16.35 $top
pin outn m4 16.35 [expr {$buffer_y + 18.2}] 17.85 $top
foreach name {trim2 trim1 trim0 en} {
    set y [dict get $tracks $name]
    pin $name m3 $edge [expr {$y - 0.2}] [expr {$edge + 0.8}] [expr {$y + 0.2}]
}
pin lg m3 $edge 22.4 [expr {$edge + 0.8}] 22.8
pin vdd m5 -91.0 [expr {$top - 2.0}] -87.0 $top
pin vss m5 -86.0 [expr {$top - 2.0}] -82.0 $top

file mkdir build/gds
gds write build/gds/daunt_lna.gds
quit -noprompt
