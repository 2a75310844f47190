# tia_core layout: cross-coupled-cascode core and its followers, from the kit's Magic generators

# Sizes as in blocks/tia_core.sp: total width, length, fingers (um)
set pair_w 48;     set pair_l 0.13;    set pair_ng 8      ;# xm1p, xm1n
set casc_w 60;     set casc_l 0.2;     set casc_ng 12     ;# xm3p, xm3n
set tail_w 200;    set tail_l 0.5;     set tail_ng 25     ;# xm5
set switch_w 80;   set switch_l 0.13;  set switch_ng 16   ;# xm6
set follow_w 30;   set follow_l 0.5;   set follow_ng 6    ;# xm7p, xm7n
set sink_w 80;     set sink_l 0.5;     set sink_ng 10     ;# xm8p, xm8n
set fswitch_w 16;  set fswitch_l 0.13; set fswitch_ng 4   ;# xm9p, xm9n
set load_w 4;      set load_l 10.5                        ;# xrlp, xrln
set divider_w 0.5; set divider_top_l 80; set divider_bottom_l 110   ;# xrtp/xrtn, xrbp/xrbn
set cap_top 4;     set cap_bottom 12                      ;# xctp/xctn, xcbp/xcbn, square
set segment_target 19                                     ;# divider segment length aimed at
set out build/layout/tia_core.gds

source [file join [file dirname [info script]] draw.tcl]

drc off
load tia_core
select top cell
set gap 2.1          ;# between transistor rows, room for two Metal1 gate buses
set bus 0.5

# Row 0: pair tail in the middle, follower sinks beside it
set sink_finger [finger $sink_w $sink_ng]
set tail_finger [finger $tail_w $tail_ng]
set half0 [expr {max([half_height $sink_finger], [half_height $tail_finger])}]
set y0 $half0
set sink_x [expr {[half_width $tail_l $tail_ng] + 0.5 + [half_width $sink_l $sink_ng]}]
mos xm5 $tail_finger $tail_l $tail_ng 0 $y0 tail_sink vssa
mos xm8p $sink_finger $sink_l $sink_ng $sink_x $y0 sink_p vssa
mos xm8n $sink_finger $sink_l $sink_ng -$sink_x $y0 sink_n vssa
set row0_edge [unit_right xm8p]

# Row 1: each enable switch over the device it feeds, so that one strap joins them
set switch_finger [finger $switch_w $switch_ng]
set fswitch_finger [finger $fswitch_w $fswitch_ng]
set half1 [expr {max([half_height $switch_finger], [half_height $fswitch_finger])}]
set y1 [expr {$y0 + $half0 + $gap + $half1}]
mos xm6 $switch_finger $switch_l $switch_ng 0 $y1 tail tail_sink
mos xm9p $fswitch_finger $fswitch_l $fswitch_ng $sink_x $y1 tia_p sink_p
mos xm9n $fswitch_finger $fswitch_l $fswitch_ng -$sink_x $y1 tia_n sink_n

# drain tracks above the row centre, source tracks below
set reach0 [expr {$sink_finger / 2.0 - 0.25}]
set reach1 [expr {$fswitch_finger / 2.0 - 0.25}]
foreach {inst y reach net} [list xm8n $y0 $reach0 sink_n xm5 $y0 $reach0 tail_sink xm8p $y0 $reach0 sink_p \
                                xm9n $y1 $reach1 tia_n xm6 $y1 $reach1 tail xm9p $y1 $reach1 tia_p] {
    wire m3 $net [unit_left $inst] [expr {$y + 0.15}] [unit_right $inst] [expr {$y + $reach}]
}
foreach {inst net} {xm9n sink_n xm6 tail_sink xm9p sink_p} {
    wire m3 $net [unit_left $inst] [expr {$y1 - $reach1}] [unit_right $inst] [expr {$y1 - 0.15}]
}
set vssa_x [expr {$row0_edge + 0.8}]
wire m3 vssa -$vssa_x [expr {$y0 - $reach0}] $vssa_x [expr {$y0 - 0.15}]

