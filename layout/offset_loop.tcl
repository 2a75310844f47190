# offset_loop layout: Gm1, fast-settle Gm, hold logic and Gm2 under the integrator MIM, vref divider beside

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
    xmt3 {288 0.5 48}       xms3 {80 0.13 8}         xmg2a {24 0.5 4}        xmg2b {24 0.5 4}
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

drc off
load offset_loop
select top cell

set lane_pitch 0.7
set lane_width 0.3
set strap_width 0.6

# Channels
# A channel is a set of Metal3 lanes beside a row, one net to a lane unless their spans keep apart.
# Metal2 stubs climb from the row's terminals to the lanes, Metal4 straps join lanes across rows.
proc channel {name y step lanes} {
    global lane_y lane_list
    set i 0
    foreach lane $lanes {
        foreach net $lane { set lane_y($name,$net) [expr {$y + $i * $step}] }
        incr i
    }
    set lane_list($name) $lanes
    return [expr {$y + ($i - 1) * $step}]
}

proc stub {channel net x y {width 0.2}} {
    global lane_y lane_x
    if {![info exists lane_y($channel,$net)]} { error "no lane for $net in $channel" }
    set target $lane_y($channel,$net)
    set end [expr {$target > $y ? $target + 0.2 : $target - 0.2}]
    wire m2 $net [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] $end
    lappend lane_x($channel,$net) $x
}

# Rows
# Lanes are listed from the row outwards. The first lane sits 1.4 um past the devices, which
# leaves room for a gate bus between.
set y_next 0
proc row {name kind half below above} {
    global row y_next cursor
    set reach [expr {$half + 1.4}]
    set y [expr {$y_next + ([llength $below] - 1) * 0.7 + $reach}]
    channel ${name}_below [expr {$y - $reach}] -0.7 $below
    set top [channel ${name}_above [expr {$y + $reach}] 0.7 $above]
    set y_next [expr {$top + 1.5}]
    array set row [list name $name y $y kind $kind half $half down ${name}_below up ${name}_above]
    set row(first) [expr {$cursor + 0.3}]
}

# unit of nf fingers of a schematic device, space um right of the last item
proc unit {name device nf drain source {space 0.9}} {
    global size cursor row nets
    lassign $size($device) w l ng
    set x [expr {$cursor + $space + [half_width $l $nf]}]
    mos $name [finger $w $ng] $l $nf $x $row(y) $drain $source $row(kind)
    set nets($name) [list $drain $source]
    set cursor [expr {$x + [half_width $l $nf]}]
}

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

# One Metal1 gate bus for the units listed; its via and stub sit 0.4 um past the last unit, or at x.
proc gate {net side names {x {}}} {
    global units row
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
    foreach name $names { gate_to_bus $name [expr {$side eq "up" ? "top" : "bottom"}] $bus_y }
    rect via1 [expr {$stack - 0.15}] [expr {$bus_y - 0.15}] [expr {$stack + 0.15}] [expr {$bus_y + 0.15}]
    stub $row($side) $net $stack $bus_y 0.3
}

# dummy of one finger: all its terminals on the supply through Metal1
proc dummy {name device supply {space 0.5}} {
    global units row
    unit $name $device 1 $supply $supply $space
    lassign $units($name) x y w l
    set half [half_width $l 1]
    rect metal1 [expr {$x - $half}] [expr {$y - [half_height $w]}] [expr {$x + $half}] [expr {$y + [half_height $w]}]
    stub $row(down) $supply [expr {$x + [pitch $l] / 2.0}] $y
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

# one n-well over a PMOS row and its gate buses
proc row_well {} {
    global cursor row
    set reach [expr {$row(half) + 0.9}]
    rect nwell [expr {$row(first) - 0.6}] [expr {$row(y) - $reach}] [expr {$cursor + 0.6}] [expr {$row(y) + $reach}]
}

set x_start 2.0

# Row N1: mirrors, bias and logic NMOS
set cursor $x_start
row n1 nmos [half_height 4] {vssa nbias fast en vref} \
    {mirror vint mirrorf outf hold pgm1 dnf_sw dnf pgmf fast_b en_b dump hold_b}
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
unit xmholdn xmholdn 1 hold vssa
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
set n1_right $cursor

# Row P1: bias and logic PMOS
set cursor $x_start
row p1 pmos [half_height 6] {vdda vref en en_b fast} \
    {pgm1 tail1_sw bleed_sw tail1 pgmf fast_b tailf_sw hold dnf tailf vint hold_b outf}
row_tie
unit xmpdio xmpdio 1 pgm1 vdda
unit xmt1 xmt1 1 tail1_sw vdda 0.5
unit xmbleed xmbleed 1 bleed_sw vdda 0.5
gate pgm1 up {xmpdio xmt1 xmbleed}
unit xms1 xms1 1 tail1 tail1_sw
gate en_b down {xms1}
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
gate en_b down {xmsf}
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
set p1_right $cursor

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
foreach i {0 1} {
    unit xmt3_$i xmt3 24 tail2g_sw vdda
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
set p4_right $cursor

# lane spans, for choosing straps
foreach key [lsort [array names lane_x]] {
    set xs $lane_x($key)
    puts [format "span %-22s %8.2f %8.2f  %s" $key [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $lane_y($key)]
}
puts "rights: $n1_right $p1_right $p4_right y_next $y_next"

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
