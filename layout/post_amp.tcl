# post_amp layout: CML limiting stages, clocked slicer and latch, from the kit's Magic generators

# Sizes as in blocks/post_amp.sp: total width, length, fingers (um)
set tail_w 100;      set tail_l 0.3;      set tail_ng 25     ;# xmt1, xmt2, xmt3
set diode_w 8;       set diode_l 0.3;     set diode_ng 2     ;# xmdiode
set pull_w 1;        set pull_l 0.13;     set pull_ng 1      ;# xmpull
set ref_w 8;         set ref_l 1;         set ref_ng 2       ;# xmref
set ref_switch_w 2;  set ref_switch_l 0.13; set ref_switch_ng 1 ;# xmref_sw
set pair_w(1) 48;    set pair_l(1) 0.18;  set pair_ng(1) 12  ;# xm1a, xm1b
set pair_w(2) 56;    set pair_l(2) 0.13;  set pair_ng(2) 16  ;# xm2a, xm2b
set pair_w(3) 28;    set pair_l(3) 0.13;  set pair_ng(3) 8   ;# xm3a, xm3b
set load_w 2;        set load_l 8.2                          ;# xr1a to xr3b
set foot_w 20;       set foot_l 0.13;     set foot_ng 4      ;# xmf1, xmf2, xmf3
set gate_up_w 6;     set gate_up_ng 2                        ;# xmg1, xmg2
set gate_down_w 8;   set gate_down_ng 2                      ;# xmg3, xmg4
set slicer_tail_w 13.5; set slicer_tail_ng 3                   ;# xms_tail
set input_w 12;      set input_ng 3                          ;# xms_inp, xms_inn
set regen_p_w 6;     set regen_p_ng 2                        ;# xms_ps, xms_pr
set regen_n_w 3;     set regen_n_ng 1                        ;# xms_ns, xms_nr
set reset_w 1;       set reset_ng 1                          ;# xms_rxs, xms_rxr, xms_rs, xms_rr
set latch_p_w 9;     set latch_p_ng 2                        ;# xml1, xml2, xml5, xml6
set latch_n_w 4.5;   set latch_n_ng 1                        ;# xml3, xml4, xml7, xml8
set out_p_w 6;       set out_p_ng 2                          ;# xmo1
set out_n_w 5;       set out_n_ng 1                          ;# xmo2
set short_l 0.13                                          ;# length of xmg1 to xmo2
set out build/layout/post_amp.gds

source [file join [file dirname [info script]] draw.tcl]

# Rows and their contact reach
# A unit narrower than its row has its contact strips stretched to the row's reach, so that every
# unit of a row meets the same Metal3 bands, one net above the centre and one below.
proc device {inst w l nf x row drain source {kind nmos}} {
    global row_y row_reach
    set y $row_y($row)
    set reach $row_reach($row)
    mos $inst $w $l $nf $x $y $drain $source $kind
    # A single finger's gate strip is under the Metal1 area minimum (M1.d), so it grows outwards.
    if {$nf == 1} {
        set span [expr {[pitch $l] / 2.0}]
        foreach sign {-1 1} {
            rect metal1 [expr {$x - $span}] [expr {$y + $sign * ($w / 2.0 + 0.14)}] [expr {$x + $span}] [expr {$y + $sign * ($w / 2.0 + 0.36)}]
        }
    }
    if {$w / 2.0 - 0.25 >= $reach} return
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]
        set net [expr {$k % 2 ? $source : $drain}]
        wire m2 $net [expr {$xs - 0.1}] [expr {$y - $reach}] [expr {$xs + 0.1}] [expr {$y + $reach}]
    }
}

proc band {net first last row side} {
    global row_y row_reach
    set y $row_y($row)
    if {$side eq "top"} {
        wire m3 $net [unit_left $first] [expr {$y + 0.15}] [unit_right $last] [expr {$y + $row_reach($row)}]
    } else {
        wire m3 $net [unit_left $first] [expr {$y - $row_reach($row)}] [unit_right $last] [expr {$y - 0.15}]
    }
}

