source layout/procs.tcl

# Every device is a kit generator cell with its stripes tapped straight up
# (or down, for nets written v:NAME) on Metal2 to a Metal3 track in the
# channel beside its row. The gate bar is tapped on the side away from the
# stripes. Nets whose spans in a channel do not overlap share a track. A net
# that reaches more than one channel, and every port, gets a Metal4 riser
# over the devices, near the middle of its taps or at its pin.

set track_pitch 0.56
set track_half 0.15
set riser_pitch 0.90
set riser_half 0.20
set track_gap 0.80
set group_gap 1.6
set row_pad 0.10
set ring_margin 0.40
set channel_pad 0.10
set rail_height 1.40
set ports {vdd vss trim2 trim1 trim0 vb1 icasc vbf nbias vb2 en enb}

load cgm_bias -silent
box values 0 0 0 0

# generator cells, one per size, with their bounding box
set made [dict create]
proc unit {type w l nf} {
    set key [list $type $w $l $nf]
    if {[dict exists $::made $key]} {
        return [dict get $::made $key]
    }
    switch $type {
        n  {set cell [device sg13_lv_nmos w $w l $l nf $nf guard 0 conn_gates 1 topc 0 botc 1 viagate 0]}
        p  {set cell [device sg13_lv_pmos w $w l $l nf $nf guard 0 conn_gates 1 topc 0 botc 1 viagate 0]}
        pt {set cell [device sg13_lv_pmos w $w l $l nf $nf guard 0 conn_gates 1 topc 1 botc 0 viagate 0]}
        nt {set cell [device sg13_lv_nmos w $w l $l nf $nf guard 0 conn_gates 1 topc 1 botc 0 viagate 0]}
        nx {set cell [device sg13_lv_nmos w $w l $l nf $nf guard 0 conn_gates 0 topc 0 botc 0 viagate 0]}
        px {set cell [device sg13_lv_pmos w $w l $l nf $nf guard 0 conn_gates 0 topc 0 botc 0 viagate 0]}
        r  {set cell [device rppd w $w l $l bar 0 guard 0]}
    }
    load $cell -silent
    select top cell
    set size [box values]
    select clear
    load cgm_bias -silent
    dict set ::made $key [list $cell $size]
    return [list $cell $size]
}

# groups of devices, each inside its own tap ring
# anchor: "c X" centres the packed group at X, "at" takes each item's own
# centre, "right" packs it beyond the riser column
set groups {}
proc group {row anchor bulk gap items} {
    lappend ::groups [dict create row $row anchor $anchor bulk $bulk gap $gap items $items]
}

proc repeat {count args} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result {*}$args
    }
    return $result
}

# rows from the bottom up
set rows {caps passives sums cascodes trim switches pmirror pcasc}

# decoupling on the vss rail, its stripes taken down straight onto the rail
group caps {c 0} vss 0.8 [list \
    [list xrep_cap nt 10 2 15 [repeat 16 v:vss] vb1] \
    [list xsink_cap nt 10 2 10 [repeat 11 v:vss] nbias] \
    [list xfol_cap nt 10 2 15 [repeat 16 v:vss] vbf]]

# resistors in series segments of about 12 um, with links (nets _*) joined
# on Metal2
proc series {name w l count first last prefix} {
    set nodes [list $first]
    for {set index 1} {$index < $count} {incr index} {
        lappend nodes _$prefix$index
    }
    lappend nodes $last
    set items {}
    for {set index 0} {$index < $count} {incr index} {
        set a [lindex $nodes $index]
        set b [lindex $nodes [expr {$index + 1}]]
        lappend items [list $name r $w $l [expr {$index % 2 ? [list $b $a] : [list $a $b]}]]
    }
    return $items
}
group passives {c -37.5} vss 0.9 [concat \
    [series xref_res 2 12.1 2 degen vss r] \
    [list {xcn_rtop r 0.5 2.6 {cntop cnsrc}}] \
    [series xcn_rbot 0.5 11.92 5 cnsrc vss c] \
    [series xpcasc_res 0.5 10 8 vdd psource p] \
    [series xfol_res 0.5 12.25 2 fsrc vss f]]
group passives next vss 0.6 {
    {xpin_pull0 nx 0.15 10 1 {vss trim0} vdd}
    {xpin_pullen nx 0.15 10 1 {vss en} vdd}}

# nmos cascodes and diodes
set dcasc {}
for {set index 0} {$index <= 12} {incr index} {
    lappend dcasc [expr {$index % 2 ? "ngate" : "ndrain"}]
}
set wcasc {}
for {set index 0} {$index <= 32} {incr index} {
    lappend wcasc [expr {$index % 2 ? "pgate" : "wdrain"}]
}
group cascodes {c -23.5} vss 0.6 [list \
    {xsink_diode n 4 0.5 1 {vss nbias} nbias} \
    [list xref_dcasc n 5 1 12 $dcasc vcn] \
    [list xref_wcasc n 5 0.5 32 $wcasc vcn] \
    {xtrim_cascode n 5 0.5 4 {lsum psum lsum psum lsum} tgate} \
    {xtrim_level n 5 0.5 1 {tdiode tgate} tgate} \
    {xcn_diode n 6 1 1 {cntop vcn} vcn}]

