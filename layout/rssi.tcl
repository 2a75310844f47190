# rssi layout: tenth-scale replica of Gm2 with its cascode, the regulating amplifier and its MIM

# Sizes as in blocks/rssi.sp: total width, length, fingers (um)
array set size {
    xmeninv_p {1 0.13 1}    xmeninv_n {0.5 0.13 1}
    xmt {30 0.5 5}          xms {8 0.13 1}           xma {2.4 0.5 1}         xmb {2.4 0.5 1}
    xmdump {0.8 0.13 1}     xmc {8 0.5 2}
    xmpa {4 2 1}            xmpb {4 2 1}             xmda {2 2 1}            xmdb {2 2 1}
    xmca {2 2 1}            xmcb {2 2 1}             xmnm {2 2 1}            xmno {2 2 1}
    xmbp {6 0.5 1}          xmbs {1 0.13 1}          xmbn {2 2 1}            xmat {2 2 1}
    xmnboff {0.5 0.13 1}    xmcgoff {0.5 0.13 1}
}
set ccg 10                                                 ;# xccg, square
set out build/layout/rssi.gds

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

drc off
load rssi
select top cell

set lane_pitch 0.7
set lane_width 0.3
set strap_width 0.6

# Rows
# Lanes are listed from the row outwards. The first lane sits 1.4 um past the devices, which
# leaves room for a gate bus between.
set y_next 0
# drains and sources to the lanes above (up) or below (down), or left to a local wire (none)
proc terminals {name drain_side source_side} {
    global units nets row
    lassign $units($name) x y w l nf
    lassign $nets($name) drain source
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]
        set side [expr {$k % 2 ? $source_side : $drain_side}]
        if {$side eq "none"} continue
        stub $row($side) [expr {$k % 2 ? $source : $drain}] $xs $y
    }
}

# One Metal1 gate bus for the units listed, with its via and stub 0.4 um past the last unit or at x.
# The far-side strip of a single 0.13 um finger is under 0.09 um^2 (M1.d), so it gets a pad.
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
    foreach name $names {
        lassign $units($name) ux uy w l nf
        set span [expr {$nf * [pitch $l] / 2.0}]
        rect metal1 [expr {$ux - $span}] [expr {$uy + $sign * ($w / 2.0 + 0.2)}] [expr {$ux + $span}] $bus_y
        if {$nf == 1 && $l < 0.2} {
            rect metal1 [expr {$ux - $span}] [expr {$uy - $sign * ($w / 2.0 + 0.14)}] [expr {$ux + $span}] [expr {$uy - $sign * ($w / 2.0 + 0.45)}]
        }
    }
    rect via1 [expr {$stack - 0.15}] [expr {$bus_y - 0.15}] [expr {$stack + 0.15}] [expr {$bus_y + 0.15}]
    stub $row($side) $net $stack $bus_y 0.3
}

# well or substrate contact column across the row, to the supply lane below
proc row_tie {} {
    global cursor row row_end
    set x [expr {$cursor + 1.2}]
    set y1 [expr {$row(y) - $row(half)}]
    set y2 [expr {$row(y) + $row(half)}]
    if {$row(kind) eq "pmos"} { ntie $x $y1 $y2; set supply vdda } else { tie $x $y1 $y2; set supply vssa }
    rect via1 [expr {$x - 0.15}] [expr {$row(y) - 0.15}] [expr {$x + 0.15}] [expr {$row(y) + 0.15}]
    stub $row(down) $supply $x $row(y) 0.3
    set cursor [expr {$x + 0.3}]
    set row_end [expr {max($row_end, $cursor)}]
}

set x_start 2.0
set row_end $x_start

# Row N1: amplifier mirror, pair and tail, then the power-down switches and the enable inverter
set cursor $x_start
row n1 nmos [half_height 4] {vssa {sense en}} {{nm db nb} {cg da atail en_b} {pdsense dump}}
row_tie
unit xmnm xmnm 1 nm vssa
unit xmno xmno 1 cg vssa 0.5
gate nm up {xmnm xmno}
unit xmpa xmpa 1 da atail
unit xmpb xmpb 1 db atail 0.5
set stack_x [expr {$cursor + 0.4}]
gate sense down {xmpa} $stack_x
gate pdsense up {xmpb} $stack_x
set cursor [expr {$stack_x + 0.15}]
unit xmat xmat 1 atail vssa
unit xmbn xmbn 1 nb vssa 0.5
gate nb up {xmat xmbn}
foreach name {xmnm xmno xmat xmbn} { terminals $name up down }
foreach name {xmpa xmpb} { terminals $name up up }
unit xmnboff xmnboff 1 nb vssa
gate en_b up {xmnboff}
unit xmeninv_n xmeninv_n 1 en_b vssa
unit xmdump xmdump 1 dump vssa 0.5
gate en down {xmeninv_n xmdump}
foreach name {xmnboff xmeninv_n xmdump} { terminals $name up down }
row_tie