proc bus_y {row side} {
    global row_y row_reach
    set sign [expr {$side eq "top" ? 1 : -1}]
    expr {$row_y($row) + $sign * ($row_reach($row) + 0.62 + 0.55)}
}

# Metal1 gate bus over the units, climbing to Metal3 at each stack x
proc gate_bus {net row side insts args} {
    set y [bus_y $row $side]
    set edges {}
    foreach inst $insts {
        gate_to_bus $inst $side $y
        lappend edges [unit_left $inst] [unit_right $inst]
    }
    foreach x $args {
        bus_stack $net $x $y
        lappend edges [expr {$x - 0.25}] [expr {$x + 0.25}]
    }
    rect metal1 [tcl::mathfunc::min {*}$edges] [expr {$y - 0.25}] [tcl::mathfunc::max {*}$edges] [expr {$y + 0.25}]
    return $y
}

# tie (substrate) or ntie (n-well) column over a row's reach, with Metal2 for the bands that cross it
proc tie_column {kind net x row} {
    global row_y row_reach
    set y $row_y($row)
    set reach $row_reach($row)
    $kind $x [expr {$y - $reach}] [expr {$y + $reach}]
    rect via1 [expr {$x - 0.15}] [expr {$y - $reach + 0.15}] [expr {$x + 0.15}] [expr {$y + $reach - 0.15}]
    wire m2 $net [expr {$x - 0.25}] [expr {$y - $reach}] [expr {$x + 0.25}] [expr {$y + $reach}]
}

# Metal3 pad on a tie column, for a Metal4 strap to land on
proc column_pad {net x row} {
    global row_y row_reach
    wire m3 $net [expr {$x - 0.25}] [expr {$row_y($row) - $row_reach($row)}] [expr {$x + 0.25}] [expr {$row_y($row) + $row_reach($row)}]
}

proc strap {net x y1 y2} { vwire m4 $net $x $y1 $y2 0.3 }
proc lane {net x1 x2 y} { hwire m5 $net $x1 $x2 $y 0.5 }

drc off
load post_amp
select top cell

set y_foot 0.0
set y_load 8.9
set y_low 17.0
set y_high 23.84
set y_top 31.0
set column_pitch 19.5
set tie_offset 9.75

set row_y(foot) $y_foot;  set row_reach(foot) [expr {$foot_w / $foot_ng / 2.0 - 0.25}]
set row_y(top) $y_top;    set row_reach(top) 1.75
set row_y(high) $y_high;  set row_reach(high) 1.75
set row_y(low) $y_low;    set row_reach(low) 1.75

# Top row with the mirror diode, the pull-up and the three tails
set tail_finger [finger $tail_w $tail_ng]
device xmpull $pull_w $pull_l $pull_ng -13.0 top pcml vdda pmos
device xmdiode [finger $diode_w $diode_ng] $diode_l $diode_ng -11.3 top pcml vdda pmos
foreach k {1 2 3} {
    set column($k) [expr {($k - 1) * $column_pitch}]
    device xmt$k $tail_finger $tail_l $tail_ng $column($k) top cs$k vdda pmos
    band cs$k xmt$k xmt$k top top
}
band pcml xmpull xmdiode top top

# Bottom row with the reference and the foot switches
device xmref_sw $ref_switch_w $ref_switch_l $ref_switch_ng -14.44 foot pcml pref
device xmref [finger $ref_w $ref_ng] $ref_l $ref_ng -12.0 foot pref vssa
band pref xmref_sw xmref foot top
band pcml xmref_sw xmref_sw foot bottom
set foot_finger [finger $foot_w $foot_ng]
foreach k {1 2 3} {
    device xmf$k $foot_finger $foot_l $foot_ng $column($k) foot foot$k vssa
    band foot$k xmf$k xmf$k foot top
}

