# bias layout: constant-gm and supply-referred bias with start-up and power-down

# Sizes as in blocks/bias.sp: total width, length, fingers (um)
set gm_unit 2;     set gm_l 1                             ;# xmcoren one unit, xmcoredegen four
set copy_w 8;      set copy_l 1;      set copy_ng 4       ;# xmcopypbias, in the units of xmcoredegen
set clear_w 4;     set clear_l 1                          ;# xmclear
set refn_w 2;      set refn_l 1                           ;# xmrefnbias
set core_w 6;      set core_l 1                           ;# xmcorep, xmcoremirror, xmcopynbias, xmrefpbias, xmtail
set pair_w 4;      set pair_l 1                           ;# xminref, xminsense, two units each
set load_w 1;      set load_l 2                           ;# xmloadref, xmloadout, two units each
set follow_w 40;   set follow_l 1;    set follow_ng 8     ;# xmfollow
set loop_w 10;     set loop_ng 2                          ;# xmfollowloop
set mirror_finger 3; set mirror_l 0.5                     ;# xmmaster and its copies
set refloop_w 24;  set refloop_l 0.5; set refloop_ng 4    ;# xmrefloop
set refcore_w 8;   set refcore_l 0.5                      ;# xmrefcore, xmreffollow
set refcml_w 4;    set refcml_l 1                         ;# xmrefcml
set refinj_w 2;    set refinj_l 0.5                       ;# xmrefinj
set foot_w 10;     set foot_ng 2                          ;# xmdegenon, xmdegenpbiason
set senseon_w 20;  set senseon_ng 4                       ;# xmsenseon
set latchp_w 0.15; set latchp_l 2                          ;# xmlatchp
set switch_l 0.13                                         ;# the other switches, the inverter and the latch
array set switch_w {
    xmeninvp 1  xmeninvn 0.5  xmset 1  xmsetstart 2  xmlatchn 0.3  xmlatchbarn 0.3  xmlatchbarp 0.3  xmkick 2  xmkickon 4
    xmclearon 2  xmtapon 4  xmpgmoff 1  xmpbiasoff 1  xmngmoff 1  xmnbiasoff 1  xmdriveoff 1  xmmirroroff 2
    xmcoreoff 2  xmfollowoff 2  xmcmloff 1  xminjoff 1  xmloopoff 1
}
set degen_w 1;     set degen_l 45.5;  set degen_pieces 2  ;# xrdegen, xrdegenpbias
set tap_w 0.5;     set tap_l 77;      set tap_pieces 4    ;# xrtap0 to xrtap4
set sense_w 2;     set sense_l 35.5;  set sense_pieces 2  ;# xrsense
set cap_size 4                                            ;# xcpowerup, xcpowerupbar, square
set out build/layout/bias.gds

source [file join [file dirname [info script]] draw.tcl]

drc off
load bias
select top cell
set lane_pitch 0.7
set stack_gap 1.1    ;# room for a bus stack between two units

