# offset_loop layout: two-stage Gm1, fast-settle Gm, hold logic and Gm2 in rows, the integrator MIM over the upper rows, resistors above

# Sizes as in blocks/offset_loop.sp: total width, length, fingers (um)
array set size {
    xmeninv_p {1 0.13 1}    xmeninv_n {0.5 0.13 1}   xmfinv_p {1 0.13 1}     xmfinv_n {0.5 0.13 1}
    xmref {2 1 1}           xmpdio {6 1 1}           xmpoff {1 0.13 1}
    xmt1 {2 1 1}            xms1 {1 0.13 1}          xmg1a {40 1 8}          xmg1b {40 1 8}
    xmm1 {1 8 1}            xmm2 {1 8 1}
    xmstage_ref {4 8 4}     xmstage_copy {4 8 4}     xmstage_pdio {4 1 2}
    xmt5 {80 1 40}          xms5 {20 0.13 4}         xm5 {80 8 80}           xm5sw {20 0.13 4}
    xmtf {48 1 8}           xmsf {4 0.13 1}          xmg1fa {40 1 8}         xmg1fb {40 1 8}
    xmm1f {24 2 6}          xmm2f {24 2 6}
    xmholdp {6 1 1}         xmholdn {0.15 8 1}       xmholdoff {0.5 0.13 1}
    xmholdinv_p {1 0.13 1}  xmholdinv_n {0.5 0.13 1} xmoutf_n {2 0.13 1}     xmoutf_p {2 0.13 1}
    xmoutpre_n {1 0.13 1}   xmoutpre_p {1 0.13 1}
    xmreff {4 1 2}          xmrefsw {2 0.13 1}       xmdiof {12 1 2}
    xmdiosw_n {2 0.13 1}    xmdiosw_p {2 0.13 1}     xmbleed {0.6 4 1}       xmbleedsw {1 0.13 1}
    xmpfoff {1 0.13 1}      xmpre_n {1 0.13 1}       xmpre_p {1 0.13 1}
    xmprex_n {1 0.13 1}     xmprex_p {1 0.13 1}
    xmt3 {300 0.5 50}       xms3 {80 0.13 8}         xmg2a {24 0.5 4}        xmg2b {24 0.5 4}
    xmdump {8 0.13 2}
}
set filter_w 0.5;  set filter_l 38                         ;# xrsp, xrsn
set filter_count 2                                         ;# series segments of each
set divider_w 0.5; set divider_segment 12.82               ;# xrref1, xrpre, xrref2
set divider_top 28; set divider_tap 5; set divider_bottom 17  ;# segments of xrref1, xrpre and xrref2
set stage_w 0.5;   set stage_l 800; set stage_count 20     ;# xrstage
set null_w 1;      set null_l 20                           ;# xrnull
set cint 47.0                                              ;# xcint, square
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

# well or substrate contact column across the row, or over y1 to y2, to the supply lane below
proc row_tie {{y1 {}} {y2 {}}} {
    global cursor row
    set x [expr {$cursor + 1.2}]
    if {$y1 eq {}} {
        set y1 [expr {$row(y) - $row(half)}]
        set y2 [expr {$row(y) + $row(half)}]
    }
    if {$row(kind) eq "pmos"} { ntie $x $y1 $y2; set supply vdda } else { tie $x $y1 $y2; set supply vssa }
    rect via1 [expr {$x - 0.15}] [expr {$row(y) - 0.15}] [expr {$x + 0.15}] [expr {$row(y) + 0.15}]
    stub $row(down) $supply $x $row(y) 0.3
    set cursor [expr {$x + 0.3}]
}

set x_start 2.0