# gate buses: nfollow below row 0, ncore above xm5, en above row 1
set nfollow_y [expr {$y0 - $half0 - 0.3 - $bus / 2.0}]
rect metal1 [unit_left xm8n] [expr {$nfollow_y - $bus / 2.0}] [unit_right xm8p] [expr {$nfollow_y + $bus / 2.0}]
gate_to_bus xm8n bottom $nfollow_y
gate_to_bus xm8p bottom $nfollow_y
set ncore_y [expr {$y0 + $half0 + 0.3 + $bus / 2.0}]
rect metal1 [unit_left xm5] [expr {$ncore_y - $bus / 2.0}] [unit_right xm5] [expr {$ncore_y + $bus / 2.0}]
gate_to_bus xm5 top $ncore_y
set en_y [expr {$y1 + $half1 + 0.3 + $bus / 2.0}]
rect metal1 [unit_left xm9n] [expr {$en_y - $bus / 2.0}] [unit_right xm9p] [expr {$en_y + $bus / 2.0}]
foreach inst {xm9n xm6 xm9p} { gate_to_bus $inst top $en_y }

# Rows 2 and 3: input pair in a two-dimensional common centroid
# Row 2 is A B B A and row 3 B A A B (A = xm1p); each unit is a quarter of its device, with a
# dummy at each row end so that every unit sees the same neighbours.
if {$pair_ng % 4} { error "pair fingers must split into four units" }
set pair_finger [finger $pair_w $pair_ng]
set pair_nf [expr {$pair_ng / 4}]
set half2 [half_height $pair_finger]
set y2 [expr {$y1 + $half1 + $gap + $half2}]
set y3 [expr {$y2 + $half2 + $gap + $half2}]
set pair_pitch [expr {2 * [half_width $pair_l $pair_nf] + 0.5}]
set pair_dummy_half [half_width $pair_l 1]
set pair_track_edge [expr {2 * $pair_pitch - 0.25}]
set pair_edge [expr {$pair_track_edge + 0.5 + 2 * $pair_dummy_half}]
foreach {row y order} [list 2 $y2 {p n n p} 3 $y3 {n p p n}] {
    for {set i 0} {$i < 4} {incr i} {
        set side [lindex $order $i]
        mos xm1${side}_${row}_$i $pair_finger $pair_l $pair_nf [expr {($i - 1.5) * $pair_pitch}] $y drain_$side tail
    }
    foreach sign {-1 1} end {l r} {
        set x [expr {$sign * ($pair_track_edge + 0.5 + $pair_dummy_half)}]
        mos xd1_${row}_$end $pair_finger $pair_l 1 $x $y vssa vssa
        rect metal1 [expr {$x - $pair_dummy_half}] [expr {$y - $half2}] [expr {$x + $pair_dummy_half}] [expr {$y + $half2}]
    }
}
foreach y [list $y2 $y3] {
    foreach band [bands $y [expr {$pair_finger / 2.0 - 0.25}] 3 0.4] net {drain_n tail drain_p} {
        wire m3 $net -$pair_track_edge [lindex $band 0] $pair_track_edge [lindex $band 1]
    }
}

# gate buses: in_p below each row's A units, in_n above each row's B units, both nets alike
set in_x [expr {$pair_edge + 1.0}]
set in_p_bus1 [expr {$y2 - $half2 - 0.3 - $bus / 2.0}]
set in_p_bus2 [expr {$y3 - $half2 - 0.3 - $bus / 2.0}]
set in_n_bus1 [expr {$y2 + $half2 + 0.3 + $bus / 2.0}]
set in_n_bus2 [expr {$y3 + $half2 + 0.3 + $bus / 2.0}]
foreach y [list $in_p_bus1 $in_p_bus2] {
    rect metal1 [expr {-$pair_track_edge - 0.25}] [expr {$y - $bus / 2.0}] [expr {$in_x + 0.25}] [expr {$y + $bus / 2.0}]
}
foreach y [list $in_n_bus1 $in_n_bus2] {
    rect metal1 [expr {-$in_x - 0.25}] [expr {$y - $bus / 2.0}] [expr {$pair_track_edge + 0.25}] [expr {$y + $bus / 2.0}]
}
foreach row {2 3} p_bus [list $in_p_bus1 $in_p_bus2] n_bus [list $in_n_bus1 $in_n_bus2] {
    for {set i 0} {$i < 4} {incr i} {
        set inst [lindex [array names units xm1?_${row}_$i] 0]
        if {[string index $inst 3] eq "p"} { gate_to_bus $inst bottom $p_bus } else { gate_to_bus $inst top $n_bus }
    }
}
bus_stack in_p $in_x $in_p_bus1
bus_stack in_p $in_x $in_p_bus2
bus_stack in_n -$in_x $in_n_bus1
bus_stack in_n -$in_x $in_n_bus2
vwire m4 in_p $in_x $in_p_bus1 $in_p_bus2 0.6
vwire m4 in_n -$in_x $in_n_bus1 $in_n_bus2 0.6

