# offset_loop layout: Gm1, fast-settle Gm, hold logic and Gm2 under the integrator MIM, resistors above

# Sizes as in blocks/offset_loop.sp: total width, length, fingers (um)
array set size {
    xmeninv_p {1 0.13 1}    xmeninv_n {0.5 0.13 1}   xmfinv_p {1 0.13 1}     xmfinv_n {0.5 0.13 1}
    xmref {2 1 1}           xmpdio {6 1 1}           xmpoff {1 0.13 1}
    xmt1 {0.6 1 1}          xms1 {1 0.13 1}          xmg1a {40 1 8}          xmg1b {40 1 8}
    xmm1 {1 8 1}            xmm2 {1 8 1}
    xmtf {48 1 8}           xmsf {4 0.13 1}          xmg1fa {40 1 8}         xmg1fb {40 1 8}
    xmm1f {8 2 2}           xmm2f {8 2 2}
    xmholdp {6 1 1}         xmholdn {0.15 8 1}       xmholdoff {0.5 0.13 1}
    xmholdinv_p {1 0.13 1}  xmholdinv_n {0.5 0.13 1} xmoutf_n {2 0.13 1}     xmoutf_p {2 0.13 1}
    xmreff {4 1 2}          xmrefsw {2 0.13 1}       xmdiof {12 1 2}
    xmdiosw_n {2 0.13 1}    xmdiosw_p {2 0.13 1}     xmbleed {0.6 4 1}       xmbleedsw {1 0.13 1}
    xmpfoff {1 0.13 1}      xmpre_n {1 0.13 1}       xmpre_p {1 0.13 1}
    xmt3 {300 0.5 50}       xms3 {80 0.13 8}         xmg2a {24 0.5 4}        xmg2b {24 0.5 4}
    xmdump {8 0.13 2}
}
set filter_w 0.5;  set filter_l 38                         ;# xrsp, xrsn
set filter_count 2                                         ;# series segments of each
set divider_w 0.5; set divider_segment 12.82               ;# xrref1, xrref2
set divider_top 33; set divider_bottom 17                  ;# segments of xrref1 and xrref2
set cint_w 81.6;   set cint_l 81.6                         ;# xcint
set cref 26                                                ;# xcref, square
set out build/layout/offset_loop.gds

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

drc off
load offset_loop
select top cell

set lane_pitch 0.7
set lane_width 0.3
set strap_width 0.6

# Rows
# Lanes are listed from the row outwards. The first lane sits 1.4 um past the devices, which
# leaves room for a gate bus between.
set y_next 0
# drains and sources to the lanes above (up) or below (down)
proc terminals {name drain_side source_side} {
    global units nets row
    lassign $units($name) x y w l nf
    lassign $nets($name) drain source
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]
        if {$k % 2} { stub $row($source_side) $source $xs $y } else { stub $row($drain_side) $drain $xs $y }
    }
}

# One Metal1 gate bus for the units listed, with its via and stub 0.4 um past the last unit or at x.
# The far-side strip of a single 0.13 um finger is under 0.09 um^2 (M1.d), so it gets a pad.
proc gate {net side names {x {}}} {
    global units row gate_span
    set half 0
    set left 1e9
    set right -1e9
    foreach name $names {
        lassign $units($name) ux uy w
        set half [expr {max($half, [half_height $w])}]
        set left [expr {min($left, [unit_left $name])}]
        set right [expr {max($right, [unit_right $name])}]
    }
    set sign [expr {$side eq "up" ? 1 : -1}]
    set bus_y [expr {$row(y) + $sign * ($half + 0.55)}]
    set stack [expr {$x eq {} ? $right + 0.4 : $x}]
    rect metal1 [expr {min($left + 0.15, $stack - 0.25)}] [expr {$bus_y - 0.25}] [expr {max($right - 0.15, $stack + 0.25)}] [expr {$bus_y + 0.25}]
    foreach name $names {
        lassign $units($name) ux uy w l nf
        set span [expr {[info exists gate_span($name)] ? $gate_span($name) : $nf * [pitch $l] / 2.0}]
        rect metal1 [expr {$ux - $span}] [expr {$uy + $sign * ($w / 2.0 + 0.2)}] [expr {$ux + $span}] $bus_y
        if {$nf == 1 && $l < 0.2} {
            rect metal1 [expr {$ux - $span}] [expr {$uy - $sign * ($w / 2.0 + 0.14)}] [expr {$ux + $span}] [expr {$uy - $sign * ($w / 2.0 + 0.45)}]
        }
    }
    rect via1 [expr {$stack - 0.15}] [expr {$bus_y - 0.15}] [expr {$stack + 0.15}] [expr {$bus_y + 0.15}]
    stub $row($side) $net $stack $bus_y 0.3
}