# CML pairs in a two-dimensional common centroid
# Row low is A B B A and row high B A A B (A = xmNa). Each unit is a quarter of its device, with a
# dummy at each row end, and both rows sit in one n-well tied to the stage's tail node.
set drain(1,a) s1n;    set drain(1,b) s1p;    set gate(1,a) tia_p;  set gate(1,b) tia_n
set drain(2,a) s2n;    set drain(2,b) s2p;    set gate(2,a) s1p;    set gate(2,b) s1n
set drain(3,a) amp_n;  set drain(3,b) amp_p;  set gate(3,a) s2p;    set gate(3,b) s2n
set drain_x 2.0
foreach k {1 2 3} {
    set x0 $column($k)
    set finger [finger $pair_w($k) $pair_ng($k)]
    if {$pair_ng($k) % 4} { error "pair fingers must split into four units" }
    set nf [expr {$pair_ng($k) / 4}]
    set l $pair_l($k)
    set reach [expr {$finger / 2.0 - 0.25}]
    set row_y(low$k) $y_low;   set row_reach(low$k) $reach
    set row_y(high$k) $y_high; set row_reach(high$k) $reach
    set pitch_unit [expr {2 * [half_width $l $nf] + 0.5}]
    set dummy_half [half_width $l 1]
    set track_edge [expr {2 * $pitch_unit - 0.25}]
    set edge [expr {$track_edge + 0.5 + 2 * $dummy_half}]
    set tie_x($k) [expr {$edge + 0.9}]
    set in_x($k) [expr {$edge + 1.0}]
    foreach row [list low$k high$k] order {{a b b a} {b a a b}} {
        set y $row_y($row)
        set members(a) {}; set members(b) {}
        for {set i 0} {$i < 4} {incr i} {
            set side [lindex $order $i]
            set inst xm$k${side}_${row}_$i
            device $inst $finger $l $nf [expr {$x0 + ($i - 1.5) * $pitch_unit}] $row $drain($k,$side) cs$k pmos
            lappend members($side) $inst
        }
        foreach sign {-1 1} end {l r} {
            set x [expr {$x0 + $sign * ($track_edge + 0.5 + $dummy_half)}]
            device xd$k${row}_$end $finger $l 1 $x $row cs$k cs$k pmos
            rect metal1 [expr {$x - $dummy_half}] [expr {$y - $reach - 0.62}] [expr {$x + $dummy_half}] [expr {$y + $reach + 0.62}]
            tie_column ntie cs$k [expr {$x0 + $sign * $tie_x($k)}] $row
        }
        foreach band [bands $y $reach 3 0.4] net [list $drain($k,a) cs$k $drain($k,b)] {
            set reach_x [expr {$net eq "cs$k" ? $tie_x($k) + 0.25 : $track_edge}]
            wire m3 $net [expr {$x0 - $reach_x}] [lindex $band 0] [expr {$x0 + $reach_x}] [lindex $band 1]
        }
        set bus_a($k,$row) [gate_bus $gate($k,a) $row bottom $members(a) [expr {$x0 + $in_x($k)}]]
        set bus_b($k,$row) [gate_bus $gate($k,b) $row top $members(b) [expr {$x0 - $in_x($k)}]]
    }
    set well_x [expr {$tie_x($k) + 0.61}]
    rect nwell [expr {$x0 - $well_x}] [expr {$y_low - $finger / 2.0 - 0.31}] [expr {$x0 + $well_x}] [expr {$y_high + $finger / 2.0 + 0.31}]
    strap $gate($k,a) [expr {$x0 + $in_x($k)}] $bus_a($k,low$k) $bus_a($k,high$k)
    strap $gate($k,b) [expr {$x0 - $in_x($k)}] $bus_b($k,low$k) $bus_b($k,high$k)

    # loads A left and B right of the axis, feet joined on Metal3 below them
    set pads_a [resistor xr${k}a $load_w $load_l [expr {$x0 - $drain_x}] $y_load]
    set pads_b [resistor xr${k}b $load_w $load_l [expr {$x0 + $drain_x}] $y_load]
    foreach pads [list $pads_a $pads_b] net [list $drain($k,a) $drain($k,b)] {
        wire m2 $net {*}[lindex $pads 0]
        wire m3 $net {*}[lindex $pads 0]
        wire m2 foot$k {*}[lindex $pads 1]
    }
    set load_top [pad_y [lindex $pads_a 0]]
    set load_bottom [pad_y [lindex $pads_a 1]]
    lassign [lindex $pads_a 1] fx1 fy1
    lassign [lindex $pads_b 1] skip skip fx2 fy2
    wire m3 foot$k $fx1 $fy1 $fx2 $fy2

    # drains down to the loads, tail drain down the axis, foot node to its switch
    strap $drain($k,a) [expr {$x0 - $drain_x}] $load_top [expr {$y_high + $reach}]
    strap $drain($k,b) [expr {$x0 + $drain_x}] $load_top [expr {$y_high + $reach}]
    strap cs$k $x0 $y_low [expr {$y_top + $row_reach(top) - 0.2}]
    strap foot$k $x0 $load_bottom [expr {$y_foot + 1.0}]
}