# constant-gm pair: 64 fingers of xref_wide about the three diode fingers
# LVS drops a dummy only when all its terminals share one net, so the
# dummies are cells of their own rather than end fingers of a diffusion.
set wide {}
for {set index 0} {$index <= 32} {incr index} {
    lappend wide [expr {$index % 2 ? "wdrain" : "degen"}]
}
group cascodes next vss 0.5 [list \
    {xref_dummy n 3.75 0.13 1 {vss vss} vss} \
    [list xref_wide n 3.75 0.13 32 $wide ngate] \
    {xref_diode n 3.75 0.13 3 {vss ndrain vss ndrain} ngate} \
    [list xref_wide n 3.75 0.13 32 $wide ngate] \
    {xref_dummy n 3.75 0.13 1 {vss vss} vss}]

# trim legs and trim diode in 2u x 2u units, common centroid
set legs [dict create D {tdsw tdiode} F {tfsw lsum} L0 {t0sw lsum} L1 {t1sw lsum} L2 {t2sw lsum}]
set half {F D L2 F L1 F D F L2 F F}
set items [list {xtrim_dummy n 2 2 1 {vss vss} vss}]
foreach name [lreverse $half] {
    lappend items [list xtrim_$name n 2 2 1 [dict get $legs $name] tdiode]
}
foreach name {F L0} {
    lappend items [list xtrim_$name n 2 2 1 [dict get $legs $name] tdiode]
}
foreach name $half {
    lappend items [list xtrim_$name n 2 2 1 [lreverse [dict get $legs $name]] tdiode]
}
lappend items {xtrim_dummy n 2 2 1 {vss vss} vss}
group trim {c 0} vss 0.5 $items

# switches, start-up and power-down
group switches {c -25.3} vss 0.5 {
    {xpcasc_sink n 2 2 4 {pswitch pcascode pswitch pcascode pswitch} tdiode}
    {xstart_sense n 2 2 2 {vss sense vss} tdiode}
    {xpcasc_switch n 1 0.13 4 {vss pswitch vss pswitch vss} vdd}
    {xtrim_dsw n 1 0.13 4 {vss tdsw vss tdsw vss} vdd}
    {xtrim_fsw n 1 0.13 13 {vss tfsw vss tfsw vss tfsw vss tfsw vss tfsw vss tfsw vss tfsw} vdd}
    {xtrim_sw0 n 1 0.13 1 {vss t0sw} trim0}
    {xtrim_sw1 n 1 0.13 2 {vss t1sw vss} trim1}
    {xtrim_sw2 n 1 0.13 4 {vss t2sw vss t2sw vss} select2}
    {xpin_invn n 0.3 0.13 1 {vss select2} trim2}
    {xen_invn n 0.3 0.13 1 {vss enb} en}
    {xstart_inject n 1 0.13 1 {vss pgate} sense}
    {xoff_ngate n 1 0.13 1 {vss ngate} enb}
    {xoff_vcn n 0.5 0.13 1 {vss vcn} enb}
    {xoff_sense n 0.5 0.13 1 {vss sense} enb}
    {xoff_vb1 n 2 0.13 1 {vss vb1} enb}
    {xoff_vbf n 2 0.13 1 {vss vbf} enb}
    {xoff_nbias n 1 0.13 1 {vss nbias} enb}
    {xfol_diode n 0.5 2 1 {vss fturn} fturn}
    {xfol_drive n 0.5 2 1 {vss famp} fturn}}

group switches next vss 0.6 {
    {xfol_load n 0.5 10 1 {vss vbf} vbf}}

# pgate mirror: 2-finger units on shared vdd stripes about xtrim_feed
# Outer to inner each half holds one xfol_source finger, 15 units and one
# xcn_source finger. The single-finger nets sit at the diffusion ends,
# because every other drain stripe serves two fingers.
set mirror_net [dict create A amid B bmid S nmid F ffeed]
set mirror_units {B A A S A B A A F A S A B A A}
set pmirror {ffeed vdd}
foreach name [lreverse $mirror_units] {
    lappend pmirror [dict get $mirror_net $name] vdd
}
lappend pmirror cmid
group pmirror {c -1.5} vdd 0 [list \
    {xmirror_dummy p 6 0.85 1 {vdd vdd} vdd} \
    [list xmirror_left p 6 0.85 32 $pmirror pgate] \
    {xtrim_feed p 6 0.85 1 {vdd tgate} pgate} \
    [list xmirror_right p 6 0.85 32 [lreverse $pmirror] pgate] \
    {xmirror_dummy p 6 0.85 1 {vdd vdd} vdd}]

# psum mirror, one diffusion: 7 units, the two xcasc_source fingers on icasc
# in the middle, 7 units
set sum_units {Q Q Q R Q Q Q}
set smirror {vdd}
foreach name [lreverse $sum_units] {
    lappend smirror [expr {$name eq "R" ? "smid" : "rmid"}] vdd
}
set smirror [concat $smirror icasc [lreverse $smirror]]
group passives {c 27} vdd 0 [list \
    {xsum_dummy p 8 1 1 {vdd vdd} vdd} \
    [list xsum_mirror p 8 1 30 $smirror psum] \
    {xsum_dummy p 8 1 1 {vdd vdd} vdd}]

# pmos misc
group switches next vdd 0.5 {
    {xpin_invp p 0.6 0.13 1 {vdd select2} trim2}
    {xen_invp p 0.6 0.13 1 {vdd enb} en}
    {xoff_pgate p 1 0.13 1 {vdd pgate} en}
    {xoff_psum p 1 0.13 1 {vdd psum} en}
    {xoff_famp p 0.5 0.13 1 {vdd famp} en}
    {xfol_mirror p 2 0.5 1 {vdd famp} famp}
    {xfol_pass p 2 0.5 8 {vdd vbf vdd vbf vdd vbf vdd vbf vdd} famp}}