# The generator runs the gate strips of a 0.15 um wide unit past its dog-bone contacts, 0.12 um
# from them (M1.b), unless the gates stay unjoined and the poly contacts cover 90% of the length.
# Metal1 pads bring the contacts up to 0.09 um^2 (M1.d).
proc narrow_unit {name device drain source {space 0.9}} {
    global size cursor row nets units gate_span
    lassign $size($device) w l
    set x [expr {$cursor + $space + [half_width $l 1]}]
    place $name sg13g2::sg13_lv_$row(kind) $x $row(y) w $w l $l nf 1 guard 0 conn_gates 0 viagate 0 polycov 90
    set units($name) [list $x $row(y) $w $l 1]
    set nets($name) [list $drain $source]
    set gate_span($name) [expr {$l / 2.0 - 0.415}]
    foreach sign {-1 1} {
        set xs [expr {$x + $sign * ($l / 2.0 + 0.22)}]
        rect metal1 [expr {$xs - 0.15}] [expr {$row(y) - 0.2}] [expr {$xs + 0.15}] [expr {$row(y) + 0.2}]
    }
    set cursor [expr {$x + [half_width $l 1]}]
}

# well or substrate contact column across the row, to the supply lane below
proc row_tie {} {
    global cursor row
    set x [expr {$cursor + 1.2}]
    set y1 [expr {$row(y) - $row(half)}]
    set y2 [expr {$row(y) + $row(half)}]
    if {$row(kind) eq "pmos"} { ntie $x $y1 $y2; set supply vdda } else { tie $x $y1 $y2; set supply vssa }
    rect via1 [expr {$x - 0.15}] [expr {$row(y) - 0.15}] [expr {$x + 0.15}] [expr {$row(y) + 0.15}]
    stub $row(down) $supply $x $row(y) 0.3
    set cursor [expr {$x + 0.3}]
}

set x_start 2.0

# Row N1: mirrors, bias and logic NMOS
set cursor $x_start
row n1 nmos [half_height 4] {vssa nbias fast en vref} \
    {{mirror pgm1 dnf_sw en_b} vint {mirrorf pgmf hold_b} outf hold {dnf dump} fast_b}
