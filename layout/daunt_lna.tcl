source layout/procs.tcl

# The blocks are read back from their own GDS as they stand, so the top cell
# changes none of them.
gds readonly true
foreach block {lna_core gain_switch sf_buffer casc_bias cgm_bias} {
    gds read build/gds/$block.gds
}
load daunt_lna -silent

# block placements, each with the block's own origin
# The core sits at the origin. The gain switch and the buffer stand above it
# on the centre line, the buffer flipped so that its drain pins face down.
# The bias blocks sit below the core and to its left.
set gain_bottom 24.0
set gain_height 56.6
set buffer_y [expr {$gain_bottom + $gain_height + 6.0 + 40.5}]
set casc_x -81.6
set casc_y -70.0
set cgm_x -51.85
set cgm_y -334.87

# gain switch pins, from its drawing
set gain_drain_x 21.0
set gain_lg_x 0.0

proc place_block {cell x y {orientation 0}} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0
}

place_block lna_core 0 0
place_block gain_switch 0 $gain_bottom
place_block sf_buffer 0 $buffer_y v
place_block casc_bias $casc_x $casc_y
place_block cgm_bias $cgm_x $cgm_y
box values 0 0 0 0

# Metal3 to Metal5 stacked on a square of side size at (x, y)
proc landing {first last x y {size 0.6}} {
    set half [expr {$size / 2.0}]
    for {set level $first} {$level <= $last} {incr level} {
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $first} {$level < $last} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# straight wires, width 0.4 um unless given
proc horizontal {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vertical {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# drains
# Each drain rises straight from the core's pin to the buffer's on
# TopMetal1, 2 um wide, over the gain switch, whose pins it meets on the
# way. Both sides are mirror images except where the core's pins differ.
set gain_top [expr {$gain_bottom + $gain_height}]
set buffer_pin [expr {$buffer_y - 40.5}]
foreach side {-1 1} core_pin {10.85 12.15} {
    set x [expr {$side * 17.0}]
    set core_x [expr {$side * 16.5}]
    rect via3 [expr {$core_x - 0.4}] [expr {$core_pin - 0.3}] [expr {$core_x + 0.4}] [expr {$core_pin + 0.3}]
    rect m4 [expr {min($core_x, $x) - 0.4}] [expr {$core_pin - 0.3}] [expr {max($core_x, $x) + 0.45}] 14.25
    rect m5 [expr {$x - 0.45}] 13.35 [expr {$x + 0.45}] 14.25
    rect via4 [expr {$x - 0.45}] 13.35 [expr {$x + 0.45}] 14.25
    top_via $x 13.8
    rect m6 [expr {$x - 1.0}] 13.0 [expr {$x + 1.0}] [expr {$buffer_pin - 2.2}]

    # gain switch pin, then the buffer's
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

# bias channel under the core
# Each of the bias block's pins rises on Metal4 to a Metal3 track of its own
# between the block and the core. The tracks run left to the core's vb1,
# to a column of Metal4 risers beside the core, or to the pins at the left
# edge of the cell.
set cgm_top [expr {$cgm_y + 248.87}]
set cgm_pin_top [expr {$cgm_top - 0.18}]
set names {trim2 trim1 trim0 vb1 icasc vbf nbias vb2 en enb}
set tracks {trim2 -85.4 trim1 -84.5 trim0 -83.6 en -82.7 enb -81.8 icasc -80.9 vbf -80.0 nbias -79.1 vb2 -78.2 vb1 -77.3}
set pin_x [dict create]
foreach name $names {
    dict set pin_x $name [expr {$cgm_x + 47.80 + 0.9 * [lsearch $names $name]}]
}
set edge -130.0
set columns {vb1 -58.0 vb2 -57.0 vbf -54.0 nbias -53.0 enb -52.0 icasc -110.0}
set ends [dict merge $columns [dict create trim2 $edge trim1 $edge trim0 $edge en $edge enb -72.2]]
dict for {name y} $tracks {
    set x [dict get $pin_x $name]
    vertical m4 $x $cgm_pin_top $y
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    horizontal m3 $y $x [dict get $ends $name]
}
foreach {name x} [concat $columns {en -73.8 enb -72.2}] {
    set y [dict get $tracks $name]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# core vb1 and the replica's
horizontal m3 -77.3 [dict get $pin_x vb1] 0.0
vertical m4 0.0 -77.3 -73.6
foreach y {-77.3 -73.6} {
    rect via3 -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}]
}
vertical m4 -58.0 -77.3 [expr {$casc_y + 18.2}]
horizontal m3 [expr {$casc_y + 18.2}] [expr {$casc_x + 21.2}] -58.0
rect via3 -58.2 [expr {$casc_y + 18.0}] -57.8 [expr {$casc_y + 18.4}]

# vb2 to the cascode bias and up to the core's pin
vertical m4 -57.0 -78.2 5.15
horizontal m3 [expr {$casc_y + 20.6}] [expr {$casc_x + 21.2}] -57.0
rect via3 -57.2 [expr {$casc_y + 20.4}] -56.8 [expr {$casc_y + 20.8}]
horizontal m3 5.15 -57.0 -16.5
rect via3 -57.2 4.95 -56.8 5.35

# icasc round the far side of the cascode bias
vertical m4 -110.0 -80.9 [expr {$casc_y + 29.4}]
horizontal m3 [expr {$casc_y + 29.4}] -110.0 [expr {$casc_x - 24.9}]
rect via3 -110.2 [expr {$casc_y + 29.2}] -109.8 [expr {$casc_y + 29.6}]

# en and enb up to the cascode bias's bottom pins
foreach {name x} {en -73.8 enb -72.2} {
    vertical m4 $x [dict get $tracks $name] [expr {$casc_y + 0.4}]
}

# buffer bias up the column to the buffer's left pins, flipped with it
foreach {name x y} [list vbf -54.0 [expr {$buffer_y - 37.65}] nbias -53.0 [expr {$buffer_y + 15.45}] \
        enb -52.0 [expr {$buffer_y + 16.35}]] {
    vertical m4 $x [dict get $tracks $name] $y
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    horizontal m3 $y $x -32.6
}

# lg from the left edge to the gain switch
horizontal m3 22.6 $edge $gain_lg_x
vertical m4 $gain_lg_x 22.6 [expr {$gain_bottom + 0.4}]
rect via3 [expr {$gain_lg_x - 0.2}] 22.4 [expr {$gain_lg_x + 0.2}] 22.8

# supplies
# vdd trunks on Metal5 at the outer edges, vss trunks inside them, joined by
# each block's rails extended on Metal3 (the core's vdd on Metal2).
set bottom $cgm_y
set top [expr {$buffer_y + 19.0}]
foreach side {-1 1} {
    rect m5 [expr {$side > 0 ? 126.0 : -130.0}] $bottom [expr {$side > 0 ? 130.0 : -126.0}] $top
    rect m5 [expr {$side > 0 ? 120.0 : -124.0}] $bottom [expr {$side > 0 ? 124.0 : -120.0}] $top
}
proc rail {net layer y1 y2 left right} {
    set x [expr {$net eq "vdd" ? 128.0 : 122.0}]
    rect $layer [expr {$left < 0 ? -$x - 2.0 : $left}] $y1 [expr {$right > 0 ? $x + 2.0 : $right}] $y2
    set level [string index $layer end]
    foreach side {-1 1} {
        if {($side < 0 && $left >= 0) || ($side > 0 && $right <= 0)} {
            continue
        }
        set centre [expr {$side * $x}]
        for {set layer_index $level} {$layer_index < 5} {incr layer_index} {
            rect via$layer_index [expr {$centre - 1.8}] $y1 [expr {$centre + 1.8}] $y2
            rect m[expr {$layer_index + 1}] [expr {$centre - 2.0}] $y1 [expr {$centre + 2.0}] $y2
        }
    }
}
# the core's vdd rail is carried up clear of its dummy resistors' pads
rect m2 -4.98 20.5 4.98 20.8
rail vdd m2 20.8 21.6 -1 1
rail vdd m3 [expr {$gain_top - 1.0}] $gain_top -1 1
rail vss m3 $gain_bottom [expr {$gain_bottom + 1.0}] -1 1
rail vdd m3 [expr {$buffer_y - 40.5}] [expr {$buffer_y - 38.5}] -1 1
rail vss m3 [expr {$buffer_y + 17.0}] [expr {$buffer_y + 19.0}] -1 1
rail vdd m3 [expr {$casc_y + 43.4}] [expr {$casc_y + 44.4}] -1 [expr {$casc_x - 25.3}]
rail vss m3 $casc_y [expr {$casc_y + 1.0}] -1 [expr {$casc_x - 25.3}]
rail vdd m3 [expr {$cgm_top - 2.18}] [expr {$cgm_top - 0.18}] -1 1
rail vss m3 $cgm_y [expr {$cgm_y + 2.0}] -1 1
rect m5 0.6 -75.8 1.3 -72.0
landing 3 5 0.95 -75.3 0.7
rail vss m3 -75.8 -74.8 -1 1

# inputs out to the edges on TopMetal1
rect m6 $edge 0.35 -38.2 4.3
rect m6 38.2 -4.2 [expr {-$edge}] -0.25

# ports
pin inp m6 $edge 0.35 [expr {$edge + 2.0}] 4.3
pin inn m6 [expr {-$edge - 2.0}] -4.2 [expr {-$edge}] -0.25
pin outp m4 -17.85 [expr {$buffer_y + 18.2}] -16.35 [expr {$buffer_y + 19.0}]
pin outn m4 16.35 [expr {$buffer_y + 18.2}] 17.85 [expr {$buffer_y + 19.0}]
foreach name {trim2 trim1 trim0 en} {
    set y [dict get $tracks $name]
    pin $name m3 $edge [expr {$y - 0.2}] [expr {$edge + 0.8}] [expr {$y + 0.2}]
}
pin lg m3 $edge 22.4 [expr {$edge + 0.8}] 22.8
pin vdd m5 -130.0 [expr {$top - 2.0}] -126.0 $top
pin vss m5 -124.0 [expr {$top - 2.0}] -120.0 $top

file mkdir build/gds
gds write build/gds/daunt_lna.gds
quit -noprompt