# Rows
# A row is a line of units between two Metal1 gate buses. Every source and drain column reaches on
# Metal2 to the Metal3 lane of its net below or above the row; lanes, buses and straps are drawn last.
# An entry is a unit {inst kind w l nf drain gate source side}, a gap in um, "tie", or {at x}, which
# centres the next unit on x.
proc row {name x bottom rail below above entries} {
    global rows units lane lane_x bus_x lane_pitch
    set height 0
    foreach entry $entries {
        if {[llength $entry] > 2} {
            lassign $entry inst kind w l nf
            set height [expr {max($height, double($w) / $nf)}]
        }
    }
    set below_span [expr {1.0 + $lane_pitch * ([llength $below] - 1)}]
    set above_span [expr {1.0 + $lane_pitch * ([llength $above] - 1)}]
    set y [expr {$bottom + $below_span + 0.92 + $height / 2.0}]
    set bus(bottom) [expr {$y - $height / 2.0 - 0.92}]
    set bus(top) [expr {$y + $height / 2.0 + 0.92}]
    set rows($name) [list $y $height $bus(bottom) $bus(top) [expr {$bus(top) + $above_span}]]
    foreach lanes [list $below $above] sign {-1 1} side {bottom top} {
        set k 0
        foreach nets $lanes {
            foreach net $nets { set lane($name,$net) [expr {$bus($side) + $sign * (0.8 + $lane_pitch * $k)}] }
            incr k
        }
    }

    foreach entry $entries {
        if {$entry eq "tie"} {
            tie_to_lane $name [expr {$x + 0.3}] $rail
            set x [expr {$x + 1.1}]
            continue
        }
        if {[llength $entry] == 1} { set x [expr {$x + $entry}]; continue }
        if {[lindex $entry 0] eq "at"} { set at [lindex $entry 1]; continue }
        lassign $entry inst kind w l nf drain gate source side
        set finger [finger $w $nf]
        if {$finger < 0.3} {
            set offset [expr {$l / 2.0 + 0.22}]
            set half [expr {$offset + 0.15}]
            set span 0.4
        } else {
            set half [half_width $l $nf]
            set span [expr {$nf * [pitch $l] / 2.0}]
        }
        if {[info exists at]} { set cx $at; unset at } else { set cx [expr {$x + $half}] }
        if {$finger < 0.3} {
            narrow_mos $inst $finger $l $cx $y $drain $source $kind
            set columns [list [expr {$cx - $offset}] [expr {$cx + $offset}]]
        } else {
            mos $inst $finger $l $nf $cx $y $drain $source $kind
            set columns {}
            for {set k 0} {$k <= $nf} {incr k} { lappend columns [expr {$cx + ($k - $nf / 2.0) * [pitch $l]}] }
        }

        # source and drain Metal1 of a finger of 0.3 um or less is under the minimum area (M1.d)
        if {$finger <= 0.3} {
            foreach column $columns sign {-1 1} {
                rect metal1 [expr {$column + $sign * 0.3}] [expr {$y - 0.105}] [expr {$column - $sign * 0.15}] [expr {$y + 0.105}]
            }
        }

        # columns to lanes
        set k 0
        foreach column $columns {
            set net [expr {$k % 2 ? $source : $drain}]
            incr k
            if {![info exists lane($name,$net)]} continue
            set target $lane($name,$net)
            set end [expr {$target > $y ? $target + 0.2 : $target - 0.2}]
            wire m2 $net [expr {$column - 0.1}] $y [expr {$column + 0.1}] $end
            lappend lane_x($name,$net) $column
        }

        # gate to its bus, or a dummy shorted on Metal1
        if {$side eq "cover"} {
            rect metal1 [expr {$cx - $half}] [expr {$y - $finger / 2.0 - 0.37}] [expr {$cx + $half}] [expr {$y + $finger / 2.0 + 0.37}]
        } else {
            set sign [expr {$side eq "top" ? 1 : -1}]
            rect metal1 [expr {$cx - $span}] [expr {$y + $sign * ($finger / 2.0 + 0.2)}] [expr {$cx + $span}] $bus($side)
            lappend bus_x($name,$side,$gate) [expr {$cx - $span}] [expr {$cx + $span}]
            # the unused gate strip of a short single finger is under the Metal1 minimum area (M1.d)
            if {$span < 0.3 && $finger >= 0.3} {
                rect metal1 [expr {$cx - $span}] [expr {$y - $sign * ($finger / 2.0 + 0.14)}] \
                    [expr {$cx + $span}] [expr {$y - $sign * ($finger / 2.0 + 0.45)}]
            }
        }
        set x [expr {$cx + $half + 0.5}]
    }
}
proc row_top {name} { global rows; expr {[lindex $rows($name) 4] + 0.4} }
proc beside {inst} { expr {[unit_right $inst] + 0.8} }
proc switch_unit {inst kind drain gate source side} {
    global switch_w switch_l
    list $inst $kind $switch_w($inst) $switch_l 1 $drain $gate $source $side
}

