# injector layout: switched test-current sink, from the kit's Magic generators

# Sizes as in blocks/injector.sp: total width, length, fingers (um)
set tail_w 20;    set tail_l 0.5;    set tail_ng 10     ;# xmtail
set switch_w 16;  set switch_l 0.13; set switch_ng 4    ;# xmsw
set steer_w 10;   set steer_l 0.13;  set steer_ng 2     ;# xmon, xmoff
set invn_w 1;     set invp_w 2;      set inv_l 0.13     ;# xminv_n, xminv_p
set out build/layout/injector.gds

source [file join [file dirname [info script]] draw.tcl]

drc off
load injector
select top cell
set gap 2.1
set bus 0.5

# Row 0: tail
set tail_finger [finger $tail_w $tail_ng]
set half0 [half_height $tail_finger]
set y0 $half0
mos xmtail $tail_finger $tail_l $tail_ng 0 $y0 tail_sw vssa
set reach0 [expr {$tail_finger / 2.0 - 0.25}]
wire m3 tail_sw [unit_left xmtail] [expr {$y0 + 0.15}] [unit_right xmtail] [expr {$y0 + $reach0}]

# Row 1: enable switch
set switch_finger [finger $switch_w $switch_ng]
set half1 [half_height $switch_finger]
set y1 [expr {$y0 + $half0 + $gap + $half1}]
mos xmsw $switch_finger $switch_l $switch_ng 0 $y1 tail tail_sw
set reach1 [expr {$switch_finger / 2.0 - 0.25}]
wire m3 tail [unit_left xmsw] [expr {$y1 + 0.15}] [unit_right xmsw] [expr {$y1 + $reach1}]
wire m3 tail_sw [unit_left xmsw] [expr {$y1 - $reach1}] [unit_right xmsw] [expr {$y1 - 0.15}]

# Row 2: steering pair mirrored about x = 0, a dummy at each end
# Each side is two fingers around its shared drain, so the tail contacts sit outside.
set steer_finger [finger $steer_w $steer_ng]
set half2 [half_height $steer_finger]
set y2 [expr {$y1 + $half1 + $gap + $half2}]
set steer_x [expr {[half_width $steer_l $steer_ng] + 0.25}]
mos xmoff $steer_finger $steer_l $steer_ng -$steer_x $y2 tail vdda
mos xmon $steer_finger $steer_l $steer_ng $steer_x $y2 tail pd
set dummy_half [half_width $steer_l 1]
set steer_edge [expr {2 * [half_width $steer_l $steer_ng] + 0.25}]
foreach sign {-1 1} end {l r} {
    set x [expr {$sign * ($steer_edge + 0.5 + $dummy_half)}]
    mos xdummy_$end $steer_finger $steer_l 1 $x $y2 vssa vssa
    rect metal1 [expr {$x - $dummy_half}] [expr {$y2 - $half2}] [expr {$x + $dummy_half}] [expr {$y2 + $half2}]
}
set row2_edge [expr {$steer_edge + 0.5 + 2 * $dummy_half}]
set tie_x [expr {max([unit_right xmtail], $row2_edge) + 0.8}]
set steer_bands [bands $y2 [expr {$steer_finger / 2.0 - 0.25}] 3 0.4]
foreach band $steer_bands net {vdda tail pd} {
    set right [expr {$net eq "vdda" ? $tie_x + 0.3 : [unit_right xmon]}]
    wire m3 $net [unit_left xmoff] [lindex $band 0] $right [lindex $band 1]
}

# Row 3: inverter of inj, its NMOS over xmoff and its PMOS over xmon
# Sources face outwards, so one Metal3 line carries vssa, inj_b and vdda side by side.
set half3 [half_height $invp_w]
set y3 [expr {$y2 + $half2 + $gap + $half3}]
set inv_x $steer_x
mos xminv_n $invn_w $inv_l 1 -$inv_x $y3 vssa inj_b
mos xminv_p $invp_w $inv_l 1 $inv_x $y3 inj_b vdda pmos
set column [expr {[pitch $inv_l] / 2.0}]
wire m3 vssa [expr {-$tie_x - 0.3}] [expr {$y3 - 0.25}] [expr {-$inv_x - $column + 0.1}] [expr {$y3 + 0.25}]
wire m3 inj_b [expr {-$inv_x + $column - 0.1}] [expr {$y3 - 0.25}] [expr {$inv_x - $column + 0.1}] [expr {$y3 + 0.25}]
wire m3 vdda [expr {$inv_x + $column - 0.1}] [expr {$y3 - 0.25}] [expr {$tie_x + 0.3}] [expr {$y3 + 0.25}]

