# Drawing primitives that every layout script sources: rectangles, wires and their vias, pins,
# generator cells and their contacts. Coordinates are in um.

proc snap {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]; set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]; set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
    return [list $xa $ya $xb $yb]
}

# Wires on Metal2 to Metal4 are kept with their net; join_wires puts a via wherever two layers of one
# net cross.
array set wires {m2 {} m3 {} m4 {}}
proc wire {layer net x1 y1 x2 y2} {
    global wires
    set r [rect [string map {m metal} $layer] $x1 $y1 $x2 $y2]
    lappend wires($layer) [list $net {*}$r]
}
proc hwire {layer net x1 x2 y width} {
    set half [expr {$width / 2.0}]
    wire $layer $net [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer net x y1 y2 width} {
    set half [expr {$width / 2.0}]
    wire $layer $net [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}
proc join_wires {lower upper cut} {
    global wires
    foreach a $wires($lower) {
        lassign $a net ax1 ay1 ax2 ay2
        foreach b $wires($upper) {
            lassign $b other bx1 by1 bx2 by2
            if {$net ne $other} continue
            set x1 [expr {max($ax1, $bx1)}]; set x2 [expr {min($ax2, $bx2)}]
            set y1 [expr {max($ay1, $by1)}]; set y2 [expr {min($ay2, $by2)}]
            if {$x2 - $x1 < 0.199 || $y2 - $y1 < 0.199} continue
            # both metals 0.05 past the cut where the crossing is wide enough (V2.c1, V3.c1)
            if {$x2 - $x1 >= 0.299} { set x1 [expr {$x1 + 0.05}]; set x2 [expr {$x2 - 0.05}] }
            if {$y2 - $y1 >= 0.299} { set y1 [expr {$y1 + 0.05}]; set y2 [expr {$y2 - 0.05}] }
            rect $cut $x1 $y1 $x2 $y2
        }
    }
}

proc pin {name index layer x y} {
    set x1 [snap [expr {$x - 0.05}]]; set x2 [snap [expr {$x + 0.05}]]
    set y1 [snap [expr {$y - 0.05}]]; set y2 [snap [expr {$y + 0.05}]]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}

# a port label over a whole rectangle
proc pin_area {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc place {inst gencell x y args} {
    set cell [magic::gencell_makecell $gencell {*}$args doports 0]
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $inst
}

# Transistor units
# A unit is one generator cell of nf fingers, centred on x y; source and drain contacts alternate from
# a drain at the left, 0.38 um plus the length apart. Gates are wired on Metal1 only (viagate 0): the
# generator's Metal2 gate pads come within 0.21 um of the drain vias at 0.42 um and longer (M2.b).
proc pitch {l} { expr {$l + 0.38} }
proc half_width {l nf} { expr {$nf * [pitch $l] / 2.0 + 0.15} }
proc half_height {w} { expr {$w / 2.0 + 0.37} }
proc finger {total ng} {
    set w [expr {double($total) / $ng}]
    if {abs($w * 100 - round($w * 100)) > 1e-6} { error "finger width $w um is no multiple of 10 nm" }
    return $w
}
proc mos {inst w l nf x y drain source {kind nmos}} {
    global units
    place $inst sg13g2::sg13_lv_$kind $x $y w $w l $l nf $nf guard 0 conn_gates 1 viagate 0
    set units($inst) [list $x $y $w $l $nf]
    set reach [expr {$w / 2.0 - 0.25}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]
        set net [expr {$k % 2 ? $source : $drain}]
        wire m2 $net [expr {$xs - 0.1}] [expr {$y - $reach}] [expr {$xs + 0.1}] [expr {$y + $reach}]
    }
}
proc unit_left {inst} { global units; lassign $units($inst) x y w l nf; expr {$x - [half_width $l $nf]} }
proc unit_right {inst} { global units; lassign $units($inst) x y w l nf; expr {$x + [half_width $l $nf]} }
proc unit_x {inst} { global units; lindex $units($inst) 0 }

# gate strip to a Metal1 bus
proc gate_to_bus {inst side bus_y} {
    global units
    lassign $units($inst) x y w l nf
    set span [expr {$nf * [pitch $l] / 2.0}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect metal1 [expr {$x - $span}] [expr {$y + $sign * ($w / 2.0 + 0.2)}] [expr {$x + $span}] $bus_y
}

# A Metal1 bus climbs to Metal3 here; the Metal4 strap of its net crossing the pads completes it.
proc bus_stack {net x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    wire m2 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    wire m3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# substrate contact column
proc tie {x y1 y2} {
    rect psd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect psc [expr {$x - 0.08}] [expr {$y1 + 0.15}] [expr {$x + 0.08}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# n-well contact column, its well 0.31 um past the diffusion
proc ntie {x y1 y2} {
    rect nwell [expr {$x - 0.61}] [expr {$y1 - 0.31}] [expr {$x + 0.61}] [expr {$y2 + 0.31}]
    rect nsd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect nsc [expr {$x - 0.08}] [expr {$y1 + 0.15}] [expr {$x + 0.08}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# Horizontal tracks filling the contact reach of a row
proc bands {center reach count gap} {
    set height [expr {(2.0 * $reach - ($count - 1) * $gap) / $count}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set low [expr {$center - $reach + $i * ($height + $gap)}]
        lappend result [list $low [expr {$low + $height}]]
    }
    return $result
}

# Resistors
# Returns the Metal2 terminal pads {top bottom}, each {x1 y1 x2 y2}. bar 0 keeps the kit's
# contact rows, which its LVS and DRC decks expect (CntB.h1).
proc resistor {inst w l x y} {
    place $inst sg13g2::rppd $x $y w $w l $l guard 0 bar 0
    set half [expr {$w / 2.0 - 0.07}]
    set top [list [expr {$x - $half}] [expr {$y + $l / 2.0 + 0.055}] [expr {$x + $half}] [expr {$y + $l / 2.0 + 0.425}]]
    set bottom [list [expr {$x - $half}] [expr {$y - $l / 2.0 - 0.425}] [expr {$x + $half}] [expr {$y - $l / 2.0 - 0.055}]]
    return [list $top $bottom]
}
proc pad_x {pad} { expr {([lindex $pad 0] + [lindex $pad 2]) / 2.0} }
proc pad_y {pad} { expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0} }

# Metal2 from a terminal pad to a lane at y
proc escape {net pad y} {
    lassign $pad x1 y1 x2 y2
    set half [expr {min(0.2, ($x2 - $x1) / 2.0)}]
    set x [pad_x $pad]
    wire m2 $net [expr {$x - $half}] [expr {min($y1, $y - 0.25)}] [expr {$x + $half}] [expr {max($y2, $y + 0.25)}]
}

# Segment count of a long resistor: near the target length, on the 5 nm grid where one is.
proc segments {l target} {
    set best 0; set score 1e9
    for {set n 1} {$n <= 2 * $l / $target + 1} {incr n} {
        set step [expr {$l / $n}]
        set penalty [expr {abs($step * 200 - round($step * 200)) > 1e-6 ? 1000 : 0}]
        set distance [expr {abs($step - $target) + $penalty}]
        if {$distance < $score} { set score $distance; set best $n }
    }
    return $best
}