# Contacts of the narrow weak PMOS sit 0.03 um further out, and its gate contact covers half the
# length. A full-length gate strip comes within 0.12 um of the source and drain Metal1 (M1.b).
proc narrow_mos {inst w l x y drain source kind} {
    global units
    place $inst sg13g2::sg13_lv_$kind $x $y w $w l $l nf 1 guard 0 conn_gates 0 polycov 50 viagate 0
    set units($inst) [list $x $y $w $l 1]
    foreach sign {-1 1} net [list $drain $source] {
        set column [expr {$x + $sign * ($l / 2.0 + 0.22)}]
        wire m2 $net [expr {$column - 0.1}] [expr {$y - 0.15}] [expr {$column + 0.1}] [expr {$y + 0.15}]
    }
}

# substrate or n-well contact column, joined to the rail's lane on Metal2
proc tie_to_lane {name x rail} {
    global rows lane lane_x
    lassign $rows($name) y height
    set y1 [expr {$y - $height / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    if {$rail eq "vdda"} { ntie $x $y1 $y2 } else { tie $x $y1 $y2 }
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    vwire m2 $rail $x $y $lane($name,$rail) 0.3
    lappend lane_x($name,$rail) $x
}

# Metal4 strap of a net at x, onto its lane and gate bus in each row named (row.lane for the lane
# alone); a number is a plain y.
proc strap {net x stops} {
    global rows lane lane_x bus_x
    set ys {}
    foreach stop $stops {
        if {[string is double -strict $stop]} { lappend ys $stop; continue }
        lassign [split $stop .] name part
        set found 0
        if {[info exists lane($name,$net)]} {
            lappend ys $lane($name,$net)
            lappend lane_x($name,$net) $x
            set found 1
        }
        foreach side {bottom top} index {2 3} {
            if {$part eq "lane" || ![info exists bus_x($name,$side,$net)]} continue
            set y [lindex $rows($name) $index]
            bus_stack $net $x $y
            lappend bus_x($name,$side,$net) [expr {$x - 0.25}] [expr {$x + 0.25}]
            lappend ys $y
            set found 1
        }
        if {!$found} { error "$net has nothing in row $stop" }
    }
    vwire m4 $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.6
}

# Metal3 lane of a net out to x
proc reach {name net x} { global lane_x; lappend lane_x($name,$net) $x }

# Resistor row
# Series pieces of one width, side by side at one pitch, with their tops at y = 0. Returns the pads.
proc pieces {names w l x pitch} {
    set result {}
    foreach name $names {
        lappend result [resistor $name $w $l $x [expr {-$l / 2.0}]]
        set x [expr {$x + $pitch}]
    }
    return $result
}
proc jumper {a b} {
    rect metal2 [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
        [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]
}
# a dummy's two ends joined on Metal2 beside it
proc short_dummy {pads sign} {
    lassign $pads top bottom
    set x [expr {[pad_x $top] + $sign * 0.7}]
    rect metal2 [expr {$x - 0.15}] [lindex $bottom 1] [expr {$x + 0.15}] [lindex $top 3]
    rect metal2 [pad_x $top] [lindex $top 1] $x [lindex $top 3]
    rect metal2 [pad_x $bottom] [lindex $bottom 1] $x [lindex $bottom 3]
}

# Tap array: five resistors of four pieces each, a dummy at each end
set tap_piece [expr {double($tap_l) / $tap_pieces}]
set tap_pitch 1.2
set tap_x0 -23.0
set names [list xdtap_l]
for {set i 0} {$i < 5} {incr i} {
    for {set s 0} {$s < $tap_pieces} {incr s} { lappend names xrtap${i}_$s }
}
lappend names xdtap_r
set tap_pads [pieces $names $tap_w $tap_piece $tap_x0 $tap_pitch]
set tap_count [expr {5 * $tap_pieces}]
# piece j and j + 1 meet at the bottom when j is even, so every outer end is at the top
for {set j 0} {$j < $tap_count - 1} {incr j} {
    set end [expr {$j % 2 ? 0 : 1}]
    jumper [lindex $tap_pads [expr {$j + 1}] $end] [lindex $tap_pads [expr {$j + 2}] $end]
}
short_dummy [lindex $tap_pads 0] -1
short_dummy [lindex $tap_pads end] 1

# Degeneration pair: xrdegen left of xrdegenpbias, both drawn alike, dummies at the ends
set degen_piece [expr {double($degen_l) / $degen_pieces}]
set degen_pitch [expr {$degen_w + 0.8}]
set degen_x0 [expr {$tap_x0 + ($tap_count + 1) * $tap_pitch + 1.6}]
set degen_pads [pieces {xddegen_l xrdegen_0 xrdegen_1 xrdegenpbias_0 xrdegenpbias_1 xddegen_r} \
                    $degen_w $degen_piece $degen_x0 $degen_pitch]
jumper [lindex $degen_pads 1 1] [lindex $degen_pads 2 1]
jumper [lindex $degen_pads 3 1] [lindex $degen_pads 4 1]
short_dummy [lindex $degen_pads 0] -1
short_dummy [lindex $degen_pads end] 1

# Sense resistor
set sense_piece [expr {double($sense_l) / $sense_pieces}]
set sense_pitch [expr {$sense_w + 0.8}]
set sense_x0 [expr {$degen_x0 + 5 * $degen_pitch + 0.5 * ($degen_w + $sense_w) + 1.6}]
set sense_pads [pieces {xrsense_0 xrsense_1} $sense_w $sense_piece $sense_x0 $sense_pitch]
jumper [lindex $sense_pads 0 1] [lindex $sense_pads 1 1]

# N1: power-down feet over their resistors, enable inverter, start-up latch and kick
# its first tie clears the escape of the tap array's left dummy
row n1 [expr {$tap_x0 - 1.3}] 0.8 vssa \
    {vssa {kickfoot clearfoot tapfoot degenfoot degenpbiasfoot sensefoot} {vdda degen degenpbias sense} tap} \
    {{en_b start} {startbar pgm}} [list \
    tie 2.4 \
    [switch_unit xmeninvn nmos en_b en vssa bottom] $stack_gap \
    [switch_unit xmset nmos startbar en_b vssa top] $stack_gap \
    [switch_unit xmlatchn nmos start startbar vssa top] \
    [switch_unit xmlatchbarn nmos startbar start vssa top] $stack_gap \
    [switch_unit xmkick nmos pgm start kickfoot top] $stack_gap \
    [switch_unit xmkickon nmos kickfoot en vssa bottom] $stack_gap \
    [list xmclear nmos $clear_w $clear_l 1 start ngm clearfoot top] \
    [switch_unit xmclearon nmos clearfoot en vssa bottom] \
    tie {at 0} \
    [switch_unit xmtapon nmos tapfoot en vssa bottom] {at 6.2} \
    [list xmdegenon nmos $foot_w $switch_l $foot_ng degenfoot en vssa bottom] {at 10.4} \
    [list xmdegenpbiason nmos $foot_w $switch_l $foot_ng degenpbiasfoot en vssa bottom] {at 16.0} \
    [list xmsenseon nmos $senseon_w $switch_l $senseon_ng sensefoot en vssa bottom] \
    tie]

# resistor ends up to the lanes under N1
set ends [list vssa [lindex $tap_pads 0 0] vssa [lindex $tap_pads end 0] \
              vssa [lindex $degen_pads 0 0] vssa [lindex $degen_pads end 0] \
              vdda [lindex $tap_pads 1 0] tap [lindex $tap_pads 16 0] tapfoot [lindex $tap_pads $tap_count 0]]
foreach net {degen degenfoot degenpbias degenpbiasfoot} i {1 2 3 4} { lappend ends $net [lindex $degen_pads $i 0] }
foreach net {sense sensefoot} i {0 1} { lappend ends $net [lindex $sense_pads $i 0] }
foreach {net pad} $ends {
    escape $net $pad $lane(n1,$net)
    reach n1 $net [pad_x $pad]
}

# N2: constant-gm pair B B A B B (A = xmcoren, B = a quarter of xmcoredegen) with dummies
set gm [list $gm_unit $gm_l 1]
row n2 -15.92 [row_top n1] vssa {vssa {degen degenpbias}} {ngm pgm {nbias pbias}} [list \
    tie \
    [switch_unit xmnbiasoff nmos nbias en_b vssa top] \
    [switch_unit xmngmoff nmos ngm en_b vssa top] $stack_gap \
    [list xmrefnbias nmos $refn_w $refn_l 1 nbias nbias vssa top] $stack_gap \
    [list xdgm_l nmos {*}$gm vssa "" vssa cover] \
    [list xmcoredegen_0 nmos {*}$gm pgm ngm degen bottom] \
    [list xmcoredegen_1 nmos {*}$gm pgm ngm degen bottom] \
    [list xmcoren nmos {*}$gm ngm ngm vssa bottom] \
    [list xmcoredegen_2 nmos {*}$gm pgm ngm degen bottom] \
    [list xmcoredegen_3 nmos {*}$gm pgm ngm degen bottom] \
    [list xdgm_r nmos {*}$gm vssa "" vssa cover] $stack_gap \
    [list xmcopypbias nmos $copy_w $copy_l $copy_ng pbias ngm degenpbias bottom] \
    tie]

# N3: V/R followers, amplifier loads A B B A (A = xmloadref) with dummies
set load [list [expr {$load_w / 2.0}] $load_l 1]
row n3 -16.58 [row_top n2] vssa {vssa sense} {{mirror ploop loadgate} drive} [list \
    tie \
    [switch_unit xmdriveoff nmos drive en_b vssa top] \
    [list xmfollow nmos $follow_w $follow_l $follow_ng mirror drive sense bottom] \
    [list xmfollowloop nmos $loop_w $follow_l $loop_ng ploop drive sense bottom] [expr {$stack_gap + 1.6}] \
    [list xdload_l nmos {*}$load vssa "" vssa cover] \
    [list xmloadref_0 nmos {*}$load loadgate loadgate vssa bottom] \
    [list xmloadout_0 nmos {*}$load drive loadgate vssa bottom] \
    [list xmloadout_1 nmos {*}$load drive loadgate vssa bottom] \
    [list xmloadref_1 nmos {*}$load loadgate loadgate vssa bottom] \
    [list xdload_r nmos {*}$load vssa "" vssa cover] \
    tie]

# N4: V/R reference devices and their power-down switches
row n4 0.0 [row_top n3] vssa {vssa} {{ncore nfollow ncml ninj}} [list \
    tie {at 2.0} \
    [list xmrefcore nmos $refcore_w $refcore_l 1 ncore ncore vssa bottom] \
    [switch_unit xmcoreoff nmos ncore en_b vssa top] $stack_gap \
    {at 6.4} [list xmreffollow nmos $refcore_w $refcore_l 1 nfollow nfollow vssa bottom] \
    [switch_unit xmfollowoff nmos nfollow en_b vssa top] $stack_gap \
    {at 10.5} [list xmrefcml nmos $refcml_w $refcml_l 1 ncml ncml vssa bottom] \
    [switch_unit xmcmloff nmos ncml en_b vssa top] $stack_gap \
    {at 17.5} [list xmrefinj nmos $refinj_w $refinj_l 1 ninj ninj vssa bottom] \
    [switch_unit xminjoff nmos ninj en_b vssa top] $stack_gap \
    tie]

# P4: constant-gm PMOS and the amplifier pair A B B A (A = xminref) with dummies
# The fixed centres keep the ngm, nbias and en straps clear of the start and startbar straps.
set core [list $core_w $core_l 1]
set pair [list [expr {$pair_w / 2.0}] $pair_l 1]
row p4 -18.0 [expr {[row_top n4] + 1.5}] vdda {{ngm nbias pgm pbias} loadgate drive} {vdda tail} [list \
    tie {at -15.4} \
    [list xmcoremirror pmos {*}$core ngm pgm vdda bottom] \
    {at -12.5} [list xmcopynbias pmos {*}$core nbias pgm vdda bottom] \
    {at -7.56} [list xmcorep pmos {*}$core pgm pgm vdda bottom] $stack_gap \
    [switch_unit xmpgmoff pmos pgm en vdda top] \
    [switch_unit xmpbiasoff pmos pbias en vdda top] $stack_gap \
    [list xmrefpbias pmos {*}$core pbias pbias vdda top] \
    [list xmtail pmos {*}$core tail pgm vdda bottom] $stack_gap \
    [list xdpair_l pmos {*}$pair vdda "" vdda cover] \
    [list xminref_0 pmos {*}$pair loadgate tap tail top] \
    [list xminsense_0 pmos {*}$pair drive sense tail bottom] \
    [list xminsense_1 pmos {*}$pair drive sense tail bottom] \
    [list xminref_1 pmos {*}$pair loadgate tap tail top] \
    [list xdpair_r pmos {*}$pair vdda "" vdda cover] \
    tie]

# P5: V/R mirror, master and copies interdigitated on one gate line with dummies
# M C F L M C F I F C M L F C M (M master, C core, F follow, L cml, I inj), each unit one finger
set entries [list tie {at -18.3} \
    [list xmlatchp pmos $latchp_w $latchp_l 1 start startbar vdda top] {at -14.6} \
    [switch_unit xmlatchbarp pmos startbar start vdda top] \
    [switch_unit xmsetstart pmos start en vdda top] {at -11.9} \
    [switch_unit xmeninvp pmos en_b en vdda top] \
    [switch_unit xmmirroroff pmos mirror en vdda top] \
    [switch_unit xmloopoff pmos ploop en vdda top] \
    [list xmrefloop pmos $refloop_w $refloop_l $refloop_ng ploop ploop vdda top] $stack_gap \
    tie \
    [list xdmirror_l pmos $mirror_finger $mirror_l 1 vdda "" vdda cover]]
array set copy_net {M mirror C ncore F nfollow L ncml I ninj}
array set copy_name {M xmmaster C xmcopycore F xmcopyfollow L xmcopycml I xmcopyinj}
set i 0
foreach letter {M C F L M C F I F C M L F C M} {
    lappend entries [list $copy_name($letter)_$i pmos $mirror_finger $mirror_l 1 $copy_net($letter) mirror vdda bottom]
    incr i
}
lappend entries [list xdmirror_r pmos $mirror_finger $mirror_l 1 vdda "" vdda cover] tie
row p5 -20.77 [row_top p4] vdda {vdda mirror {start ncore} {startbar nfollow} {en_b ncml} {ploop ninj}} {} $entries

# one n-well under both PMOS rows
lassign $rows(p4) p4_y p4_height
lassign $rows(p5) p5_y p5_height
rect nwell [expr {[unit_left xmlatchp] - 1.42}] [expr {$p4_y - $p4_height / 2.0 - 0.31}] \
    [expr {[unit_right xdmirror_r] + 1.41}] [expr {$p5_y + $p5_height / 2.0 + 0.31}]

# Start-up caps above the latch
# Each plate lands on Metal4 below the cap: the top plate through TopMetal1 and TopVia1, the bottom
# plate through a Metal5 tab. Both vias keep 1 um from the MIM (MIM.i, and TopVia1 to its contact).
set vssa_x [expr {$tap_x0 - 1.9}]
set cap_edge [expr {[row_top p5] + 2.4}]
set cap_contact [expr {$cap_edge - 1.5}]
foreach {inst cx top_net bottom_net sign} [list xcpowerupbar [expr {$vssa_x + 1.2}] startbar vssa 1 \
                                               xcpowerup -17.0 vdda start -1] {
    place $inst sg13g2::cap_cmim $cx [expr {$cap_edge + $cap_size / 2.0}] w $cap_size l $cap_size
    # the TopMetal1 strip stays inside the MIM contact, or it leaves a sliver under 1.64 um (TM1.a)
    set top_x [expr {$cx + $sign * ($cap_size / 2.0 - 1.02)}]
    set bottom_x [expr {$cx - $sign * max($cap_size / 2.0 - 0.82, 1.2)}]
    rect metal6 [expr {$top_x - 0.82}] [expr {$cap_edge - 2.32}] [expr {$top_x + 0.82}] [expr {$cap_edge + 0.6}]
    rect via5 [expr {$top_x - 0.5}] [expr {$cap_edge - 2.0}] [expr {$top_x + 0.5}] [expr {$cap_edge - 1.0}]
    rect via4 [expr {$top_x - 0.25}] [expr {$cap_edge - 1.75}] [expr {$top_x + 0.25}] [expr {$cap_edge - 1.25}]
    rect metal5 [expr {$bottom_x - 0.6}] [expr {$cap_edge - 2.1}] [expr {$bottom_x + 0.6}] [expr {$cap_edge - 0.5}]
    rect via4 [expr {$bottom_x - 0.25}] [expr {$cap_edge - 1.75}] [expr {$bottom_x + 0.25}] [expr {$cap_edge - 1.25}]
    set plate_x($top_net) $top_x
    set plate_x($bottom_net) $bottom_x
}

# Metal4 straps
# start reaches P5's gate bus at the cap's strap, left of the latch, so that the bus stays clear of en's,
# which xmsetstart takes to the right of xmlatchbarp.
set straps [list \
    vdda [expr {[pad_x [lindex $tap_pads 1 0]] + 0.6}] {n1 p4 p5} \
    vssa $vssa_x [list n1 n2 n3 n4 $cap_contact] \
    en [beside xmkick] {n1 p4 p5} \
    en_b [beside xmeninvn] {n1 n2 n3 n4 p5} \
    startbar [beside xmset] {n1 p5} \
    start [beside xmlatchbarn] {n1 p5.lane} \
    pgm [beside xmcorep] {n1 n2 p4} \
    ngm [beside xmrefnbias] {n1 n2} \
    ngm [unit_x xmcoremirror] {n2.lane p4} \
    nbias [beside xmngmoff] {n2 p4} \
    pbias [beside xmpbiasoff] {n2.lane p4} \
    degen [pad_x [lindex $degen_pads 1 0]] {n1 n2} \
    degenpbias [pad_x [lindex $degen_pads 3 0]] {n1 n2} \
    sense [unit_x xdpair_r] {n1 n3 p4} \
    tap [expr {[unit_right xdpair_r] + 1.6}] {n1 p4} \
    drive [beside xmfollowloop] {n3 p4} \
    loadgate [expr {[beside xmfollowloop] + 1.6}] {n3 p4} \
    mirror [beside xmrefloop] {n3 p5} \
    ploop [unit_x xmfollowloop] {n3 p5} \
    ncore [beside xmcoreoff] {n4 p5} \
    nfollow [beside xmfollowoff] {n4 p5} \
    ncml [beside xmcmloff] {n4 p5} \
    ninj [beside xminjoff] {n4 p5} \
    startbar $plate_x(startbar) [list p5.lane $cap_contact] \
    start $plate_x(start) [list p5 $cap_contact] \
    vdda $plate_x(vdda) [list p5 $cap_contact]]
foreach {net x stops} $straps { strap $net $x $stops }

# Lanes and buses
foreach key [array names lane_x] {
    lassign [split $key ,] name net
    set xs $lane_x($key)
    hwire m3 $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $lane($key) 0.4
}
foreach key [array names bus_x] {
    lassign [split $key ,] name side net
    set xs $bus_x($key)
    set y [lindex $rows($name) [expr {$side eq "bottom" ? 2 : 3}]]
    rect metal1 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.25}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.25}]
}

join_wires m2 m3 via2
join_wires m3 m4 via3

# Ports in the schematic's order, then inner nets for probes
proc lane_pin {name index row} {
    global lane lane_x
    set xs $lane_x($row,$name)
    pin $name $index metal3 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] $lane($row,$name)
}
lane_pin vdda 1 p4
lane_pin vssa 2 n1
pin en 3 metal1 [unit_x xmtapon] [lindex $rows(n1) 2]
foreach {name index row} {nbias 4 n2 pbias 5 n2 ncore 6 n4 nfollow 7 n4 ncml 8 n4 ploop 9 p5 ninj 10 n4} {
    lane_pin $name $index $row
}
foreach {name row} {mirror n3 pgm n2 ngm n2 tail p4 sense n3 tap n1 drive n3 loadgate n3 start n1 startbar n1 \
                    en_b n1 degen n2} {
    lane_pin $name 0 $row
}

# Magic leaves EXTBlock out of the rppd bodies: layout/finish_gds.py adds it to this file.
select top cell
puts "bias: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