row_tie
unit xmm1 xmm1 1 mirror vssa
unit xmm2 xmm2 1 vint vssa 0.5
gate mirror up {xmm1 xmm2}
# fast mirror interdigitated A B B A (A = xmm1f)
unit xmm1f_0 xmm1f 1 mirrorf vssa
unit xmm2f_1 xmm2f 1 outf vssa 0.5
unit xmm2f_2 xmm2f 1 outf vssa 0.5
unit xmm1f_3 xmm1f 1 mirrorf vssa 0.5
gate mirrorf up {xmm1f_0 xmm2f_1 xmm2f_2 xmm1f_3}
foreach name {xmm1 xmm2 xmm1f_0 xmm2f_1 xmm2f_2 xmm1f_3} { terminals $name up down }
row_tie
narrow_unit xmholdn xmholdn hold vssa
unit xmref xmref 1 pgm1 vssa 0.5
unit xmreff xmreff 2 dnf_sw vssa 0.5
gate nbias down {xmholdn xmref xmreff}
unit xmrefsw xmrefsw 1 dnf dnf_sw
unit xmdiosw_n xmdiosw_n 1 pgmf dnf 0.5
unit xmfinv_n xmfinv_n 1 fast_b vssa 0.5
gate fast down {xmrefsw xmdiosw_n xmfinv_n}
foreach name {xmholdn xmref xmreff xmfinv_n} { terminals $name up down }
foreach name {xmrefsw xmdiosw_n} { terminals $name up up }
row_tie
unit xmeninv_n xmeninv_n 1 en_b vssa
unit xmdump xmdump 2 dump vssa 0.5
gate en down {xmeninv_n xmdump}
unit xmholdoff xmholdoff 1 hold vssa
unit xmpre_n xmpre_n 1 vint vref 0.5
gate en_b up {xmholdoff xmpre_n}
unit xmholdinv_n xmholdinv_n 1 hold_b vssa
unit xmoutf_n xmoutf_n 1 vint outf 0.5
gate hold up {xmholdinv_n xmoutf_n}
foreach name {xmeninv_n xmdump xmholdoff xmpre_n xmholdinv_n} { terminals $name up down }
terminals xmoutf_n up up
row_tie

# Row P1: bias and logic PMOS
set cursor $x_start
row p1 pmos [half_height 6] {vdda vref en fast} \
    {{pgm1 outf} {tail1_sw tailf_sw vint} {bleed_sw tailf hold_b} {tail1 hold} pgmf fast_b dnf en_b}
row_tie
unit xmpdio xmpdio 1 pgm1 vdda
unit xmt1 xmt1 1 tail1_sw vdda 0.5
unit xmbleed xmbleed 1 bleed_sw vdda 0.5
gate pgm1 up {xmpdio xmt1 xmbleed}
unit xms1 xms1 1 tail1 tail1_sw
gate en_b up {xms1}
unit xmbleedsw xmbleedsw 1 pgmf bleed_sw
unit xmfinv_p xmfinv_p 1 fast_b vdda 0.5
gate fast down {xmbleedsw xmfinv_p}
foreach name {xmpdio xmt1 xmbleed xmfinv_p} { terminals $name up down }
foreach name {xms1 xmbleedsw} { terminals $name up up }
row_tie
unit xmtf xmtf 8 tailf_sw vdda
unit xmholdp xmholdp 1 hold vdda 0.5
unit xmdiof xmdiof 2 dnf vdda 0.5
gate pgmf up {xmtf xmholdp xmdiof}
unit xmsf xmsf 1 tailf tailf_sw
gate en_b up {xmsf}
foreach name {xmtf xmholdp xmdiof} { terminals $name up down }
terminals xmsf up up
row_tie
unit xmeninv_p xmeninv_p 1 en_b vdda
unit xmpoff xmpoff 1 pgm1 vdda 0.5
unit xmpfoff xmpfoff 1 pgmf vdda 0.5
unit xmpre_p xmpre_p 1 vint vref 0.5
gate en down {xmeninv_p xmpoff xmpfoff xmpre_p}
unit xmholdinv_p xmholdinv_p 1 hold_b vdda
gate hold up {xmholdinv_p}
unit xmoutf_p xmoutf_p 1 vint outf
gate hold_b up {xmoutf_p}
unit xmdiosw_p xmdiosw_p 1 pgmf dnf
gate fast_b up {xmdiosw_p}
foreach name {xmeninv_p xmpoff xmpfoff xmpre_p xmholdinv_p} { terminals $name up down }
foreach name {xmoutf_p xmdiosw_p} { terminals $name up up }
row_tie
row_well