# Row N3: the second stage xm5, sixteen rows of five 1u x 8u fingers, each with a dummy at both ends
# The rows share their drain and source columns on Metal2 and their gates on Metal1, so they
# stack 2.2 um apart with no lanes between. The end ties are 66 um apart, so a substrate tie across the
# middle, 3.2 um between rows 7 and 8, keeps every part of the diffusion within 20 um of a tie (LU.b);
# Metal2 jumpers at the finger centres take the gate over it.
set stage_rows 16
set stage_fingers 5
set stage_pitch 2.2
set tap_pitch 3.2
set tap_row [expr {$stage_rows / 2}]
if {$stage_rows * $stage_fingers != [lindex $size(xm5) 2]} { error "xm5 is drawn as $stage_rows rows of $stage_fingers fingers" }
set stack_height [expr {($stage_rows - 2) * $stage_pitch + $tap_pitch}]
set cursor $x_start
row n3 nmos [expr {$stack_height / 2.0 + [half_height 1]}] {vssa en} {drain5 gm1_out vint}
row_tie
set stage_center $row(y)
set stage_left $cursor
proc stage_y {k} {
    global stage_center stage_pitch tap_pitch tap_row stack_height
    set y [expr {$stage_center - $stack_height / 2.0 + $k * $stage_pitch}]
    expr {$k >= $tap_row ? $y + $tap_pitch - $stage_pitch : $y}
}
for {set k 0} {$k < $stage_rows} {incr k} {
    set row(y) [stage_y $k]
    set cursor $stage_left
    dummy xm5_dl_$k xm5 vssa
    unit xm5_$k xm5 $stage_fingers drain5 vssa 0.5
    dummy xm5_dr_$k xm5 vssa
    terminals xm5_$k up down
    lassign $units(xm5_$k) x y w l nf
    set span [expr {$nf * [pitch $l] / 2.0}]
    if {$k > 0 && $k != $tap_row} {
        rect metal1 [expr {$x - $span}] [expr {$y - $stage_pitch + 0.64}] [expr {$x + $span}] [expr {$y - 0.64}]
    }
}
# the tie, joined to the row tie at the left, and the jumpers: Metal1 pads off the gate contacts
# of rows 7 and 8, 0.3 um from the tie's Metal1 (M1.b), a Metal2 strip between their vias
set below [stage_y [expr {$tap_row - 1}]]
set above [stage_y $tap_row]
set tap_y [expr {($below + $above) / 2.0}]
set tap_right [expr {[unit_right xm5_dr_$tap_row] - 0.15}]
rect psd [expr {$stage_left - 0.6}] [expr {$tap_y - 0.3}] $tap_right [expr {$tap_y + 0.3}]
rect psc [expr {$stage_left - 0.45}] [expr {$tap_y - 0.08}] [expr {$tap_right - 0.15}] [expr {$tap_y + 0.08}]
rect metal1 [expr {$stage_left - 0.55}] [expr {$tap_y - 0.25}] $tap_right [expr {$tap_y + 0.25}]
lassign $units(xm5_$tap_row) x y w l nf
set span [expr {$nf * [pitch $l] / 2.0}]
rect metal1 [expr {$x - $span}] [expr {$below + 0.64}] [expr {$x + $span}] [expr {$tap_y - 0.55}]
rect metal1 [expr {$x - $span}] [expr {$tap_y + 0.55}] [expr {$x + $span}] [expr {$above - 0.64}]
for {set j 0} {$j < $nf} {incr j} {
    set xj [expr {$x + ($j - ($nf - 1) / 2.0) * [pitch $l]}]
    foreach yv [list [expr {$tap_y - 0.7}] [expr {$tap_y + 0.7}]] {
        rect via1 [expr {$xj - 0.15}] [expr {$yv - 0.15}] [expr {$xj + 0.15}] [expr {$yv + 0.15}]
    }
    rect metal2 [expr {$xj - 0.15}] [expr {$tap_y - 0.85}] [expr {$xj + 0.15}] [expr {$tap_y + 0.85}]
}
set stack_x [expr {$cursor + 0.4}]
gate gm1_out up [list xm5_[expr {$stage_rows - 1}]] $stack_x
set row(y) $stage_center
set cursor [expr {$stack_x + 0.15}]
unit xm5sw xm5sw 4 vint drain5
gate en down {xm5sw}
terminals xm5sw up up
row_tie