group switches next vss 0.6 {
    {xpin_pull1 nx 0.15 10 1 {vss trim1} vdd}}
# pass 1: generate, measure and pack
# placed: group index, name, type, cell, x of origin, bbox relative to origin
set placed {}
set stripe_x [dict create]
proc pack {} {
    set index 0
    foreach group $::groups {
        set cursor 0
        set items {}
        foreach item [dict get $group items] {
            set name [lindex $item 0]
            set type [lindex $item 1]
            if {$type eq "r"} {
                lassign $item name type w l nets
                set nf 1
                set gate {}
            } else {
                lassign $item name type w l nf nets gate at
            }
            lassign [unit $type $w $l $nf] cell size
            lassign $size left bottom right top
            if {[lindex [dict get $group anchor] 0] eq "at"} {
                set origin [expr {$at - ($left + $right) / 2.0}]
            } else {
                set origin [expr {$cursor - $left}]
                set cursor [expr {$origin + $right + [dict get $group gap]}]
            }
            lappend items [dict create name $name type $type w $w l $l nf $nf nets $nets \
                gate $gate cell $cell origin $origin size $size]
        }
        set low 1e9
        set high -1e9
        foreach item $items {
            lassign [dict get $item size] left bottom right top
            set low [expr {min($low, [dict get $item origin] + $left)}]
            set high [expr {max($high, [dict get $item origin] + $right)}]
        }
        set anchor [dict get $group anchor]
        switch [lindex $anchor 0] {
            c {set shift [expr {[lindex $anchor 1] - ($low + $high) / 2.0}]}
            at {set shift 0}
            next {set shift {}}
        }
        dict set group placed $items
        dict set group shift $shift
        dict set group low $low
        dict set group high $high
        lset ::groups $index $group
        incr index
    }
}

# stripe centres of an item, relative to the group
proc stripes {item} {
    lassign [dict get $item size] left bottom right top
    set nf [dict get $item nf]
    set margin [expr {[dict get $item type] in {n nx nt} ? 0.30 : 0.92}]
    set pitch [expr {($right - $left - $margin) / $nf}]
    set centre [expr {[dict get $item origin] + ($left + $right) / 2.0}]
    set result {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend result [expr {$centre + ($index - $nf / 2.0) * $pitch}]
    }
    return $result
}

pack

# cascode rows over the mirror units, column for column
proc group_stripes {row name} {
    foreach group $::groups {
        if {[dict get $group row] ne $row} {
            continue
        }
        foreach item [dict get $group placed] {
            if {[dict get $item name] eq $name} {
                set shift [dict get $group shift]
                return [lmap x [stripes $item] {expr {$x + $shift}}]
            }
        }
    }
    error "no item $name in row $row"
}

set cascode_net [dict create amid {xref_mcasc ngate} bmid {xref_pcasc pgate} \
    nmid {xsink_pcasc nbias} cmid {xcn_pcasc vcn} ffeed {xpcasc_dummy vdd} \
    rmid {xrep_pcasc vb1} smid {xtrim_scasc psum}]
proc cascode_items {row name width source first step} {
    set items {}
    set xs [group_stripes $row $name]
    for {set index $first} {$index < [llength $xs]} {incr index $step} {
        set net [lindex $source $index]
        if {![dict exists $::cascode_net $net]} {
            continue
        }
        lassign [dict get $::cascode_net $net] instance drain
        if {$drain eq "vdd"} {
            set nets {vdd vdd vdd}
        } else {
            set nets [list $drain v:$net $drain]
        }
        set gate [expr {$drain eq "vdd" ? "vdd" : "pcascode"}]
        lappend items [list $instance pt $width 0.25 2 $nets $gate [lindex $xs $index]]
    }
    return $items
}

set left_cascodes [cascode_items pmirror xmirror_left 6 $pmirror 0 2]
set right_cascodes [cascode_items pmirror xmirror_right 6 [lreverse $pmirror] 0 2]
group pcasc at vdd 0 [concat $left_cascodes $right_cascodes]
set sum_cascodes [cascode_items passives xsum_mirror 8 $smirror 1 2]
set sum_x [group_stripes passives xsum_mirror]
lappend sum_cascodes [list xscasc_dummy pt 8 0.25 2 {vdd vdd vdd} vdd [expr {[lindex $sum_x 1] - 2.76}]]
lappend sum_cascodes [list xscasc_dummy pt 8 0.25 2 {vdd vdd vdd} vdd [expr {[lindex $sum_x end-1] + 2.76}]]
group sums at vdd 0 $sum_cascodes
group sums {c -46.5} vss 0.6 {
    {xpin_pull2 nx 0.15 10 1 {vss trim2} vdd}}
group sums next vdd 0.5 {
    {xstart_pullup px 0.15 10 3 {vdd pull1 pull2 sense} vss}}

# xfol_turn keeps its own well on ffeed
group cascodes next ffeed 0.5 {
    {xfol_turn p 4 0.5 1 {ffeed fturn} fsrc}}

# replicas of the core and of the follower at the top edge
group pcasc next vss 0.5 {
    {xrep_dummy n 3.75 0.13 1 {vss vss} vss}
    {xrep_diode n 3.75 0.13 2 {vss rdrain vss} vb1}
    {xrep_cascode n 3.75 0.13 2 {rdrain vb1 rdrain} vb2}}
group pcasc next vss 0.5 {
    {xfol_sense n 5 0.13 1 {fsrc ffeed} vbf}}