# Rows P2 and P3: both Gm1 pairs in a two-dimensional common centroid
# Row P2 is A B B A and row P3 B A A B for each pair (A on sense_n); each unit is a quarter of
# its device, with a dummy at each end so that every unit sees the same neighbours.
foreach name {p2 p3} order {{a b b a} {b a a b}} {
    set cursor $x_start
    row $name pmos [half_height 5] {vdda tail1 tailf sense_n} {mirror vint mirrorf outf sense_p}
    row_tie
    set a_units {}
    set b_units {}
    foreach pair {g1 g1f} tail {tail1 tailf} drain_a {mirror mirrorf} drain_b {vint outf} {
        dummy ${name}_xd${pair}_l xm${pair}a vdda 0.9
        set space 0.5
        foreach side $order i {0 1 2 3} {
            set drain [expr {$side eq "a" ? $drain_a : $drain_b}]
            unit xm${pair}${side}_${name}_$i xm${pair}$side 2 $drain $tail $space
            terminals xm${pair}${side}_${name}_$i up down
            lappend ${side}_units xm${pair}${side}_${name}_$i
        }
        dummy ${name}_xd${pair}_r xm${pair}a vdda
    }
    set stack_x [expr {$cursor + 0.4}]
    gate sense_n down $a_units $stack_x
    gate sense_p up $b_units $stack_x
    set cursor [expr {$stack_x + 0.15}]
    row_tie
    row_well
}

# Row P4: Gm2 tail, its switch and pair
set cursor $x_start
row p4 pmos [half_height 10] {vdda ploop tail2g vint} {tail2g_sw en_b pd dump vref}
row_tie
# xmt3 in two halves with a well tie each side, so no finger is 20 um from one (LU.a)
foreach i {0 1} {
    unit xmt3_$i xmt3 25 tail2g_sw vdda
    gate ploop down xmt3_$i
    terminals xmt3_$i up down
    row_tie
}
unit xms3 xms3 8 tail2g tail2g_sw
gate en_b up xms3
terminals xms3 down up
# Gm2 pair A B B A (A = xmg2a), dummies at the ends
dummy p4_xd2_l xmg2a vdda 0.9
set space 0.5
foreach side {a b b a} i {0 1 2 3} {
    unit xmg2${side}_$i xmg2$side 2 [expr {$side eq "a" ? "pd" : "dump"}] tail2g $space
    terminals xmg2${side}_$i up down
}
dummy p4_xd2_r xmg2a vdda
set stack_x [expr {$cursor + 0.4}]
gate vint down {xmg2a_0 xmg2a_3} $stack_x
gate vref up {xmg2b_1 xmg2b_2} $stack_x
set cursor [expr {$stack_x + 0.15}]
row_tie
row_well

# Band above the rows: the vref divider and the input filter
# The divider is one array of equal segments, xrref1 first from vdda, a dummy at each end; each
# segment leaves through its top end when its index in the chain is even.
set array_pitch [expr {$divider_w + 0.48}]
set divider_count [expr {$divider_top + $divider_bottom}]
set filter_segment [expr {double($filter_l) / $filter_count}]
set band_reach [expr {max($divider_segment, $filter_segment) / 2.0 + 0.43}]
set band_below_y [expr {$y_next + 2 * $lane_pitch}]
set band_y [expr {$band_below_y + 1.4 + $band_reach}]
channel band_below $band_below_y -$lane_pitch {vdda vssa filter_mid}
channel band_above [expr {$band_y + $band_reach + 1.4}] $lane_pitch {vref tia_p tia_n sense_p sense_n}

proc array_pad {x0 i w l y end} {
    global array_pitch
    set x [expr {$x0 + $i * $array_pitch}]
    set half [expr {$w / 2.0 - 0.07}]
    set sign [expr {$end eq "top" ? 1 : -1}]
    set near [expr {$y + $sign * ($l / 2.0 + 0.055)}]
    set far [expr {$y + $sign * ($l / 2.0 + 0.425)}]
    list [expr {$x - $half}] [expr {min($near, $far)}] [expr {$x + $half}] [expr {max($near, $far)}]
}