# substrate contact column 0.3 um from the last unit, to the supply lane below
proc gap_tie {} {
    global cursor row
    set x [expr {$cursor + 0.6}]
    tie $x [expr {$row(y) - $row(half)}] [expr {$row(y) + $row(half)}]
    rect via1 [expr {$x - 0.15}] [expr {$row(y) - 0.15}] [expr {$x + 0.15}] [expr {$row(y) + 0.15}]
    stub $row(down) vssa $x $row(y) 0.3
    set cursor [expr {$x + 0.3}]
}

# Rows N2a and N2b: Gm1 mirror and the stage reference and its copy from the same 1u x 8u unit
# Row N2a is R C M1 C R and row N2b C R M2 R C, each unit alone on its diffusion with a substrate tie
# at each side and a dummy at each end, so every unit sees the same neighbours and no part of a row
# is 20 um from a tie (LU.b); the reference (R) and copy (C) share one centroid.
foreach name {n2a n2b} order {{r c m1 c r} {c r m2 r c}} drain_mirror {mirror gm1_out} {
    set cursor $x_start
    row $name nmos [half_height 1] {vssa mirror} [list stage_ref stage_pdio $drain_mirror]
    row_tie
    dummy ${name}_xdl xmm1 vssa 0.9
    set stage_units {}
    foreach side $order {
        gap_tie
        switch $side {
            r  { set unit xmstage_ref_[incr count(r)]; set device xmstage_ref; set drain stage_ref; lappend stage_units $unit }
            c  { set unit xmstage_copy_[incr count(c)]; set device xmstage_copy; set drain stage_pdio; lappend stage_units $unit }
            m1 { set unit xmm1; set device xmm1; set drain mirror; set mirror_unit $unit }
            m2 { set unit xmm2; set device xmm2; set drain gm1_out; set mirror_unit $unit }
        }
        unit $unit $device 1 $drain vssa 0.3
        terminals $unit up down
    }
    gap_tie
    dummy ${name}_xdr xmm1 vssa 0.3
    set stack_x [expr {$cursor + 0.4}]
    gate stage_ref up $stage_units $stack_x
    gate mirror down [list $mirror_unit] $stack_x
    set cursor [expr {$stack_x + 0.15}]
    row_tie
}

# Row N1: fast mirror, bias and logic NMOS
set cursor $x_start
row n1 nmos [half_height 4] {vssa nbias fast en vpre stage_ref} \
    {{mirrorf pgm1 dnf_sw en_b} gm1_out {pgmf hold_b} outf hold {dnf dump} fast_b vint}
row_tie
# fast mirror interdigitated A B B A (A = xmm1f), three fingers to a unit
dummy n1_xdf_l xmm1f vssa
unit xmm1f_0 xmm1f 3 mirrorf vssa 0.5
unit xmm2f_1 xmm2f 3 outf vssa 0.5
unit xmm2f_2 xmm2f 3 outf vssa 0.5
unit xmm1f_3 xmm1f 3 mirrorf vssa 0.5
dummy n1_xdf_r xmm1f vssa
set stack_x [expr {$cursor + 0.4}]
gate mirrorf up {xmm1f_0 xmm2f_1 xmm2f_2 xmm1f_3} $stack_x
set cursor [expr {$stack_x + 0.15}]
foreach name {xmm1f_0 xmm2f_1 xmm2f_2 xmm1f_3} { terminals $name up down }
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
unit xmpre_n xmpre_n 1 vint vpre 0.5
unit xmprex_n xmprex_n 1 gm1_out stage_ref 0.5
gate en_b up {xmholdoff xmpre_n xmprex_n}
unit xmholdinv_n xmholdinv_n 1 hold_b vssa
unit xmoutf_n xmoutf_n 1 gm1_out outf 0.5
gate hold up {xmholdinv_n xmoutf_n}
unit xmoutpre_n xmoutpre_n 1 outf stage_ref
gate hold_b up {xmoutpre_n}
foreach name {xmeninv_n xmdump xmholdoff xmpre_n xmprex_n xmholdinv_n xmoutpre_n} { terminals $name up down }
terminals xmoutf_n up up
row_tie