# gate buses
set ninj_y [expr {$y0 - $half0 - 0.3 - $bus / 2.0}]
rect metal1 [unit_left xmtail] [expr {$ninj_y - $bus / 2.0}] [unit_right xmtail] [expr {$ninj_y + $bus / 2.0}]
gate_to_bus xmtail bottom $ninj_y
set inj_en_y [expr {$y1 + $half1 + 0.3 + $bus / 2.0}]
rect metal1 [unit_left xmsw] [expr {$inj_en_y - $bus / 2.0}] [unit_right xmsw] [expr {$inj_en_y + $bus / 2.0}]
gate_to_bus xmsw top $inj_en_y
set inj_b_y [expr {$y2 - $half2 - 0.3 - $bus / 2.0}]
rect metal1 [unit_left xmoff] [expr {$inj_b_y - $bus / 2.0}] 0.3 [expr {$inj_b_y + $bus / 2.0}]
gate_to_bus xmoff bottom $inj_b_y
set inj_y [expr {$y2 + $half2 + 0.3 + $bus / 2.0}]
rect metal1 [unit_left xminv_n] [expr {$inj_y - $bus / 2.0}] [unit_right xmon] [expr {$inj_y + $bus / 2.0}]
gate_to_bus xmon top $inj_y
gate_to_bus xminv_n bottom $inj_y
gate_to_bus xminv_p bottom $inj_y
# the inverter's unused top gate contacts are padded to Metal1's minimum area (M1.d)
foreach inst {xminv_n xminv_p} width [list $invn_w $invp_w] {
    gate_to_bus $inst top [expr {$y3 + $width / 2.0 + 0.5}]
}

# Metal4 straps between rows
set strap_x 0.9
vwire m4 tail_sw -$strap_x [expr {$y0 + 0.4}] [expr {$y1 - 0.4}] 0.6
vwire m4 tail $strap_x [expr {$y1 + 0.4}] $y2 0.6
bus_stack inj_b 0 $inj_b_y
vwire m4 inj_b 0 $inj_b_y $y3 0.6
set vdda_band [lindex $steer_bands 0]
vwire m4 vdda $tie_x [expr {([lindex $vdda_band 0] + [lindex $vdda_band 1]) / 2.0}] $y3 0.6

# Substrate contacts at both ends of the NMOS rows, the left column up to the inverter
tie -$tie_x [expr {$y0 - $half0}] [expr {$y3 + 0.6}]
tie $tie_x [expr {$y0 - $half0}] [expr {$y2 + $half2}]
wire m3 vssa [expr {-$tie_x - 0.25}] [expr {$y0 - $reach0}] [expr {$tie_x + 0.25}] [expr {$y0 - 0.15}]
foreach sign {-1 1} {
    set x [expr {$sign * $tie_x}]
    wire m2 vssa [expr {$x - 0.25}] [expr {$y0 - $reach0}] [expr {$x + 0.25}] [expr {$y0 - 0.15}]
    rect via1 [expr {$x - 0.15}] [expr {$y0 - $reach0 + 0.1}] [expr {$x + 0.15}] [expr {$y0 - 0.25}]
}
wire m2 vssa [expr {-$tie_x - 0.25}] [expr {$y3 - 0.25}] [expr {-$tie_x + 0.25}] [expr {$y3 + 0.25}]
rect via1 [expr {-$tie_x - 0.15}] [expr {$y3 - 0.15}] [expr {-$tie_x + 0.15}] [expr {$y3 + 0.15}]

# n-well contact of the inverter PMOS, beside it on the right
set ntie_x [expr {[unit_right xminv_p] + 0.9}]
ntie $ntie_x [expr {$y3 - 0.6}] [expr {$y3 + 0.6}]
wire m2 vdda [expr {$ntie_x - 0.25}] [expr {$y3 - 0.25}] [expr {$ntie_x + 0.25}] [expr {$y3 + 0.25}]
rect via1 [expr {$ntie_x - 0.15}] [expr {$y3 - 0.15}] [expr {$ntie_x + 0.15}] [expr {$y3 + 0.15}]

join_wires m2 m3 via2
join_wires m3 m4 via3

# Ports in the schematic's order, then inner nets for replicas
pin vssa 1 metal1 -$tie_x $y1
pin vdda 2 metal4 $tie_x $y2
set pd_band [lindex $steer_bands 2]
pin pd 3 metal3 [unit_x xmon] [expr {([lindex $pd_band 0] + [lindex $pd_band 1]) / 2.0}]
pin inj 4 metal1 0 $inj_y
pin inj_en 5 metal1 0 $inj_en_y
pin ninj 6 metal1 0 $ninj_y
pin tail_sw 0 metal4 -$strap_x [expr {($y0 + $y1) / 2.0}]
pin tail 0 metal4 $strap_x [expr {($y1 + $y2) / 2.0}]
pin inj_b 0 metal4 0 [expr {($y2 + $y3) / 2.0}]

select top cell
puts "injector: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