# stage outputs to the next stage's gate straps
foreach k {1 2} {
    set next [expr {$k + 1}]
    lane $drain($k,a) [expr {$column($k) - $drain_x}] [expr {$column($next) - $in_x($next)}] $y_high
    lane $drain($k,b) [expr {$column($k) + $drain_x}] [expr {$column($next) + $in_x($next)}] [expr {$y_low + ($k - 1) * 1.0}]
}

# Slicer axis and the logic beside it
# Row top holds the clock gate pull-ups, the slicer tail and the latch pull-ups. Row high holds the
# slicer's input and regenerative PMOS and the latch's series PMOS, row low every NMOS of both.
set axis 57.1
set inner 1.165
set outer 3.24
set gate_left 50.4
set gate_right 52.22
set latch_left 62.16
set latch_right 63.98
device xmg1 [finger $gate_up_w $gate_up_ng] $short_l $gate_up_ng $gate_left top rst vdda pmos
device xmg2 [finger $gate_up_w $gate_up_ng] $short_l $gate_up_ng $gate_right top rst vdda pmos
device xms_tail [finger $slicer_tail_w $slicer_tail_ng] $short_l $slicer_tail_ng $axis top sat vdda pmos
device xml1 [finger $latch_p_w $latch_p_ng] $short_l $latch_p_ng $latch_left top q1 vdda pmos
device xml5 [finger $latch_p_w $latch_p_ng] $short_l $latch_p_ng $latch_right top qb1 vdda pmos
band rst xmg1 xmg2 top top
band sat xms_tail xms_tail top top
band q1 xml1 xml1 top top
band qb1 xml5 xml5 top top

# The right half is the mirror of the left, so its units take source and drain the other way round.
set input_finger [finger $input_w $input_ng]
set regen_p_finger [finger $regen_p_w $regen_p_ng]
device xms_ps $regen_p_finger $short_l $regen_p_ng [expr {$axis - $outer}] high set xs pmos
device xms_inp $input_finger $short_l $input_ng [expr {$axis - $inner}] high xs sat pmos
device xms_inn $input_finger $short_l $input_ng [expr {$axis + $inner}] high sat xr pmos
device xms_pr $regen_p_finger $short_l $regen_p_ng [expr {$axis + $outer}] high rset xr pmos
device xml2 [finger $latch_p_w $latch_p_ng] $short_l $latch_p_ng $latch_left high q q1 pmos
device xml6 [finger $latch_p_w $latch_p_ng] $short_l $latch_p_ng $latch_right high qb qb1 pmos
band set xms_ps xms_ps high top
band sat xms_inp xms_inn high top
band rset xms_pr xms_pr high top
band q xml2 xml2 high top
band qb xml6 xml6 high top
band xs xms_ps xms_inp high bottom
band xr xms_inn xms_pr high bottom
band q1 xml2 xml2 high bottom
band qb1 xml6 xml6 high bottom