set divider_units [expr {$divider_count + 2}]
set divider_x0 [expr {$x_start + 1.5}]
place xrref sg13g2::rppd [expr {$divider_x0 + ($divider_units - 1) * $array_pitch / 2.0}] $band_y \
    w $divider_w l $divider_segment nx $divider_units guard 0 bar 0
for {set c 0} {$c < $divider_count - 1} {incr c} {
    set end [expr {$c % 2 ? "bottom" : "top"}]
    set net [expr {$c == $divider_top - 1 ? "vref" : "divider_$c"}]
    lassign [array_pad $divider_x0 [expr {$c + 1}] $divider_w $divider_segment $band_y $end] x1 y1
    lassign [array_pad $divider_x0 [expr {$c + 2}] $divider_w $divider_segment $band_y $end] skip skip x2 y2
    wire m2 $net $x1 $y1 $x2 $y2
}
set vref_pad [array_pad $divider_x0 $divider_top $divider_w $divider_segment $band_y top]
stub band_above vref [pad_x $vref_pad] [pad_y $vref_pad]
set vdda_pad [array_pad $divider_x0 1 $divider_w $divider_segment $band_y bottom]
stub band_below vdda [pad_x $vdda_pad] [pad_y $vdda_pad]
set far_end [expr {($divider_count - 1) % 2 ? "bottom" : "top"}]
if {$far_end ne "bottom"} { error "the divider must end at the bottom, next to its vssa lane" }
set vssa_pad [array_pad $divider_x0 $divider_count $divider_w $divider_segment $band_y bottom]
stub band_below vssa [pad_x $vssa_pad] [pad_y $vssa_pad]

# dummies shorted on the outer side, then to vssa
foreach i [list 0 [expr {$divider_units - 1}]] sign {-1 1} {
    lassign [array_pad $divider_x0 $i $divider_w $divider_segment $band_y top] tx1 ty1 tx2 ty2
    lassign [array_pad $divider_x0 $i $divider_w $divider_segment $band_y bottom] bx1 by1 bx2 by2
    set outer [expr {($tx1 + $tx2) / 2.0 + $sign * 0.6}]
    rect metal2 [expr {min($tx1, $outer - 0.1)}] $ty1 [expr {max($tx2, $outer + 0.1)}] $ty2
    rect metal2 [expr {min($bx1, $outer - 0.1)}] $by1 [expr {max($bx2, $outer + 0.1)}] $by2
    rect metal2 [expr {$outer - 0.1}] $by1 [expr {$outer + 0.1}] $ty2
    stub band_below vssa [expr {($bx1 + $bx2) / 2.0}] [expr {($by1 + $by2) / 2.0}]
}
set divider_right [expr {$divider_x0 + ($divider_units - 1) * $array_pitch + 1.0}]

# Input filter in segments A B B A (A = xrsp), joined at the bottom, terminals at the top
if {$filter_count != 2} { error "the filter array is drawn for two segments of each resistor" }
set filter_x0 [expr {$divider_right + 2.0}]
place xrs sg13g2::rppd [expr {$filter_x0 + 1.5 * $array_pitch}] $band_y \
    w $filter_w l $filter_segment nx 4 guard 0 bar 0
foreach i {0 1 2 3} net {tia_p tia_n sense_n sense_p} {
    set pad [array_pad $filter_x0 $i $filter_w $filter_segment $band_y top]
    stub band_above $net [pad_x $pad] [pad_y $pad]
}
foreach i {0 3} {
    set pad [array_pad $filter_x0 $i $filter_w $filter_segment $band_y bottom]
    stub band_below filter_mid [pad_x $pad] [pad_y $pad]
}
lassign [array_pad $filter_x0 1 $filter_w $filter_segment $band_y bottom] x1 y1
lassign [array_pad $filter_x0 2 $filter_w $filter_segment $band_y bottom] skip skip x2 y2
rect metal2 $x1 $y1 $x2 $y2