# Row 4: cross-coupled cascodes, interdigitated A B B A A B B A (A = xm3p), dummies at the ends
if {$casc_ng % 4} { error "cascode fingers must split into four units" }
set casc_finger [finger $casc_w $casc_ng]
set casc_nf [expr {$casc_ng / 4}]
set half4 [half_height $casc_finger]
set y4 [expr {$y3 + $half2 + $gap + $half4}]
set casc_pitch [expr {2 * [half_width $casc_l $casc_nf] + 0.5}]
set casc_dummy_half [half_width $casc_l 1]
set casc_track_edge [expr {4 * $casc_pitch - 0.25}]
set casc_edge [expr {$casc_track_edge + 0.5 + 2 * $casc_dummy_half}]
foreach side {p n n p p n n p} i {0 1 2 3 4 5 6 7} {
    mos xm3${side}_$i $casc_finger $casc_l $casc_nf [expr {($i - 3.5) * $casc_pitch}] $y4 casc_$side drain_$side
}
foreach sign {-1 1} end {l r} {
    set x [expr {$sign * ($casc_track_edge + 0.5 + $casc_dummy_half)}]
    mos xd3_$end $casc_finger $casc_l 1 $x $y4 vssa vssa
    rect metal1 [expr {$x - $casc_dummy_half}] [expr {$y4 - $half4}] [expr {$x + $casc_dummy_half}] [expr {$y4 + $half4}]
}
# casc_p and casc_n on the outer tracks, each beside one row edge
foreach band [bands $y4 [expr {$casc_finger / 2.0 - 0.25}] 4 0.3] net {casc_n drain_n drain_p casc_p} {
    wire m3 $net -$casc_track_edge [lindex $band 0] $casc_track_edge [lindex $band 1]
}

# gate_p bus below the row, gate_n above
set gate_x 4.0
set casc_x 5.5
set gate_p_bus [expr {$y4 - $half4 - 0.3 - $bus / 2.0}]
set gate_n_bus [expr {$y4 + $half4 + 0.3 + $bus / 2.0}]
foreach y [list $gate_p_bus $gate_n_bus] {
    rect metal1 -$casc_track_edge [expr {$y - $bus / 2.0}] $casc_track_edge [expr {$y + $bus / 2.0}]
}
foreach side {p n n p p n n p} i {0 1 2 3 4 5 6 7} {
    if {$side eq "p"} { gate_to_bus xm3p_$i bottom $gate_p_bus } else { gate_to_bus xm3n_$i top $gate_n_bus }
}
bus_stack gate_p -$gate_x $gate_p_bus
bus_stack gate_n $gate_x $gate_n_bus