set gate_down_finger [finger $gate_down_w $gate_down_ng]
device xmg3 $gate_down_finger $short_l $gate_down_ng $gate_left low rst gmid
device xmg4 $gate_down_finger $short_l $gate_down_ng $gate_right low gmid vssa
set step 1.31
foreach name {ns rs rxs} net {set set xs} i {2 1 0} {
    set w [expr {$name eq "ns" ? $regen_n_w : $reset_w}]
    set ng [expr {$name eq "ns" ? $regen_n_ng : $reset_ng}]
    device xms_$name $w $short_l $ng [expr {$axis - 0.655 - $i * $step}] low $net vssa
}
foreach name {rxr rr nr} net {xr rset rset} i {0 1 2} {
    set w [expr {$name eq "nr" ? $regen_n_w : $reset_w}]
    set ng [expr {$name eq "nr" ? $regen_n_ng : $reset_ng}]
    device xms_$name $w $short_l $ng [expr {$axis + 0.655 + $i * $step}] low vssa $net
}
foreach name {xml3 xml4 xml7 xml8} net {q q qb qb} i {0 1 2 3} {
    device $name $latch_n_w $short_l $latch_n_ng [expr {61.685 + $i * $step}] low $net vssa
}
band gmid xmg3 xmg4 low top
band set xms_ns xms_rs low top
band xs xms_rxs xms_rxs low top
band xr xms_rxr xms_rxr low top
band rset xms_rr xms_nr low top
band q xml3 xml4 low top
band qb xml7 xml8 low top
band rst xmg3 xmg3 low bottom

# Output driver in an n-well of its own on vddd
set driver_x 70.4
device xmo1 [finger $out_p_w $out_p_ng] $short_l $out_p_ng $driver_x high dout vddd pmos
device xmo2 $out_n_w $short_l $out_n_ng $driver_x low dout vssd
band dout xmo1 xmo1 high top
band dout xmo2 xmo2 low top
band vssd xmo2 xmo2 low bottom

# Well and substrate contacts
set top_ties [list -14.3 -$tie_offset $tie_offset [expr {$column(2) + $tie_offset}] [expr {$column(3) + $tie_offset}] 65.54]
foreach x $top_ties { tie_column ntie vdda $x top }
foreach x [list -$tie_offset $tie_offset [expr {$column(2) + $tie_offset}] [expr {$column(3) + $tie_offset}]] {
    tie_column tie vssa $x foot
}
tie_column tie vssa 66.92 low
foreach x {52.0 65.54} {
    tie_column ntie vdda $x high
    column_pad vdda $x high
    strap vdda $x $y_high [expr {$y_top - 1.0}]
}
set vddd_tie 68.8
tie_column ntie vddd $vddd_tie high

# vdda band under the whole top row, vssa under the bottom row and the slicer's NMOS
wire m3 vdda -14.55 [expr {$y_top - $row_reach(top)}] 65.79 [expr {$y_top - 0.15}]
wire m3 vssa [unit_left xmref] [expr {$y_foot - $row_reach(foot)}] 52.2 [expr {$y_foot - 0.15}]
wire m3 vssa [unit_left xmg4] [expr {$y_low - $row_reach(low)}] 67.17 [expr {$y_low - 0.15}]
wire m3 vddd [expr {$vddd_tie - 0.25}] [expr {$y_high - $row_reach(high)}] [unit_right xmo1] [expr {$y_high - 0.15}]
strap vssa 51.95 [expr {$y_foot - 1.0}] [expr {$y_low - 1.0}]

rect nwell [expr {[lindex $top_ties 0] - 0.61}] [expr {$y_top - 2.31}] [expr {[lindex $top_ties end] + 0.61}] [expr {$y_top + 2.31}]
rect nwell [expr {52.0 - 0.61}] [expr {$y_high - 2.31}] [expr {65.54 + 0.61}] [expr {$y_top}]
rect nwell [expr {$vddd_tie - 0.61}] [expr {$y_high - 2.31}] [expr {[unit_right xmo1] + 0.31}] [expr {$y_high + 2.31}]

# Gate buses of the outer rows
set pcml_y [gate_bus pcml top top {xmdiode xmt1 xmt2 xmt3} -14.44 -11.0]
strap pcml -11.0 $y_top $pcml_y
strap pcml -14.44 [expr {$y_foot - 1.0}] $pcml_y
set en_y [gate_bus en foot bottom {xmref_sw xmf1 xmf2 xmf3} -12.8 52.6]
set pull_y [gate_bus en top bottom xmpull -12.8]
strap en -12.8 $en_y $pull_y
set ncml_y [gate_bus ncml foot top xmref]