# xcint over the rows, in two halves under the 5625 um^2 limit of one MIM (MIM.g)
set cint_half [expr {$cint_l / 2.0}]
set vdda_x 0.5
set cint_left [expr {$vdda_x - 1.02}]
set cint_bottom -0.3
set cint_top [expr {$cint_bottom + 2 * $cint_half + 1.8}]
place xcint sg13g2::cap_cmim [expr {$cint_left + $cint_w / 2.0}] [expr {($cint_bottom + $cint_top) / 2.0}] \
    w $cint_w l $cint_half ny 2 wmax 0 lmax 0
set vdda_island [top_plate $vdda_x $cint_top]

# xcref over the divider, clear of the xcint top plate's tab and island
set cref_left 27.0
set cref_bottom [expr {$band_below_y + 0.5}]
if {$cref_bottom < $cint_top + 2.4} { error "xcref comes too close to xcint" }
set cref_top [expr {$cref_bottom + $cref}]
place xcref sg13g2::cap_cmim [expr {$cref_left + $cref / 2.0}] [expr {$cref_bottom + $cref / 2.0}] w $cref l $cref
set vref_x [expr {$cref_left + $cref - 1.02}]
set vref_island [top_plate $vref_x $cref_top]

# Metal4 straps
# Each gives its net, x, the channels joined and any further points reached, such as its vias to
# Metal5. The vint straps rise to the xcint bottom plate, which joins them.
set vint_vias [list {14.0 20.0} {14.0 60.0} {49.0 25.0} [list 71.3 [expr {$lane_y(p4_below,vint) + 1.5}]]]
set cref_via [list [expr {$cref_left + 1.0}] [expr {$cref_bottom + 1.5}]]
set straps [list \
    vdda $vdda_x {p1_below p2_below p3_below p4_below band_below} [list $vdda_island] \
    vssa 1.5 {n1_below band_below} {} \
    vssa [lindex $cref_via 0] {band_below} [list [lindex $cref_via 1]] \
    mirror 11.5 {n1_above p2_above p3_above} {} \
    vint 14.0 {n1_above p2_above p3_above} {20.0 60.0} \
    tail1 17.0 {p1_above p2_below p3_below} {} \
    mirrorf 30.0 {n1_above p2_above p3_above} {} \
    outf 32.0 {n1_above p2_above p3_above} {} \
    tailf 36.5 {p1_above p2_below p3_below} {} \
    hold 40.0 {n1_above p1_above} {} \
    sense_n 45.0 {p2_below p3_below band_above} {} \
    sense_p 46.0 {p2_above p3_above band_above} {} \
    pgm1 47.5 {n1_above p1_above} {} \
    vint 49.0 {n1_above p1_above} {25.0} \
    outf 50.5 {n1_above p1_above} {} \
    pgmf 51.8 {n1_above p1_above} {} \
    dnf 52.8 {n1_above p1_above} {} \
    fast_b 54.2 {n1_above p1_above} {} \
    hold_b 56.0 {n1_above p1_above} {} \
    fast 57.6 {n1_below p1_below} {} \
    en_b 59.6 {n1_above p1_above p4_above} {} \
    en 61.0 {n1_below p1_below} {} \
    dump 62.6 {n1_above p4_above} {} \
    vint 71.3 {p4_below} [list [lindex $vint_vias end 1]] \
    vref 72.5 {n1_below p1_below p4_above band_above} {} \
    vref $vref_x {band_above} [list $vref_island] \
]
set drawn {}
foreach {net x channels points} $straps {
    set ys $points
    foreach channel $channels {
        lappend lane_x($channel,$net) $x
        lappend ys $lane_y($channel,$net)
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    foreach other $drawn {
        lassign $other other_net ox oy1 oy2
        if {abs($ox - $x) < $strap_width + 0.3 && $oy1 < $y2 + 1.0 && $y1 < $oy2 + 1.0} { error "straps $net and $other_net meet" }
    }
    lappend drawn [list $net $x $y1 $y2]
    vwire m4 $net $x $y1 $y2 $strap_width
}
foreach point $vint_vias {
    lassign $point x y
    rect via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
# A Metal5 path of its own joins the vint vias, so that vint does not depend on the plate's size.
lassign [lindex $vint_vias 0] x0 y0
lassign [lindex $vint_vias 1] x1 y1
lassign [lindex $vint_vias 2] x2 y2
lassign [lindex $vint_vias 3] x3 y3
rect metal5 [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x0 + 0.5}] [expr {$y1 + 0.5}]
rect metal5 [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x2 + 0.5}] [expr {$y0 + 0.5}]
rect metal5 [expr {$x2 - 0.5}] [expr {$y0 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
rect metal5 [expr {$x2 - 0.5}] [expr {$y2 - 0.5}] [expr {$x3 + 0.5}] [expr {$y2 + 0.5}]
rect metal5 [expr {$x3 - 0.5}] [expr {min($y2, $y3) - 0.5}] [expr {$x3 + 0.5}] [expr {max($y2, $y3) + 0.5}]
lassign $cref_via x y
rect via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]

# Lanes from the first to the last stub or strap of their net, 0.3 um apart where nets share one
foreach channel [lsort [array names lane_list]] {
    foreach lane $lane_list($channel) {
        set spans {}
        foreach net $lane {
            if {![info exists lane_x($channel,$net)]} { error "$net has a lane but nothing on it in $channel" }
            set x1 [expr {[tcl::mathfunc::min {*}$lane_x($channel,$net)] - 0.15}]
            set x2 [expr {[tcl::mathfunc::max {*}$lane_x($channel,$net)] + 0.15}]
            hwire m3 $net $x1 $x2 $lane_y($channel,$net) $lane_width
            lappend spans [list $x1 $x2 $net]
        }
        set spans [lsort -real -index 0 $spans]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            if {[lindex $spans $i 0] - [lindex $spans $i-1 1] < 0.3 + $lane_width} {
                error "[lindex $spans $i-1 2] and [lindex $spans $i 2] share a lane in $channel but meet"
            }
        }
    }
}