# pcascode diode at the left end of its cascodes
group pcasc {c -49} vdd 0.5 {
    {xpcasc_diode p 6 0.25 1 {psource pcascode} pcascode}}
pack

# pass 2: taps, rings and channels
# A tap is {net x y direction group}, x relative to the group, y to the row.
proc item_taps {item index} {
    set taps {}
    lassign [dict get $item size] left bottom right top
    set origin [dict get $item origin]
    set type [dict get $item type]
    set centre_y [expr {($bottom + $top) / 2.0}]
    if {$type eq "r"} {
        set x [expr {$origin + ($left + $right) / 2.0}]
        lassign [dict get $item nets] upper lower
        lappend taps [list $upper $x [expr {$top - 0.19}] up $index]
        lappend taps [list $lower $x [expr {$bottom + 0.19}] down $index]
        return $taps
    }
    foreach x [stripes $item] net [dict get $item nets] {
        if {$net eq "-"} {
            continue
        }
        if {[string match v:* $net]} {
            lappend taps [list [string range $net 2 end] $x $centre_y down $index]
        } else {
            lappend taps [list $net $x $centre_y up $index]
        }
    }
    if {$type in {nx px}} {
        set xs [stripes $item]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            lappend taps [list [dict get $item gate] [expr {($a + $b) / 2.0}] [expr {$bottom - 0.85}] down $index poly]
        }
        return $taps
    }
    set x [expr {$origin + ($left + $right) / 2.0}]
    if {$type in {pt nt}} {
        lappend taps [list [dict get $item gate] $x [expr {$top + 0.15}] up $index gate]
    } else {
        lappend taps [list [dict get $item gate] $x [expr {$bottom - 0.15}] down $index gate]
    }
    return $taps
}

# ring box of a group relative to its shift and row
proc ring_box {group} {
    set low 1e9
    set high -1e9
    set bottom_y 1e9
    set top_y -1e9
    foreach item [dict get $group placed] {
        lassign [dict get $item size] left bottom right top
        set origin [dict get $item origin]
        set extra [expr {[dict get $item type] eq "r" ? 0.45 : 0.0}]
        set low [expr {min($low, $origin + $left - $extra)}]
        set high [expr {max($high, $origin + $right + $extra)}]
        set reach [expr {[dict get $item type] in {nx px} ? 1.10 : 0.30}]
        set bottom_y [expr {min($bottom_y, $bottom - $reach)}]
        set top_y [expr {max($top_y, $top + 0.30)}]
    }
    set m $::ring_margin
    return [list [expr {$low - $m}] [expr {$bottom_y - $m}] [expr {$high + $m}] [expr {$top_y + $m}]]
}

# a group anchored "next" follows the previous group of its row
set row_right [dict create]
set row_bulk [dict create]
set index 0
foreach group $groups {
    set row [dict get $group row]
    lassign [ring_box $group] left bottom right top
    if {[dict get $group anchor] eq "next"} {
        # two nwells on different nets need 0.62 um between them
        set gap [expr {[dict get $group bulk] ne "vss" && [dict get $row_bulk $row] ne "vss" ? 2.0 : $group_gap}]
        dict set group shift [expr {[dict get $row_right $row] + $gap - $left}]
        lset groups $index $group
    }
    dict set row_right $row [expr {$right + [dict get $group shift]}]
    dict set row_bulk $row [dict get $group bulk]
    incr index
}

set taps {}
set index 0
foreach group $groups {
    foreach item [dict get $group placed] {
        lappend taps {*}[item_taps $item $index]
    }
    lassign [ring_box $group] left bottom right top
    lappend taps [list [dict get $group bulk] $left $top up $index ring]
    incr index
}

# channel c lies below row c; up-taps of row r land in channel r + 1
proc row_index {row} {
    return [lsearch -exact $::rows $row]
}
set channel_nets [dict create]
foreach tap $taps {
    lassign $tap net x y direction index
    if {[string match _* $net]} {
        continue
    }
    set row [row_index [dict get [lindex $groups $index] row]]
    set channel [expr {$direction eq "up" ? $row + 1 : $row}]
    dict lappend channel_nets $channel [list $net $direction]
}
dict for {channel pairs} $channel_nets {
    foreach pair $pairs {
        dict lappend net_channels [lindex $pair 0] $channel
    }
}

set risers {}
foreach net $ports {
    lappend risers $net
}
foreach net [lsort [dict keys $net_channels]] {
    if {$net ni $risers && [llength [lsort -unique [dict get $net_channels $net]]] > 1} {
        lappend risers $net
    }
}

# absolute x of every tap, by net
set tap_x [dict create]
foreach tap $taps {
    lassign $tap net x y direction index
    if {[string match _* $net]} {
        continue
    }
    dict lappend tap_x $net [expr {$x + [dict get [lindex $groups $index] shift]}]
}