# Clock gate inputs
set clk_x 50.7
set low_bottom [bus_y low bottom]
set low_top [bus_y low top]
set high_bottom [bus_y high bottom]
gate_bus clk top top xmg1 $clk_x
gate_bus en top top xmg2 52.6
gate_bus clk low bottom xmg3 $clk_x
gate_bus en low bottom xmg4 52.6
strap clk $clk_x $low_bottom $pcml_y
strap en 52.6 $en_y $pcml_y

# rst from the clock gate to the axis
# Both halves of the slicer are fed from the one strap on the axis, so they see the same length.
set rst_x 50.1
set rst_lane 27.9
strap rst $rst_x [expr {$y_low - 1.0}] [expr {$y_top + 1.0}]
gate_bus rst top top xms_tail $axis
gate_bus rst low bottom {xms_rs xms_rxs xms_rxr xms_rr} $axis
strap rst $axis $low_bottom $pcml_y
lane rst $rst_x $axis $rst_lane

# Slicer straps, mirrored about the axis
set near 0.55
strap sat [expr {$axis - $near}] [expr {$y_high + 0.4}] [expr {$y_top + 1.0}]
strap sat [expr {$axis + $near}] [expr {$y_high + 0.4}] [expr {$y_top + 1.0}]
strap xs [expr {$axis - $near}] [expr {$y_low + 0.4}] [expr {$y_high - 0.4}]
strap xr [expr {$axis + $near}] [expr {$y_low + 0.4}] [expr {$y_high - 0.4}]

# input gates from stage 3
set amp_n_x [expr {$axis - 1.6}]
set amp_p_x [expr {$axis + 1.6}]
gate_bus amp_n high bottom xms_inp $amp_n_x
gate_bus amp_p high bottom xms_inn $amp_p_x
set amp_n_lane [expr {$high_bottom + 0.8}]
strap amp_n $amp_n_x $high_bottom $amp_n_lane
strap amp_p $amp_p_x [expr {$high_bottom - 0.2}] [expr {$high_bottom + 0.2}]
lane amp_n [expr {$column(3) - $drain_x}] $amp_n_x $amp_n_lane
lane amp_p [expr {$column(3) + $drain_x}] $amp_p_x $high_bottom

# Cross-coupled set and rset
# Each has a drain strap and a gate strap, mirrored about the axis, joined on Metal5 below the NMOS
# row and again above the top row, where the latch takes them.
set set_drain_x 54.1
set rset_gate_x 53.5
set rset_drain_x [expr {2 * $axis - $set_drain_x}]
set set_gate_x [expr {2 * $axis - $rset_gate_x}]
set set_lane 12.5
set rset_lane 13.3
set rset_top_lane [expr {$pcml_y + 1.0}]
set set_top_lane [expr {$pcml_y + 1.8}]
gate_bus rset high top xms_ps $rset_gate_x
gate_bus set high top xms_pr $set_gate_x
gate_bus rset low bottom xms_ns $rset_gate_x
gate_bus set low bottom xms_nr $set_gate_x
strap set $set_drain_x $set_lane [expr {$y_high + 1.0}]
strap rset $rset_drain_x $rset_lane [expr {$y_high + 1.0}]
strap rset $rset_gate_x $rset_lane $rset_top_lane
strap set $set_gate_x $set_lane $set_top_lane

# Latch straps
set q1_x 61.85
set q_x 62.45
set qb1_x 63.7
set qb_x 64.4
strap q1 $q1_x [expr {$y_high - 1.0}] [expr {$y_top + 1.0}]
strap qb1 $qb1_x [expr {$y_high - 1.0}] [expr {$y_top + 1.0}]
strap q $q_x [expr {$y_low + 1.0}] [expr {$y_high + 1.0}]
strap qb $qb_x [expr {$y_low + 1.0}] [expr {$y_high + 1.0}]