join_wires m2 m3 via2
join_wires m3 m4 via3

# Ports in the schematic's order, then inner nets for probes
proc lane_pin {net index channel} {
    global lane_x lane_y
    pin $net $index metal3 [tcl::mathfunc::min {*}$lane_x($channel,$net)] $lane_y($channel,$net)
}
pin vdda 1 metal4 $vdda_x [expr {$lane_y(p1_below,vdda) + 1.0}]
pin vssa 2 metal4 1.5 [expr {$lane_y(n1_below,vssa) + 1.0}]
lane_pin tia_p 3 band_above
lane_pin tia_n 4 band_above
lane_pin pd 5 p4_above
lane_pin fast 6 n1_below
lane_pin en 7 n1_below
lane_pin nbias 8 n1_below
lane_pin ploop 9 p4_below
pin vint 10 metal4 14.0 30.0
lane_pin vref 11 band_above
lane_pin tail2g 0 p4_below
lane_pin tail2g_sw 0 p4_above
lane_pin pgm1 0 p1_above
lane_pin tail1_sw 0 p1_above
lane_pin pgmf 0 p1_above
lane_pin tailf_sw 0 p1_above
lane_pin hold 0 p1_above
lane_pin tail1 0 p1_above
lane_pin tailf 0 p1_above
lane_pin outf 0 n1_above
lane_pin mirror 0 n1_above
lane_pin sense_p 0 band_above
lane_pin mirrorf 0 n1_above

# Magic leaves EXTBlock out of the rppd bodies: layout/finish_gds.py adds it to this file.
select top cell
puts "offset_loop: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