# risers on a grid over the block, each as near the middle of its taps as
# the risers already placed let it, ports first at their pins
set top_channel [expr {[llength $rows] + 1}]
set riser_x [dict create]
set riser_used [dict create]
proc riser_range {net} {
    set channels [dict get $::net_channels $net]
    set low [tcl::mathfunc::min {*}$channels]
    set high [tcl::mathfunc::max {*}$channels]
    if {$net eq "vss"} {
        set low -1
    }
    if {$net in $::ports} {
        set high $::top_channel
    }
    return [list $low $high]
}
proc riser_free {slot low high} {
    if {![dict exists $::riser_used $slot]} {
        return 1
    }
    foreach range [dict get $::riser_used $slot] {
        lassign $range a b
        if {$low <= $b && $a <= $high} {
            return 0
        }
    }
    return 1
}
set pin_slot [expr {-([llength $ports] - 3) / 2.0 - 1}]
foreach net $risers {
    lassign [riser_range $net] low high
    if {$net in $ports && $net ni {vdd vss}} {
        set slot $pin_slot
        set pin_slot [expr {$pin_slot + 1}]
    } else {
        set xs [lsort -real [dict get $tap_x $net]]
        set want [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $riser_pitch - 0.5) + 0.5}]
        for {set step 0} {$step < 400} {incr step} {
            set slot [expr {$want + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            if {[riser_free $slot $low $high]} {
                break
            }
        }
    }
    if {![riser_free $slot $low $high]} {
        error "riser of $net meets another at slot $slot"
    }
    dict lappend riser_used $slot [list $low $high]
    dict set riser_x $net [expr {$slot * $riser_pitch}]
}

proc by_left {spans a b} {
    return [expr {[lindex [dict get $spans $a] 0] < [lindex [dict get $spans $b] 0] ? -1 : 1}]
}

# tracks, taken in the order up-only nets, nets both ways, down-only nets,
# each from the left
# A net goes on the lowest track that is clear along its span and above
# every net whose down-tap meets one of its up-taps, so nets whose spans do
# not overlap share a track.
set tracks [dict create]
set track_of [dict create]
for {set channel 0} {$channel <= [llength $rows]} {incr channel} {
    set ups {}
    set downs {}
    if {[dict exists $channel_nets $channel]} {
        foreach pair [dict get $channel_nets $channel] {
            lassign $pair net direction
            if {$direction eq "up"} {
                lappend ups $net
            } else {
                lappend downs $net
            }
        }
    }
    set ups [lsort -unique $ups]
    set downs [lsort -unique $downs]
    set classes [list [list] [list] [list]]
    foreach net [lsort -unique [concat $ups $downs]] {
        set class [expr {$net ni $downs ? 0 : ($net in $ups ? 1 : 2)}]
        lset classes $class [concat [lindex $classes $class] [list $net]]
    }

    # tap pairs closer than Metal2 allows fix which of two nets lies lower
    set channel_taps {}
    foreach tap $taps {
        lassign $tap net x y direction index
        if {[string match _* $net]} {
            continue
        }
        set group [lindex $groups $index]
        set row [row_index [dict get $group row]]
        if {($direction eq "up" ? $row + 1 : $row) == $channel} {
            lappend channel_taps [list $net [expr {$x + [dict get $group shift]}] $direction]
        }
    }
    set below [dict create]
    foreach net [concat {*}$classes] {
        dict set below $net {}
    }
    foreach first $channel_taps {
        lassign $first net x direction
        foreach second $channel_taps {
            lassign $second other ox odirection
            if {$other eq $net || abs($ox - $x) >= 0.41 || $direction ne "up" || $odirection ne "down"} {
                continue
            }
            dict lappend below $other $net
        }
    }
    set spans [dict create]
    foreach net [concat {*}$classes] {
        set xs {}
        foreach tap $channel_taps {
            if {[lindex $tap 0] eq $net} {
                lappend xs [lindex $tap 1]
            }
        }
        if {[dict exists $riser_x $net]} {
            lappend xs [dict get $riser_x $net]
        }
        dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set order {}
    foreach class $classes {
        foreach net [lsort -command [list by_left $spans] $class] {
            lappend order $net
        }
    }
    set count 0
    set occupied {}
    set placed_nets [dict create]
    while {[llength $order]} {
        set found -1
        for {set index 0} {$index < [llength $order]} {incr index} {
            set net [lindex $order $index]
            set ready 1
            foreach other [dict get $below $net] {
                if {![dict exists $placed_nets $other]} {
                    set ready 0
                }
            }
            if {$ready} {
                set found $index
                break
            }
        }
        if {$found < 0} {
            error "channel $channel: nets that must lie below each other: $order"
        }
        set net [lindex $order $found]
        set order [lreplace $order $found $found]
        set floor 0
        foreach other [dict get $below $net] {
            set floor [expr {max($floor, [dict get $placed_nets $other] + 1)}]
        }
        lassign [dict get $spans $net] low high
        for {set track $floor} {1} {incr track} {
            set free 1
            foreach used $occupied {
                lassign $used used_track used_low used_high
                if {$used_track == $track && $low < $used_high + $track_gap && $used_low < $high + $track_gap} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
        }
        lappend occupied [list $track $low $high]
        dict set placed_nets $net $track
        dict set track_of $channel $net $track
        set count [expr {max($count, $track + 1)}]
    }
    dict set tracks $channel $count
}

# row heights and channel heights, bottom up
proc row_extent {row} {
    set low 1e9
    set high -1e9
    foreach group $::groups {
        if {[dict get $group row] eq $row} {
            lassign [ring_box $group] left bottom right top
            set low [expr {min($low, $bottom - $::row_pad)}]
            set high [expr {max($high, $top + $::row_pad)}]
        }
    }
    return [list $low $high]
}
set row_y [dict create]
set track_y [dict create]
set y [expr {$rail_height + 0.1}]
for {set channel 0} {$channel <= [llength $rows]} {incr channel} {
    if {$channel == 0 && [dict keys [dict get $track_of 0]] eq "vss"} {
        # the rail itself is the only track below the decoupling
        dict set track_y 0 vss [expr {$rail_height / 2.0}]
        set y $rail_height
    } else {
        set y [expr {$y + $channel_pad}]
        if {[dict exists $track_of $channel]} {
        dict for {net track} [dict get $track_of $channel] {
                dict set track_y $channel $net [expr {$y + $track_half + $track * $track_pitch}]
            }
        }
        set y [expr {$y + [dict get $tracks $channel] * $track_pitch + $channel_pad}]
    }
    if {$channel < [llength $rows]} {
        set row [lindex $rows $channel]
        lassign [row_extent $row] low high
        dict set row_y $row [expr {$y - $low}]
        set y [expr {$y - $low + $high}]
    }
}
set block_top [expr {$y + 0.1 + $rail_height}]
set block_left 1e9
set block_right -1e9
foreach group $groups {
    lassign [ring_box $group] left bottom right top
    set edge [expr {[dict get $group bulk] eq "vss" ? 0.3 : 0.7}]
    set block_left [expr {min($block_left, $left + [dict get $group shift] - $edge)}]
    set block_right [expr {max($block_right, $right + [dict get $group shift] + $edge)}]
}
foreach x [dict values $riser_x] {
    set block_left [expr {min($block_left, $x - 1.0)}]
    set block_right [expr {max($block_right, $x + 1.0)}]
}

# pass 3: draw
set index 0
foreach group $groups {
    set shift [dict get $group shift]
    set y0 [dict get $row_y [dict get $group row]]
    foreach item [dict get $group placed] {
        place [dict get $item cell] [expr {[dict get $item origin] + $shift}] $y0

        # Metal1 of narrow fingers' stripes raised to the minimum area
        if {[dict get $item type] ne "r" && [dict get $item w] < 0.5} {
            lassign [dict get $item size] left bottom right top
            set centre [expr {$y0 + ($bottom + $top) / 2.0}]
            foreach x [stripes $item] {
                set x [expr {$x + $shift}]
                rect m1 [expr {$x - 0.15}] $centre [expr {$x + 0.15}] [expr {$centre + 0.40}]
            }
        }
    }

    # tap ring, in an nwell for pmos
    lassign [ring_box $group] left bottom right top
    set box [list [expr {$left + $shift}] [expr {$bottom + $y0}] [expr {$right + $shift}] [expr {$top + $y0}]]
    if {[dict get $group bulk] eq "vss"} {
        box values {*}$box
        sg13g2::guard_ring_draw psc psd
    } else {
        lassign $box x1 y1 x2 y2
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
        box values {*}$box
        sg13g2::guard_ring_draw nsc nsd
    }
    incr index
}

# gate pads, ring pads and resistor links
set links [dict create]
foreach tap $taps {
    lassign $tap net x y direction index kind
    set group [lindex $groups $index]
    set x [expr {$x + [dict get $group shift]}]
    set y [expr {$y + [dict get $row_y [dict get $group row]]}]
    if {$kind eq "gate"} {
        set edge [expr {$direction eq "up" ? $y - 0.15 : $y + 0.15}]
        set far [expr {$direction eq "up" ? $edge + 0.30 : $edge - 0.30}]
        set bar [expr {$direction eq "up" ? $edge - 0.23 : $edge + 0.23}]
        rect m1 [expr {$x - 0.15}] [expr {min($far, $bar)}] [expr {$x + 0.15}] [expr {max($far, $bar)}]
        rect m2 [expr {$x - 0.15}] [expr {min($far, $edge)}] [expr {$x + 0.15}] [expr {max($far, $edge)}]
        rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    } elseif {$kind eq "poly"} {
        # The generator's own gate contact on a 0.15 um finger lies 0.12 um
        # from the source and drain Metal1, so these fingers are drawn
        # without it and contacted here, 0.45 um below the gate.
        rect poly [expr {$x - 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2}] [expr {$y + 1.15}]
        box values $x [expr {$y + 0.40}] $x [expr {$y + 0.40}]
        sg13g2::draw_contact 0.16 0.16 0.07 0.05 0.16 poly pc m1
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.55}]
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    } elseif {$kind eq "ring"} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    }
    if {[string match _* $net]} {
        dict lappend links $net [list $x $y]
    }
}
foreach {net ends} $links {
    lassign [lindex $ends 0] x1 y1
    lassign [lindex $ends 1] x2 y2
    if {abs($y1 - $y2) > 0.001} {
        error "link $net joins pads at different heights"
    }
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y1 - 0.185}] [expr {max($x1, $x2) + 0.2}] [expr {$y1 + 0.185}]
}