# Row P2: amplifier loads and their copies, the cascode and the inverter
# The diodes sit in the middle, each beside the copy that shares its gate.
set cursor $x_start
row p2 pmos [half_height 4] {vdda {nm da} {db en} cg} {rssi {sense en_b}}
row_tie
unit xmca xmca 1 nm vdda
unit xmda xmda 1 da vdda 0.5
gate da down {xmca xmda}
unit xmdb xmdb 1 db vdda
unit xmcb xmcb 1 cg vdda 0.5
gate db down {xmdb xmcb}
foreach name {xmca xmda xmdb xmcb} { terminals $name down down }
row_tie
unit xmc xmc 2 rssi sense
gate cg down {xmc}
terminals xmc up up
unit xmeninv_p xmeninv_p 1 en_b vdda
unit xmcgoff xmcgoff 1 cg vdda 0.5
gate en down {xmeninv_p xmcgoff}
terminals xmeninv_p up down
terminals xmcgoff down down
row_tie
row_well

# Row P3: the amplifier's bias finger and its switch, then the replica of Gm2
# The tail's five fingers sit between two well ties, as each half of Gm2's tail does.
set cursor $x_start
row p3 pmos [half_height 8] {vdda {ploop tail vint} nb} {{tail_sw sense vref} en_b dump}
row_tie
unit xmbs xmbs 1 nb nb_sw
gate en_b up {xmbs}
unit xmbp xmbp 1 nb_sw vdda
gate ploop down {xmbp}
terminals xmbs down none
terminals xmbp none down
# xmbs source to xmbp drain
set column_a [expr {[unit_right xmbs] - 0.15}]
set column_b [expr {[unit_left xmbp] + 0.15}]
wire m2 nb_sw [expr {$column_a - 0.1}] [expr {$row(y) - 0.15}] [expr {$column_b + 0.1}] [expr {$row(y) + 0.15}]
row_tie
unit xmt xmt 5 tail_sw vdda
gate ploop down {xmt}
terminals xmt up down
row_tie
unit xms xms 1 tail tail_sw
gate en_b up xms
terminals xms down up
# pair side by side, dummies at the ends
# One finger each: split into A B B A, the 1.2 um fingers changed the split and read 11% low at 10 uA.
dummy p3_xd_l xma vdda 0.9
set space 0.5
foreach side {a b} i {0 1} {
    unit xm${side}_$i xm$side 1 [expr {$side eq "a" ? "sense" : "dump"}] tail $space
    terminals xm${side}_$i up down
}
dummy p3_xd_r xma vdda
set stack_x [expr {$cursor + 0.4}]
gate vint down {xma_0} $stack_x
gate vref up {xmb_1} $stack_x
set cursor [expr {$stack_x + 0.15}]
row_tie
row_well

# xccg over the amplifier rows, its bottom plate on the cg strap through a Via4 under the MIM
set vdda_x 3.2
set cg_x 8.5
set ccg_left [expr {$vdda_x - 1.02}]
set ccg_bottom [expr {$lane_y(n1_above,cg) - 4.5}]
set ccg_top [expr {$ccg_bottom + $ccg}]
place xccg sg13g2::cap_cmim [expr {$ccg_left + $ccg / 2.0}] [expr {$ccg_bottom + $ccg / 2.0}] w $ccg l $ccg
set vdda_island [top_plate $vdda_x $ccg_top]
set cg_via [expr {($lane_y(n1_above,cg) + $lane_y(p2_below,cg)) / 2.0}]
rect via4 [expr {$cg_x - 0.25}] [expr {$cg_via - 0.25}] [expr {$cg_x + 0.25}] [expr {$cg_via + 0.25}]

# Metal4 straps
# Each gives its net, x, the channels joined and any further points reached.
set straps [list \
    vdda $vdda_x {p2_below p3_below} [list $vdda_island] \
    nm 5.3 {n1_above p2_below} {} \
    cg $cg_x {n1_above p2_below} [list $cg_via] \
    da 10.7 {n1_above p2_below} {} \
    db 13.7 {n1_above p2_below} {} \
    sense 19.0 {n1_below p2_above p3_above} {} \
    dump 20.3 {n1_above p3_above} {} \
    nb 22.0 {n1_above p3_below} {} \
    en_b 23.5 {n1_above p2_above p3_above} {} \
    en 25.0 {n1_below p2_below} {} \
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

# Port lanes out to the block's sides
set left_edge $x_start
set right_edge $row_end
foreach {channel net x} [list n1_below vssa $left_edge n1_below en $right_edge n1_above pdsense $left_edge \
                             p2_above rssi $right_edge p3_below ploop $left_edge p3_below vint $right_edge \
                             p3_above vref $right_edge] {
    lappend lane_x($channel,$net) $x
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

# Ports in the schematic's order at the block's sides, then inner nets for probes
proc lane_pin {net index channel {x {}}} {
    global lane_x lane_y
    if {$x eq {}} { set x [tcl::mathfunc::min {*}$lane_x($channel,$net)] }
    pin $net $index metal3 $x $lane_y($channel,$net)
}
pin vdda 1 metal4 $vdda_x [expr {$lane_y(p3_below,vdda) - 1.0}]
lane_pin vssa 2 n1_below $left_edge
lane_pin vint 3 p3_below $right_edge
lane_pin vref 4 p3_above $right_edge
lane_pin ploop 5 p3_below $left_edge
lane_pin en 6 n1_below $right_edge
lane_pin pdsense 7 n1_above $left_edge
lane_pin rssi 8 p2_above $right_edge
lane_pin tail 0 p3_below
lane_pin tail_sw 0 p3_above
lane_pin sense 0 n1_below
lane_pin cg 0 n1_above

select top cell
puts "rssi: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