# Row 5: load resistors interdigitated A B B A (A = xrlp), a follower at each end
# Each load is two series halves, which LVS merges into one resistor.
set follow_finger [finger $follow_w $follow_ng]
set load_segment [expr {$load_l / 2.0}]
set half5 [expr {max([half_height $follow_finger], $load_segment / 2.0 + 0.43)}]
set load_pitch [expr {$load_w + 0.8}]
set y5 [expr {$y4 + $half4 + $gap + $half5}]
foreach name {a1 b1 b2 a2} i {0 1 2 3} {
    set pads($name) [resistor xrl_$name $load_w $load_segment [expr {($i - 1.5) * $load_pitch}] $y5]
}
set follow_x [expr {1.5 * $load_pitch + $load_w / 2.0 + 0.8 + [half_width $follow_l $follow_ng]}]
mos xm7p $follow_finger $follow_l $follow_ng $follow_x $y5 vdda tia_p   ;# on the casc_p side of the loads
mos xm7n $follow_finger $follow_l $follow_ng -$follow_x $y5 vdda tia_n
set row5_edge [unit_right xm7p]
set reach5 [expr {$follow_finger / 2.0 - 0.25}]
foreach inst {xm7n xm7p} {
    wire m3 vdda [unit_left $inst] [expr {$y5 + 0.15}] [unit_right $inst] [expr {$y5 + $reach5}]
}
wire m3 tia_p [unit_left xm7p] [expr {$y5 - $reach5}] [expr {$sink_x + 0.3}] [expr {$y5 - 0.15}]
wire m3 tia_n [expr {-$sink_x - 0.3}] [expr {$y5 - $reach5}] [unit_right xm7n] [expr {$y5 - 0.15}]

# load halves joined at the bottom: A on Metal3 over the B pads, B on Metal2
foreach name {a1 a2} { wire m2 load_p_mid {*}[lindex $pads($name) 1] }
set join_y [pad_y [lindex $pads(a1) 1]]
hwire m3 load_p_mid [pad_x [lindex $pads(a1) 1]] [pad_x [lindex $pads(a2) 1]] $join_y 0.36
lassign [lindex $pads(b1) 1] bx1 by1
lassign [lindex $pads(b2) 1] skip skip bx2 by2
rect metal2 $bx1 $by1 $bx2 $by2

# follower gates, on a bus from each follower to its cascode output strap
set follow_bus [expr {$y5 - $half5 - 0.3 - $bus / 2.0}]
rect metal1 [unit_left xm7n] [expr {$follow_bus - $bus / 2.0}] [expr {-$casc_x + 0.25}] [expr {$follow_bus + $bus / 2.0}]
rect metal1 [expr {$casc_x - 0.25}] [expr {$follow_bus - $bus / 2.0}] [unit_right xm7p] [expr {$follow_bus + $bus / 2.0}]
gate_to_bus xm7p bottom $follow_bus
gate_to_bus xm7n bottom $follow_bus
bus_stack casc_n -$casc_x $follow_bus
bus_stack casc_p $casc_x $follow_bus

# Row 6: gate dividers, matched side by side (gate_p left, gate_n right)
# Each divider is a chain of series segments (LVS merges them), from vdda at the bottom of the
# innermost one outwards; the top resistor's segments come first.
set count_top [segments $divider_top_l $segment_target]
set count_bottom [segments $divider_bottom_l $segment_target]
set segment_top [expr {double($divider_top_l) / $count_top}]
set segment_bottom [expr {double($divider_bottom_l) / $count_bottom}]
set segment_max [expr {max($segment_top, $segment_bottom)}]
set divider_pitch 1.2

# Metal3 lanes, three between rows 5 and 6 and three between rows 6 and 7
set lane_pitch 0.9
set channel1 [expr {$y5 + $half5 + 0.6}]
set row6_bottom [expr {$channel1 + 3 * $lane_pitch}]
set channel2 [expr {$row6_bottom + $segment_max + 0.86 + 0.8}]
set lane(casc,1) $channel1
set lane(vdda,1) [expr {$channel1 + $lane_pitch}]
set lane(gate,1) [expr {$channel1 + 2 * $lane_pitch}]
set lane(gate,2) $channel2
set lane(casc,2) [expr {$channel2 + $lane_pitch}]
set lane(vdda,2) [expr {$channel2 + 2 * $lane_pitch}]