# Metal2 taps to their tracks
set spans [dict create]
set vias [dict create]
set vertical {}
foreach tap $taps {
    lassign $tap net x y direction index kind
    if {[string match _* $net]} {
        continue
    }
    set group [lindex $groups $index]
    set row [row_index [dict get $group row]]
    set x [expr {$x + [dict get $group shift]}]
    set y [expr {$y + [dict get $row_y [dict get $group row]]}]
    set channel [expr {$direction eq "up" ? $row + 1 : $row}]
    set ty [dict get $track_y $channel $net]
    set end [expr {$direction eq "up" ? $ty + $track_half : $ty - $track_half}]
    rect m2 [expr {$x - 0.10}] [expr {min($y, $end)}] [expr {$x + 0.10}] [expr {max($y, $end)}]
    # two taps of one net too close for two vias share the first via
    set near {}
    if {[dict exists $vias $channel,$net]} {
        foreach other [dict get $vias $channel,$net] {
            if {abs($other - $x) < 0.45} {
                set near $other
            }
        }
    }
    if {$near eq ""} {
        rect via2 [expr {$x - 0.10}] [expr {$ty - $track_half}] [expr {$x + 0.10}] [expr {$ty + $track_half}]
        dict lappend vias $channel,$net $x
    } else {
        rect m2 [expr {min($x, $near) - 0.15}] [expr {$ty - $track_half}] [expr {max($x, $near) + 0.15}] [expr {$ty + $track_half}]
    }
    dict lappend spans $channel,$net $x
    lappend vertical [list $net $x [expr {min($y, $end)}] [expr {max($y, $end)}] $direction [dict get $group row]]
}

