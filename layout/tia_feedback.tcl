# tia_feedback layout: feedback resistor, weighted in_n divider and its 2 pF, from the kit's Magic generators

# ---- sizes (um) --------------------------------------------------------------------------------
set w_rf 2.0   ;# xrf, feedback resistor casc_p - in_p
set l_rf 9.4
set w_u  1.0   ;# divider unit: xrdp is one unit (casc_p - in_n), xrdn two in series (in_n - casc_n)
set l_u  28.8
set w_c  36.5  ;# xcdc, cap_cmim in_n - vssa (top plate in_n)
set l_c  36.5
set order {dummy rdn_b rdn_a rdp dummy}   ;# units of the divider array, left to right (xrdn = rdn_a + rdn_b)
set out  build/layout/tia_feedback.gds

# ---- generator geometry (rppd and cap_cmim generators of the kit) --------------------------------
set rsp   0.48                 ;# rppd body spacing in an array
set tcy   0.28                 ;# body end to terminal contact centre
set ghx   0.56                 ;# body edge to guard-ring contact centre, x (0.48 + 0.08)
set ghy   0.99                 ;# same in y: contact 0.28, head 0.15, space 0.48, half ring contact 0.08
set gpsd  0.18                 ;# guard-ring contact centre to its pSD edge
set m2pad 0.07                 ;# terminal Metal2 pad inset from the body side
set wire  0.6                  ;# strap width
set sp    0.4                  ;# strap spacing

source [file join [file dirname [info script]] draw.tcl]

drc off
load tia_feedback
select top cell

# ---- capacitor, centred at the origin -------------------------------------------------------------
place xcdc sg13g2::cap_cmim 0 0 w $w_c l $l_c wmax 0 lmax 0
set cb [expr {$w_c / 2.0 + 0.6}]     ;# Metal5 bottom plate half width (vssa)
set ct [expr {$w_c / 2.0 - 0.2}]     ;# TopMetal1 top plate half width (in_n)

# ---- resistor array of divider units, dummies at its ends; xrf beside it, in the same direction ----
set nu    [llength $order]
set pitch [expr {$w_u + $rsp}]
set ahx   [expr {($nu * $w_u + ($nu - 1) * $rsp) / 2.0 + $ghx}]   ;# guard-ring contact centre, half size
set ahy   [expr {$l_u / 2.0 + $ghy}]
set stx0  [expr {$cb + 1.0}]                                     ;# via stacks between the cap and the array
set stx1  [expr {$stx0 + 2.0}]
set ax    [expr {$stx1 + 0.6 + $ahx + $gpsd}]
place xarr sg13g2::rppd $ax 0 w $w_u l $l_u nx $nu bar 0 guard 1
set rhx   [expr {$w_rf / 2.0 + $ghx}]
set rhy   [expr {$l_rf / 2.0 + $ghy}]
set rx    [expr {$ax + $ahx + 2 * $gpsd + 0.6 + $rhx}]
set ry    [expr {$ahy - $rhy}]                                    ;# tops of the two guard rings aligned
place xrf sg13g2::rppd $rx $ry w $w_rf l $l_rf nx 1 bar 0 guard 1

# x of unit i, terminal pad y, and pad half widths
proc ux {i} { global ax pitch nu; expr {$ax + ($i - ($nu - 1) / 2.0) * $pitch} }
set py  [expr {$l_u / 2.0 + $tcy}]
set ryp [expr {$l_rf / 2.0 + $tcy}]
set hu  [expr {$w_u / 2.0 - $m2pad}]
set hf  [expr {$w_rf / 2.0 - $m2pad}]
set ytop [expr {$ahy + $gpsd + $sp}]          ;# first strap above the guard ring
set ybot [expr {-$ytop}]

# dummies: both ends to the guard ring (vssa) on Metal1
foreach i [lsearch -all $order dummy] {
    set x [ux $i]
    rect m1 [expr {$x - $hu}] [expr {$py - 0.1}] [expr {$x + $hu}] $ahy
    rect m1 [expr {$x - $hu}] [expr {-$ahy}] [expr {$x + $hu}] [expr {0.1 - $py}]
}

