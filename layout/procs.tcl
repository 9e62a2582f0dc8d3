proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc device {type args} {
    magic::gencell_makecell sg13g2::$type doports 0 {*}$args
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
}

# the routing below assumes the generators' present geometry
proc expect_size {width height} {
    lassign [box values] left bottom right top
    if {abs($right - $left - $width) > 0.001 || abs($top - $bottom - $height) > 0.001} {
        error "kit generator drew [expr {$right - $left}] x [expr {$top - $bottom}] um, not $width x $height um"
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# vias first..last stacked on one area
proc stack {first last x1 y1 x2 y2} {
    for {set level $first} {$level <= $last} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# TopVia1, kept 0.1 um inside Metal5 and 0.42 um inside TopMetal1
proc top_via {x y} {
    rect m5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect m6 [expr {$x - 0.80}] [expr {$y - 0.80}] [expr {$x + 0.80}] [expr {$y + 0.80}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Metal2 from an existing span y1..y2 at x to a bus of the
# script's own bus table, then Via2 across the bus
proc tap {name x y1 y2 {half 0.1}} {
    lassign [dict get $::bus $name] bottom top
    if {$bottom >= $y2} {
        rect m2 [expr {$x - $half}] $y2 [expr {$x + $half}] $top
    } elseif {$top <= $y1} {
        rect m2 [expr {$x - $half}] $bottom [expr {$x + $half}] $y1
    }
    rect via2 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}