# two taps of different nets closer than Metal2 allows must not overlap in y
set sorted [lsort -real -index 1 $vertical]
set clashes 0
for {set i 0} {$i < [llength $sorted]} {incr i} {
    lassign [lindex $sorted $i] net x y1 y2
    for {set j [expr {$i + 1}]} {$j < [llength $sorted]} {incr j} {
        lassign [lindex $sorted $j] other ox oy1 oy2
        if {$ox - $x >= 0.41} {
            break
        }
        if {$other ne $net && $oy1 < $y2 + 0.21 && $y1 < $oy2 + 0.21} {
            puts "clash: [lindex $sorted $i] with [lindex $sorted $j]"
            incr clashes
        }
    }
}
if {$clashes} {
    error "$clashes taps of different nets meet"
}

# tracks, risers and rails
set riser_span [dict create]
set metal4 {}
dict for {key xs} $spans {
    lassign [split $key ,] channel net
    set ty [dict get $track_y $channel $net]
    if {[dict exists $riser_x $net]} {
        lappend xs [dict get $riser_x $net]
        dict lappend riser_span $net $ty
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    rect m3 $x1 [expr {$ty - $track_half}] $x2 [expr {$ty + $track_half}]
}
rect m3 $block_left 0 $block_right $rail_height
rect m3 $block_left [expr {$block_top - $rail_height}] $block_right $block_top
dict for {net x} $riser_x {
    set ys [dict get $riser_span $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set bottom [expr {$y1 - $track_half}]
    set top [expr {$y2 + $track_half}]
    if {$net eq "vss"} {
        set bottom 0.3
    } elseif {$net in $ports} {
        set top $block_top
    }
    rect m4 [expr {$x - $riser_half}] $bottom [expr {$x + $riser_half}] $top
    lappend metal4 [list $net [expr {$x - $riser_half}] $bottom [expr {$x + $riser_half}] $top]
    foreach y $ys {
        rect via3 [expr {$x - $riser_half}] [expr {$y - $track_half}] [expr {$x + $riser_half}] [expr {$y + $track_half}]
    }
    if {$net eq "vss"} {
        rect via3 [expr {$x - $riser_half}] 0.3 [expr {$x + $riser_half}] 1.1
    } elseif {$net eq "vdd"} {
        rect via3 [expr {$x - $riser_half}] [expr {$block_top - 1.1}] [expr {$x + $riser_half}] [expr {$block_top - 0.3}]
    }
}

# supply straps
# The single Metal4 riser of vss and of vdd, with one via on each track,
# gave tens of ohms between the rails and the devices. Wire resistance then
# lifted vb1 by 16 mV, so Metal5 straps of each supply cross the block and
# land on every track of their net wherever Metal4 leaves room, and stand on
# the rails through via arrays.
set strap_width 4.0
set strap_pitch 5.0
set strap_count [expr {int(($block_right - $block_left - 1.0 + $strap_pitch - $strap_width) / $strap_pitch)}]
set strap_start [expr {($block_left + $block_right) / 2.0 - (($strap_count - 1) * $strap_pitch + $strap_width) / 2.0}]
set straps {}
for {set index 0} {$index < $strap_count} {incr index} {
    set x1 [expr {$strap_start + $index * $strap_pitch}]
    lappend straps [list [expr {$index % 2 ? "vdd" : "vss"}] $x1 [expr {$x1 + $strap_width}]]
}

# free stretches of Metal4 across x1..x2 at height y1..y2, for a pad of net
# A pad on a track must be 0.5 um long for the Metal4 minimum area.
proc metal4_free {net x1 x2 y1 y2} {
    set free [list [list $x1 $x2]]
    foreach shape $::metal4 {
        lassign $shape other a b c d
        if {$other eq $net || $d < $y1 - 0.3 || $b > $y2 + 0.3} {
            continue
        }
        set a [expr {$a - 0.3}]
        set c [expr {$c + 0.3}]
        set next {}
        foreach span $free {
            lassign $span low high
            if {$c <= $low || $a >= $high} {
                lappend next $span
                continue
            }
            if {$a > $low} {
                lappend next [list $low $a]
            }
            if {$c < $high} {
                lappend next [list $c $high]
            }
        }
        set free $next
    }
    return [lmap span $free {expr {[lindex $span 1] - [lindex $span 0] >= 0.5 ? $span : [continue]}}]
}

# degen bridge on TopMetal1
# xref_res stands 75 um left of the constant-gm row, and the degen tracks and
# riser between them put 60 ohm in series with it, which lowered the
# reference by 1.6 %. A TopMetal1 bridge from the middle of the row's degen
# track to the track above the resistor carries the current instead.
proc bridge_end {net channel centre reach} {
    set ty [dict get $::track_y $channel $net]
    set best {}
    foreach span [metal4_free $net [expr {$centre - $reach}] [expr {$centre + $reach}] \
            [expr {$ty - $::track_half}] [expr {$ty + $::track_half}]] {
        lassign $span a b
        if {$best eq "" || $b - $a > [lindex $best 1] - [lindex $best 0]} {
            set best $span
        }
    }
    if {$best eq "" || [lindex $best 1] - [lindex $best 0] < 1.2} {
        error "no room for the $net bridge in channel $channel"
    }
    lassign $best a b
    return [list [expr {max($a, $centre - $reach)}] $ty [expr {min($b, $centre + $reach)}]]
}
# The same holds for fsrc, between xfol_sense at the top right and xfol_res.
set res_x [tcl::mathfunc::min {*}[dict get $tap_x degen]]
set fol_x [tcl::mathfunc::max {*}[dict get $tap_x fsrc]]
set fol_res_x [tcl::mathfunc::min {*}[dict get $tap_x fsrc]]
set bridges [dict create \
    degen [list \
        [bridge_end degen [expr {[row_index passives] + 1}] [expr {$res_x + 1.0}] 1.0] \
        [bridge_end degen [expr {[row_index cascodes] + 1}] [dict get $riser_x degen] 1.0]] \
    fsrc [list \
        [bridge_end fsrc [expr {[row_index passives] + 1}] [expr {$fol_res_x + 1.0}] 1.0] \
        [bridge_end fsrc [expr {[row_index pcasc] + 1}] [expr {$fol_x - 1.0}] 1.0]]]
set holes {}
dict for {net ends} $bridges {
    foreach end $ends {
        lassign $end a ty b
        lappend holes [list [expr {$a - 0.6}] [expr {$ty - 1.2}] [expr {$b + 0.6}] [expr {$ty + 1.2}]]
        lappend metal4 [list $net [expr {$a - 0.6}] [expr {$ty - 1.2}] [expr {$b + 0.6}] [expr {$ty + 1.2}]]
    }
}

set landings 0
foreach strap $straps {
    lassign $strap net x1 x2
    rect m5 $x1 0 $x2 $block_top
    foreach hole $holes {
        box values {*}$hole
        erase m5
    }
    dict for {key xs} $spans {
        lassign [split $key ,] channel other
        if {$other ne $net} {
            continue
        }
        set ty [dict get $track_y $channel $net]
        if {[dict exists $riser_x $net]} {
            lappend xs [dict get $riser_x $net]
        }
        set low [expr {max($x1 + 0.1, [tcl::mathfunc::min {*}$xs] - 0.25)}]
        set high [expr {min($x2 - 0.1, [tcl::mathfunc::max {*}$xs] + 0.25)}]
        if {$high - $low < 0.4} {
            continue
        }
        foreach span [metal4_free $net $low $high [expr {$ty - $track_half}] [expr {$ty + $track_half}]] {
            lassign $span a b
            stack 3 4 $a [expr {$ty - $track_half}] $b [expr {$ty + $track_half}]
            incr landings
        }
    }
    if {$net eq "vss"} {
        set y1 0.2
        set y2 [expr {$rail_height - 0.2}]
    } else {
        set y1 [expr {$block_top - $rail_height + 0.2}]
        set y2 [expr {$block_top - 0.2}]
    }
    foreach span [metal4_free $net [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $y1 $y2] {
        lassign $span a b
        stack 3 4 $a $y1 $b $y2
    }
}
# degen rises at the resistor and then runs right, fsrc runs right at the
# resistor and then rises, so the two bridges do not cross
dict for {net ends} $bridges {
    foreach end $ends {
        lassign $end a ty b
        stack 3 4 $a [expr {$ty - $track_half}] $b [expr {$ty + $track_half}]
        rect m5 [expr {$a - 0.3}] [expr {$ty - 0.9}] [expr {$b + 0.3}] [expr {$ty + 0.9}]
        rect m6 [expr {$a - 0.3}] [expr {$ty - 1.0}] [expr {$b + 0.3}] [expr {$ty + 1.0}]
        rect via5 [expr {$a + 0.12}] [expr {$ty - 0.5}] [expr {$b - 0.12}] [expr {$ty + 0.5}]
    }
    lassign [lindex $ends 0] a1 y1 b1
    lassign [lindex $ends 1] a2 y2 b2
    if {$net eq "degen"} {
        rect m6 [expr {$a1 - 0.3}] [expr {$y1 - 1.0}] [expr {$b1 + 0.3}] [expr {$y2 + 1.0}]
        rect m6 [expr {$a1 - 0.3}] [expr {$y2 - 1.0}] [expr {$b2 + 0.3}] [expr {$y2 + 1.0}]
    } else {
        rect m6 [expr {$a1 - 0.3}] [expr {$y1 - 1.0}] [expr {$b2 + 0.3}] [expr {$y1 + 1.0}]
        rect m6 [expr {$a2 - 0.3}] [expr {$y1 - 1.0}] [expr {$b2 + 0.3}] [expr {$y2 + 1.0}]
    }
    puts "$net bridge from [format %.2f $a1] [format %.2f $y1] to [format %.2f $b2] [format %.2f $y2]"
}
puts "supply straps [llength $straps], track landings $landings"

# ports
pin vss m3 $block_left 0 $block_right $rail_height
pin vdd m3 $block_left [expr {$block_top - $rail_height}] $block_right $block_top
foreach net $ports {
    if {$net in {vdd vss}} {
        continue
    }
    set x [dict get $riser_x $net]
    pin $net m4 [expr {$x - $riser_half}] [expr {$block_top - 0.8}] [expr {$x + $riser_half}] $block_top
    puts "pin $net m4 x = [format %.2f $x] y = [format %.2f $block_top]"
}
puts "outline [format %.2f $block_left] 0 [format %.2f $block_right] [format %.2f $block_top]"

file mkdir build/gds
gds write build/gds/cgm_bias.gds
quit -noprompt