# Row P1: bias and logic PMOS
set cursor $x_start
row p1 pmos [half_height 6] {vdda vpre stage_ref en fast} \
    {pgm1 {bleed_sw outf} {tailf_sw gm1_out} {tailf hold_b} hold pgmf fast_b dnf en_b vint}
row_tie
unit xmpdio xmpdio 1 pgm1 vdda
unit xmbleed xmbleed 1 bleed_sw vdda 0.5
gate pgm1 up {xmpdio xmbleed}
unit xmbleedsw xmbleedsw 1 pgmf bleed_sw
unit xmfinv_p xmfinv_p 1 fast_b vdda 0.5
gate fast down {xmbleedsw xmfinv_p}
foreach name {xmpdio xmbleed xmfinv_p} { terminals $name up down }
terminals xmbleedsw up up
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
unit xmpre_p xmpre_p 1 vint vpre 0.5
unit xmprex_p xmprex_p 1 gm1_out stage_ref 0.5
gate en down {xmeninv_p xmpoff xmpfoff xmpre_p xmprex_p}
unit xmholdinv_p xmholdinv_p 1 hold_b vdda
unit xmoutpre_p xmoutpre_p 1 outf stage_ref 0.5
gate hold up {xmholdinv_p xmoutpre_p}
unit xmoutf_p xmoutf_p 1 gm1_out outf
gate hold_b up {xmoutf_p}
unit xmdiosw_p xmdiosw_p 1 pgmf dnf
gate fast_b up {xmdiosw_p}
foreach name {xmeninv_p xmpoff xmpfoff xmpre_p xmprex_p xmholdinv_p xmoutpre_p} { terminals $name up down }
foreach name {xmoutf_p xmdiosw_p} { terminals $name up up }
row_tie
row_well

# Row P5: the stage's PMOS, its load xmt5, the first stage's tail xmt1 and the load's diode
# from one 2u x 1u finger, dummies at the ends. A well tie between the diode and xmt1 keeps
# every finger within 20 um of one (LU.a).
set cursor $x_start
row p5 pmos [half_height 5] {vdda stage_pdio} {tail5_sw stage_pdio tail1_sw vint tail1 en_b}
row_tie
dummy p5_xdl xmt5 vdda 0.9
unit xmt5_0 xmt5 20 tail5_sw vdda 0.5
unit xmstage_pdio xmstage_pdio 2 stage_pdio vdda 0.5
row_tie [expr {$row(y) - [half_height 2]}] [expr {$row(y) + [half_height 2]}]
unit xmt1 xmt1 1 tail1_sw vdda
unit xmt5_1 xmt5 20 tail5_sw vdda 0.5
dummy p5_xdr xmt5 vdda
set stack_x [expr {$cursor + 0.4}]
gate stage_pdio down {xmt5_0 xmstage_pdio xmt1 xmt5_1} $stack_x
set cursor [expr {$stack_x + 0.15}]
foreach name {xmt5_0 xmstage_pdio xmt1 xmt5_1} { terminals $name up down }
row_tie
unit xms5 xms5 4 vint tail5_sw
unit xms1 xms1 1 tail1 tail1_sw 0.5
gate en_b up {xms5 xms1}
foreach name {xms5 xms1} { terminals $name up up }
row_tie
row_well