# mid node of xrdn: tops of its two units
set xb [ux [lsearch $order rdn_b]]
set xa [ux [lsearch $order rdn_a]]
set xp [ux [lsearch $order rdp]]
rect m2 [expr {$xb - $hu}] $py [expr {$xb + $hu}] [expr {$ytop + $wire}]
rect m2 [expr {$xa - $hu}] $py [expr {$xa + $hu}] [expr {$ytop + $wire}]
rect m2 [expr {$xb - $hu}] $ytop [expr {$xa + $hu}] [expr {$ytop + $wire}]

# casc_p: top of xrdp to top of xrf, one strap higher
set yc [expr {$ytop + $wire + $sp}]
rect m2 [expr {$xp - $hu}] $py [expr {$xp + $hu}] [expr {$yc + $wire}]
rect m2 [expr {$rx - $hf}] [expr {$ry + $ryp}] [expr {$rx + $hf}] [expr {$yc + $wire}]
rect m2 [expr {$xp - $hu}] $yc [expr {$rx + $hf}] [expr {$yc + $wire}]
pin_area casc_p 1 m2 [expr {$xp + $hu}] $yc [expr {$rx - $hf}] [expr {$yc + $wire}]

# casc_n: bottom of the outer xrdn unit
set yn [expr {$ybot - 2 * $wire - $sp}]
rect m2 [expr {$xb - $hu}] $yn [expr {$xb + $hu}] [expr {-$py}]
pin_area casc_n 2 m2 [expr {$xb - $hu}] $yn [expr {$xb + $hu}] [expr {$yn + $wire}]

# in_p: bottom of xrf
set yp [expr {$ry - $rhy - $gpsd - $sp - $wire}]
rect m2 [expr {$rx - $hf}] $yp [expr {$rx + $hf}] [expr {$ry - $ryp}]
pin_area in_p 3 m2 [expr {$rx - $hf}] $yp [expr {$rx + $hf}] [expr {$yp + $wire}]

# in_n: bottoms of xrdp and the inner xrdn unit, up through Metal3..Metal5 to a TopMetal1 tab of the top plate
rect m2 [expr {$xa - $hu}] [expr {$ybot - $wire}] [expr {$xa + $hu}] [expr {-$py}]
rect m2 [expr {$xp - $hu}] [expr {$ybot - $wire}] [expr {$xp + $hu}] [expr {-$py}]
rect m2 [expr {$xa - $hu}] [expr {$ybot - $wire}] [expr {$xp + $hu}] $ybot
rect via2 [expr {$xa - $hu}] [expr {$ybot - $wire}] [expr {$xa + $hu}] $ybot
rect m3 $stx0 [expr {$ybot - $wire}] [expr {$xa + $hu}] $ybot
set ys0 [expr {$ybot - $wire / 2.0 - 1.0}]
set ys1 [expr {$ys0 + 2.0}]
rect m3 $stx0 $ys0 $stx1 $ys1
foreach v {via3 via4} { rect $v $stx0 $ys0 $stx1 $ys1 }
rect via5 [expr {$stx0 + 0.45}] [expr {$ys0 + 0.45}] [expr {$stx1 - 0.45}] [expr {$ys1 - 0.45}]   ;# TV1.d: 0.42 of TopMetal1
rect m6 [expr {$ct - 0.5}] $ys0 $stx1 $ys1
pin_area in_n 4 m2 [expr {$xa + $hu}] [expr {$ybot - $wire}] [expr {$xp - $hu}] $ybot

# vssa: guard rings joined on Metal1, and Metal1..Metal5 to the bottom plate
rect m1 [expr {$ax + $ahx - 0.08}] [expr {$ry - 1.0}] [expr {$rx - $rhx + 0.08}] [expr {$ry + 1.0}]
rect m1 $stx0 -1.0 [expr {$ax - $ahx + 0.08}] 1.0
foreach v {via1 via2 via3 via4} { rect $v $stx0 -1.0 $stx1 1.0 }
rect m5 [expr {$cb - 0.5}] -1.0 $stx1 1.0
pin_area vssa 5 m1 [expr {$stx1 + 0.1}] -1.0 [expr {$ax - $ahx - 0.1}] 1.0

select top cell
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