gate_bus rset top top xml1 $latch_left
gate_bus set top top xml5 $latch_right
strap rset $latch_left $pcml_y $rset_top_lane
strap set $latch_right $pcml_y $set_top_lane
lane rset $rset_gate_x $latch_left $rset_top_lane
lane set $set_gate_x $latch_right $set_top_lane

gate_bus rset low bottom xml3 61.7
gate_bus set low bottom xml7 64.3
strap rset 61.7 $rset_lane $low_bottom
strap set 64.3 $set_lane $low_bottom
lane set $set_drain_x 64.3 $set_lane
lane rset $rset_gate_x 61.7 $rset_lane

# latch feedback gates and the driver, q and qb on Metal5 between the two middle bus levels
set q_lane [expr {($low_top + $high_bottom) / 2.0}]
set qb_lane [expr {$high_bottom + 0.4}]
gate_bus qb high bottom xml2 61.8
gate_bus q high bottom xml6 63.55
gate_bus qb low top xml4 63.0
gate_bus q low top xml8 65.6
gate_bus qb high bottom xmo1 69.6
gate_bus qb low top xmo2 69.6
foreach x {61.8 63.0 69.6} { strap qb $x $low_top $qb_lane }
strap q 63.55 $q_lane $high_bottom
strap q 65.6 $low_top $q_lane
lane q $q_x 65.6 $q_lane
lane qb 61.8 69.6 $qb_lane
strap dout $driver_x [expr {$y_low + 1.0}] [expr {$y_high + 1.0}]

join_wires m2 m3 via2
join_wires m3 m4 via3
join_wires m4 m5 via4

# Ports in the schematic's order, then inner nets for probes
pin vdda 1 metal3 -5.0 [expr {$y_top - 1.0}]
pin vssa 2 metal3 5.0 [expr {$y_foot - 1.0}]
pin vddd 3 metal3 $vddd_tie [expr {$y_high - 1.0}]
pin vssd 4 metal3 $driver_x [expr {$y_low - 1.0}]
pin tia_p 5 metal4 [expr {$column(1) + $in_x(1)}] [expr {($y_low + $y_high) / 2.0}]
pin tia_n 6 metal4 [expr {$column(1) - $in_x(1)}] [expr {($y_low + $y_high) / 2.0}]
pin amp_p 7 metal4 [expr {$column(3) + $drain_x}] [expr {$y_low - 2.0}]
pin amp_n 8 metal4 [expr {$column(3) - $drain_x}] [expr {$y_low - 2.0}]
pin clk 9 metal4 $clk_x $y_high
pin en 10 metal1 0 $en_y
pin dout 11 metal4 $driver_x $y_high
pin ncml 12 metal1 -12.0 $ncml_y
pin pcml 0 metal1 0 $pcml_y
pin pref 0 metal3 -12.0 [expr {$y_foot + 1.0}]
foreach k {1 2 3} {
    pin cs$k 0 metal4 $column($k) [expr {($y_high + $y_top) / 2.0}]
}
pin s1n 0 metal4 [expr {$column(1) - $drain_x}] [expr {$y_low - 2.0}]
pin s1p 0 metal4 [expr {$column(1) + $drain_x}] [expr {$y_low - 2.0}]
pin s2n 0 metal4 [expr {$column(2) - $drain_x}] [expr {$y_low - 2.0}]
pin s2p 0 metal4 [expr {$column(2) + $drain_x}] [expr {$y_low - 2.0}]
pin rst 0 metal4 $axis $y_low
pin sat 0 metal4 [expr {$axis - $near}] $rst_lane
pin xs 0 metal4 [expr {$axis - $near}] $q_lane
pin xr 0 metal4 [expr {$axis + $near}] $q_lane
pin set 0 metal4 $set_drain_x $y_low
pin rset 0 metal4 $rset_drain_x $y_low
pin q 0 metal4 $q_x $y_high
pin qb 0 metal4 $qb_x $y_high

# Magic leaves EXTBlock out of the rppd bodies: layout/finish_gds.py adds it to this file.
select top cell
puts "post_amp: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