# Rows P2 and P3: both Gm1 pairs in a two-dimensional common centroid
# Row P2 is A B B A and row P3 B A A B for each pair (A on sense_p); each unit is a quarter of
# its device, with a dummy at each end so that every unit sees the same neighbours.
foreach name {p2 p3} order {{a b b a} {b a a b}} {
    set cursor $x_start
    row $name pmos [half_height 5] {vdda tail1 tailf sense_p} {mirror gm1_out mirrorf outf sense_n}
    row_tie
    set a_units {}
    set b_units {}
    foreach pair {g1 g1f} tail {tail1 tailf} drain_a {mirror mirrorf} drain_b {gm1_out outf} {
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
    gate sense_p down $a_units $stack_x
    gate sense_n up $b_units $stack_x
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
set rows_top $y_next


# Band above the rows: the vref divider, the input filter, the nulling resistor and the stage
# reference resistor, with xcref over the divider
# Every M4 strap that reaches the lanes above the band crosses it in the gap between the divider
# and the filter, so that no signal wire runs over a resistor body.
set array_pitch [expr {$divider_w + 0.48}]
set divider_count [expr {$divider_top + $divider_tap + $divider_bottom}]
set filter_segment [expr {double($filter_l) / $filter_count}]
set stage_segment [expr {double($stage_l) / $stage_count}]
if {abs($stage_segment * 200 - round($stage_segment * 200)) > 1e-6} { error "xrstage segments are off the 5 nm grid" }
set band_reach [expr {max($divider_segment, $filter_segment, $null_l) / 2.0 + 0.43}]
set vpre_joint [expr {$divider_top - 1}]
set vref_joint [expr {$divider_top + $divider_tap - 1}]
foreach net {vpre vref} joint [list $vpre_joint $vref_joint] {
    set tap_channel($net) [expr {$joint % 2 ? "band_below" : "band_above"}]
}
set below_lanes {vdda vssa {filter_mid stage_ref} cint_top}
set above_lanes {tia_p tia_n sense_p sense_n gm1_out}
foreach net {vref vpre} {
    if {$tap_channel($net) eq "band_below"} { lappend below_lanes $net } else { set above_lanes [linsert $above_lanes 0 $net] }
}
if {$tap_channel(vref) ne "band_above"} { error "the vref tap is drawn at the top, beside xcref" }
set band_below_y [expr {$rows_top + 2.5 + ([llength $below_lanes] - 1) * $lane_pitch}]
set band_y [expr {$band_below_y + 1.4 + $band_reach}]
channel band_below $band_below_y -$lane_pitch $below_lanes
set band_top [channel band_above [expr {$band_y + $band_reach + 1.4}] $lane_pitch $above_lanes]

proc array_pad {x0 i w l y end} {
    global array_pitch
    set x [expr {$x0 + $i * $array_pitch}]
    set half [expr {$w / 2.0 - 0.07}]
    set sign [expr {$end eq "top" ? 1 : -1}]
    set near [expr {$y + $sign * ($l / 2.0 + 0.055)}]
    set far [expr {$y + $sign * ($l / 2.0 + 0.425)}]
    list [expr {$x - $half}] [expr {min($near, $far)}] [expr {$x + $half}] [expr {max($near, $far)}]
}

# Metal2 jumpers of a series chain in an array: segment c to c + 1 at the top when c is even
proc chain {x0 first count w l y prefix {taps {}}} {
    for {set c 0} {$c < $count - 1} {incr c} {
        set end [expr {$c % 2 ? "bottom" : "top"}]
        set net [expr {[dict exists $taps $c] ? [dict get $taps $c] : "${prefix}_$c"}]
        lassign [array_pad $x0 [expr {$first + $c}] $w $l $y $end] x1 y1
        lassign [array_pad $x0 [expr {$first + $c + 1}] $w $l $y $end] skip skip x2 y2
        wire m2 $net $x1 $y1 $x2 $y2
    }
}

# Divider: xrref1 first from vdda, then xrpre and xrref2, a dummy at each end
set divider_units [expr {$divider_count + 2}]
set divider_x0 [expr {$x_start + 1.5}]
place xrref sg13g2::rppd [expr {$divider_x0 + ($divider_units - 1) * $array_pitch / 2.0}] $band_y \
    w $divider_w l $divider_segment nx $divider_units guard 0 bar 0
chain $divider_x0 1 $divider_count $divider_w $divider_segment $band_y divider [list $vpre_joint vpre $vref_joint vref]
foreach joint [list $vpre_joint $vref_joint] net {vpre vref} {
    set end [expr {$joint % 2 ? "bottom" : "top"}]
    set pad [array_pad $divider_x0 [expr {$joint + 1}] $divider_w $divider_segment $band_y $end]
    stub $tap_channel($net) $net [pad_x $pad] [pad_y $pad]
}
set vdda_pad [array_pad $divider_x0 1 $divider_w $divider_segment $band_y bottom]
stub band_below vdda [pad_x $vdda_pad] [pad_y $vdda_pad]
if {($divider_count - 1) % 2 == 0} { error "the divider must end at the bottom, next to its vssa lane" }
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

# gap for the straps
set gap_x0 [expr {$divider_right + 1.1}]
foreach net {sense_p sense_n vpre vref gm1_out} i {0 1 2 3 4} { set gap_strap($net) [expr {$gap_x0 + $i * 1.0}] }

# Input filter in segments A B B A (A = xrsp), joined at the bottom, terminals at the top
if {$filter_count != 2} { error "the filter array is drawn for two segments of each resistor" }
set filter_x0 [expr {$gap_strap(gm1_out) + 1.6}]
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

# xrnull, gm1_out at the top and cint_top at the bottom
set null_x [expr {$filter_x0 + 3 * $array_pitch + 1.5}]
lassign [resistor xrnull $null_w $null_l $null_x $band_y] null_top null_bottom
stub band_above gm1_out [pad_x $null_top] [pad_y $null_top]
stub band_below cint_top [pad_x $null_bottom] [pad_y $null_bottom]

# xrstage in equal segments, bottoms level with the divider's, both ends at the bottom
if {$stage_count % 2} { error "xrstage needs an even segment count to end at the bottom" }
set stage_x0 [expr {$null_x + 1.5}]
set stage_y [expr {$band_y - $divider_segment / 2.0 + $stage_segment / 2.0}]
place xrstage sg13g2::rppd [expr {$stage_x0 + ($stage_count - 1) * $array_pitch / 2.0}] $stage_y \
    w $stage_w l $stage_segment nx $stage_count guard 0 bar 0
chain $stage_x0 0 $stage_count $stage_w $stage_segment $stage_y stage
foreach i [list 0 [expr {$stage_count - 1}]] net {vdda stage_ref} {
    set pad [array_pad $stage_x0 $i $stage_w $stage_segment $stage_y bottom]
    stub band_below $net [pad_x $pad] [pad_y $pad]
}

# xcint over the rows below the band, one MIM under the 5625 um^2 limit (MIM.g); its top plate
# (PLUS) reaches cint_top at the top right corner, its bottom plate (MINUS, Metal5) is vint.
set cint_edge [expr {$rows_top - 0.5}]
set cint_right [expr {$gap_x0 - 0.9}]
set cint_island_x [expr {$cint_right - 1.02}]
place xcint sg13g2::cap_cmim [expr {$cint_right - $cint / 2.0}] [expr {$cint_edge - $cint / 2.0}] w $cint l $cint
set cint_island [top_plate $cint_island_x $cint_edge]

# xcref over the divider, its bottom plate (vssa) facing the resistor bodies and on the vssa strap
# at the left edge
set vssa_x 1.5
set cref_left [expr {$vssa_x - 1.0}]
set cref_bottom [expr {$band_below_y + 0.5}]
set cref_top [expr {$cref_bottom + $cref}]
place xcref sg13g2::cap_cmim [expr {$cref_left + $cref / 2.0}] [expr {$cref_bottom + $cref / 2.0}] w $cref l $cref
set vref_x [expr {$cref_left + $cref - 1.02}]
set vref_island [top_plate $vref_x $cref_top]
set cref_via [list $vssa_x [expr {$cref_bottom + 1.5}]]

# Metal4 straps
# Each gives its net, x, the channels joined and any further points reached, such as its vias to
# Metal5. One vint strap rises to the xcint bottom plate.
set vint_via [list 41.0 [expr {$cint_edge - $cint + 10.0}]]
set vint_x 72.0
set straps [list \
    vdda 0.5 {p1_below p5_below p2_below p3_below p4_below band_below} {} \
    vssa $vssa_x {n3_below n2a_below n2b_below n1_below band_below} [list [lindex $cref_via 1]] \
    fast 14.0 {n1_below p1_below} {} \
    tail1 18.0 {p5_above p2_below p3_below} {} \
    mirror 22.0 {n2a_above n2a_below n2b_below p2_above p3_above} {} \
    vref $vref_x {band_above} [list $vref_island] \
    mirrorf 30.0 {n1_above p2_above p3_above} {} \
    tailf 35.0 {p1_above p2_below p3_below} {} \
    stage_pdio 36.5 {n2a_above n2b_above p5_above p5_below} {} \
    vint [lindex $vint_via 0] {p1_above} [list [lindex $vint_via 1]] \
    hold 45.5 {n1_above p1_above} {} \
    outf 47.0 {n1_above p1_above p2_above p3_above} {} \
    fast_b 50.0 {n1_above p1_above} {} \
    dnf 51.0 {n1_above p1_above} {} \
    pgm1 53.9 {n1_above p1_above} {} \
    cint_top $cint_island_x {band_below} [list $cint_island] \
    sense_p $gap_strap(sense_p) {p2_below p3_below band_above} {} \
    sense_n $gap_strap(sense_n) {p2_above p3_above band_above} {} \
    vpre $gap_strap(vpre) [list n1_below p1_below $tap_channel(vpre)] {} \
    vref $gap_strap(vref) {p4_above band_above} {} \
    gm1_out $gap_strap(gm1_out) {n3_above n2b_above n1_above p1_above p2_above p3_above band_above} {} \
    pgmf 61.35 {n1_above p1_above} {} \
    en_b 66.5 {n1_above p1_above p5_above p4_above} {} \
    dump 67.5 {n1_above p4_above} {} \
    en 68.75 {n3_below n1_below p1_below} {} \
    stage_ref 70.0 {n2a_above n2b_above n1_below p1_below band_below} {} \
    vint $vint_x {n3_above n1_above p1_above p5_above p4_below} {} \
    hold_b 76.5 {n1_above p1_above} {} \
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
foreach point [list $vint_via $cref_via] {
    lassign $point x y
    rect via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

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
pin vdda 1 metal4 0.5 [expr {$lane_y(p1_below,vdda) + 1.0}]
pin vssa 2 metal4 $vssa_x [expr {$lane_y(n1_below,vssa) + 1.0}]
lane_pin tia_p 3 band_above
lane_pin tia_n 4 band_above
lane_pin pd 5 p4_above
lane_pin fast 6 n1_below
lane_pin en 7 n1_below
lane_pin nbias 8 n1_below
lane_pin ploop 9 p4_below
pin vint 10 metal4 $vint_x [expr {$lane_y(n1_above,vint) + 1.0}]
lane_pin vref 11 band_above
foreach {net channel} {
    tail2g p4_below  tail2g_sw p4_above  pgm1 p1_above  tail1_sw p5_above  pgmf p1_above
    tailf_sw p1_above  hold p1_above  tail1 p5_above  tailf p1_above  outf n1_above
    mirror n2a_above  sense_p band_above  sense_n band_above  mirrorf n1_above  gm1_out n1_above
    stage_ref n1_below  stage_pdio p5_above  tail5_sw p5_above  drain5 n3_above
    cint_top band_below
} {
    lane_pin $net 0 $channel
}
lane_pin vpre 0 $tap_channel(vpre)

# Magic leaves EXTBlock out of the rppd bodies: layout/finish_gds.py adds it to this file.
select top cell
puts "offset_loop: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