set lane_ends(vdda,1) {}
foreach side {p n} sign {-1 1} far {casc_n casc_p} {
    set count [expr {$count_top + $count_bottom}]
    set ends {}
    for {set j 0} {$j < $count} {incr j} {
        set l [expr {$j < $count_top ? $segment_top : $segment_bottom}]
        set x [expr {$sign * (1.0 + $j * $divider_pitch)}]
        lappend ends [resistor xr${side}_$j $divider_w $l $x [expr {$row6_bottom + 0.43 + $l / 2.0}]]
    }
    set start [lindex $ends 0 1]
    escape vdda $start $lane(vdda,1)
    lappend lane_ends(vdda,1) [pad_x $start]

    # segment j leaves at the top when j is even
    for {set j 0} {$j < $count - 1} {incr j} {
        set end [expr {$j % 2}]
        lassign [lindex $ends $j $end] ax1 ay1 ax2 ay2
        lassign [lindex $ends [expr {$j + 1}] $end] bx1 by1 bx2 by2
        set jumper [rect metal2 [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
        if {$j == $count_top - 1} { set junction $jumper; set junction_end $end }
    }
    set far_end [expr {($count - 1) % 2}]
    set far_pad [lindex $ends [expr {$count - 1}] $far_end]

    # junction and far end to the lanes above (top end) or below the row
    foreach pad [list $junction $far_pad] end [list $junction_end $far_end] kind {gate casc} \
            net [list gate_$side $far] strap [list $gate_x $casc_x] {
        set channel [expr {$end == 0 ? 2 : 1}]
        escape $net $pad $lane($kind,$channel)
        hwire m3 $net [pad_x $pad] [expr {$sign * $strap}] $lane($kind,$channel) 0.5
    }
}

# load tops: vdda on A1 and B2, casc_n on B1, casc_p on A2
foreach name {a1 b2} {
    set pad [lindex $pads($name) 0]
    escape vdda $pad $lane(vdda,1)
    lappend lane_ends(vdda,1) [pad_x $pad]
}
escape casc_n [lindex $pads(b1) 0] $lane(casc,1)
hwire m3 casc_n [pad_x [lindex $pads(b1) 0]] -$casc_x $lane(casc,1) 0.5
escape casc_p [lindex $pads(a2) 0] $lane(casc,1)
hwire m3 casc_p [pad_x [lindex $pads(a2) 0]] $casc_x $lane(casc,1) 0.5

# follower drains up to the vdda lane
foreach inst {xm7n xm7p} {
    set x [unit_x $inst]
    vwire m4 vdda $x [expr {$y5 + 0.5}] $lane(vdda,1) 0.6
    lappend lane_ends(vdda,1) $x
}
hwire m3 vdda [tcl::mathfunc::min {*}$lane_ends(vdda,1)] [tcl::mathfunc::max {*}$lane_ends(vdda,1)] $lane(vdda,1) 0.5

# Row 7: compensation caps, gate_p pair left, gate_n pair right
# Each plate lands on Metal4 below the cap: the top plate through TopMetal1 and TopVia1, the bottom
# plate through a Metal5 tab. Both vias keep 1 um from the MIM (MIM.i, and TopVia1 to its contact).
set caps_bottom [expr {$lane(vdda,2) + 3.0}]
set cap_bottom_x [expr {0.5 + $cap_bottom / 2.0 + 0.6}]
set cap_top_x [expr {$cap_bottom_x + $cap_bottom / 2.0 + 0.6 + 1.0 + $cap_top / 2.0 + 0.6}]
set cap_list [list xctp -$cap_top_x $cap_top vdda gate_p -1 xcbp -$cap_bottom_x $cap_bottom gate_p casc_n -1 \
                   xcbn $cap_bottom_x $cap_bottom gate_n casc_p 1 xctn $cap_top_x $cap_top vdda gate_n 1]
set lane_ends(vdda,2) {}
set lane_ends(gate_p,2) [list -$gate_x]
set lane_ends(gate_n,2) [list $gate_x]
set lane_ends(casc_n,2) [list -$casc_x]
set lane_ends(casc_p,2) [list $casc_x]
foreach {inst cx size top_net bottom_net sign} $cap_list {
    set cy [expr {$caps_bottom + $size / 2.0 + 0.6}]
    place $inst sg13g2::cap_cmim $cx $cy w $size l $size
    set edge [expr {$cy - $size / 2.0}]
    # the TopMetal1 strip stays inside the MIM contact, or it leaves a sliver under 1.64 um (TM1.a)
    set top_x [expr {$cx + $sign * ($size / 2.0 - 1.02)}]
    set bottom_x [expr {$cx - $sign * max($size / 2.0 - 0.82, 1.2)}]
    rect metal6 [expr {$top_x - 0.82}] [expr {$edge - 2.32}] [expr {$top_x + 0.82}] [expr {$edge + 0.6}]
    rect via5 [expr {$top_x - 0.5}] [expr {$edge - 2.0}] [expr {$top_x + 0.5}] [expr {$edge - 1.0}]
    rect via4 [expr {$top_x - 0.25}] [expr {$edge - 1.75}] [expr {$top_x + 0.25}] [expr {$edge - 1.25}]
    rect metal5 [expr {$bottom_x - 0.6}] [expr {$edge - 2.1}] [expr {$bottom_x + 0.6}] [expr {$edge - 0.5}]
    rect via4 [expr {$bottom_x - 0.25}] [expr {$edge - 1.75}] [expr {$bottom_x + 0.25}] [expr {$edge - 1.25}]
    foreach x [list $top_x $bottom_x] net [list $top_net $bottom_net] {
        set kind [expr {$net eq "vdda" ? "vdda" : [string range $net 0 3]}]
        vwire m4 $net $x [expr {$edge - 1.5}] $lane($kind,2) 0.6
        lappend lane_ends($net,2) $x
    }
}
foreach net {gate_p gate_n casc_n casc_p vdda} kind {gate gate casc casc vdda} {
    hwire m3 $net [tcl::mathfunc::min {*}$lane_ends($net,2)] [tcl::mathfunc::max {*}$lane_ends($net,2)] $lane($kind,2) 0.5
}
vwire m4 vdda 0 $lane(vdda,1) $lane(vdda,2) 0.6

# Metal4 straps between rows
set tail_x 0.7
set drain_x 2.0
vwire m4 tail_sink $tail_x [expr {$y0 + 0.4}] [expr {$y1 - 0.45}] 0.6
vwire m4 tail -$tail_x [expr {$y1 + 0.45}] [expr {$y3 - 0.4}] 0.6
vwire m4 sink_p $sink_x [expr {$y0 + 0.4}] [expr {$y1 - 0.45}] 0.6
vwire m4 sink_n -$sink_x [expr {$y0 + 0.4}] [expr {$y1 - 0.45}] 0.6
vwire m4 tia_p $sink_x [expr {$y1 + 0.45}] [expr {$y5 - 0.4}] 0.6
vwire m4 tia_n -$sink_x [expr {$y1 + 0.45}] [expr {$y5 - 0.4}] 0.6
vwire m4 drain_p $drain_x [expr {$y2 - $pair_finger / 2.0 + 0.25}] [expr {$y4 + 0.75}] 0.6
vwire m4 drain_n -$drain_x [expr {$y2 - $pair_finger / 2.0 + 0.25}] [expr {$y4 + 0.75}] 0.6
vwire m4 gate_p -$gate_x $gate_p_bus $lane(gate,2) 0.6
vwire m4 gate_n $gate_x $gate_n_bus $lane(gate,2) 0.6
vwire m4 casc_p $casc_x $y4 $lane(casc,2) 0.6
vwire m4 casc_n -$casc_x [expr {$y4 - $casc_finger / 2.0 + 0.55}] $lane(casc,2) 0.6

# Substrate contacts at both ends of every transistor row
# The pair rows keep theirs 2.5 um out, past the in_p and in_n straps. Neighbouring columns meet in
# the gap at the outer one and along the narrower row.
set rows [list [list $y0 $half0 $vssa_x] [list $y1 $half1 $vssa_x] \
              [list $y2 $half2 [expr {$pair_edge + 2.5}]] [list $y3 $half2 [expr {$pair_edge + 2.5}]] \
              [list $y4 $half4 [expr {$casc_edge + 0.8}]] [list $y5 $half5 [expr {$row5_edge + 0.8}]]]
foreach sign {-1 1} {
    set previous {}
    foreach row $rows {
        lassign $row y half x
        tie [expr {$sign * $x}] [expr {$y - $half}] [expr {$y + $half}]
        if {$previous ne {}} {
            lassign $previous previous_y previous_half previous_x
            set outer [expr {max($x, $previous_x)}]
            set jog_y [expr {$x < $previous_x ? $y : $previous_y}]
            rect metal1 [expr {$sign * $outer - 0.25}] [expr {$previous_y + $previous_half - 0.1}] \
                [expr {$sign * $outer + 0.25}] [expr {$y - $half + 0.1}]
            rect metal1 [expr {$sign * min($x, $previous_x)}] [expr {$jog_y - 0.25}] [expr {$sign * $outer}] [expr {$jog_y + 0.25}]
            if {$x < $previous_x} {
                rect metal1 [expr {$sign * $outer - 0.25}] [expr {$y - $half}] [expr {$sign * $outer + 0.25}] [expr {$y + 0.25}]
            } else {
                rect metal1 [expr {$sign * $outer - 0.25}] [expr {$previous_y - 0.25}] \
                    [expr {$sign * $outer + 0.25}] [expr {$previous_y + $previous_half}]
            }
        }
        set previous $row
    }
}

# dummies to the columns
foreach {left y x} [list xd1_2_l $y2 [expr {$pair_edge + 2.5}] xd1_3_l $y3 [expr {$pair_edge + 2.5}] \
                        xd3_l $y4 [expr {$casc_edge + 0.8}]] {
    rect metal1 -$x [expr {$y - 0.25}] [unit_x $left] [expr {$y + 0.25}]
    rect metal1 [unit_x [string map {_l _r} $left]] [expr {$y - 0.25}] $x [expr {$y + 0.25}]
}

# row 0 sources down to the columns
foreach sign {-1 1} {
    set x [expr {$sign * $vssa_x}]
    wire m2 vssa [expr {$x - 0.25}] [expr {$y0 - $reach0}] [expr {$x + 0.25}] [expr {$y0 - 0.15}]
    rect via1 [expr {$x - 0.15}] [expr {$y0 - $reach0 + 0.1}] [expr {$x + 0.15}] [expr {$y0 - 0.25}]
}

join_wires m2 m3 via2
join_wires m3 m4 via3

# Ports in the schematic's order, then inner nets for probes
pin vdda 1 metal3 -1.7 $lane(vdda,1)
pin vssa 2 metal1 -$vssa_x $y0
pin in_p 3 metal4 $in_x [expr {($in_p_bus1 + $in_p_bus2) / 2.0}]
pin in_n 4 metal4 -$in_x [expr {($in_n_bus1 + $in_n_bus2) / 2.0}]
pin casc_p 5 metal4 $casc_x [expr {($y4 + $y5) / 2.0}]
pin casc_n 6 metal4 -$casc_x [expr {($y4 + $y5) / 2.0}]
pin tia_p 7 metal4 $sink_x [expr {($y2 + $y3) / 2.0}]
pin tia_n 8 metal4 -$sink_x [expr {($y2 + $y3) / 2.0}]
pin ncore 9 metal1 0 $ncore_y
pin nfollow 10 metal1 0 $nfollow_y
pin en 11 metal1 0 $en_y
pin tail 0 metal4 -$tail_x [expr {($y2 + $y3) / 2.0}]
pin tail_sink 0 metal4 $tail_x [expr {($y0 + $y1) / 2.0}]
pin drain_p 0 metal4 $drain_x $y3
pin drain_n 0 metal4 -$drain_x $y3
pin gate_p 0 metal4 -$gate_x $y5
pin gate_n 0 metal4 $gate_x $y5
pin sink_p 0 metal4 $sink_x [expr {($y0 + $y1) / 2.0}]
pin sink_n 0 metal4 -$sink_x [expr {($y0 + $y1) / 2.0}]

# Magic leaves EXTBlock out of the rppd bodies: layout/finish_gds.py adds it to this file.
select top cell
puts "tia_core: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
