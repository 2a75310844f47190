# Row procedures shared by the offset loop and the signal-strength block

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

proc row {name kind half below above} {
    global row y_next cursor lane_pitch
    set reach [expr {$half + 1.4}]
    set y [expr {$y_next + ([llength $below] - 1) * $lane_pitch + $reach}]
    channel ${name}_below [expr {$y - $reach}] -$lane_pitch $below
    set top [channel ${name}_above [expr {$y + $reach}] $lane_pitch $above]
    set y_next [expr {$top + 1.5}]
    array set row [list y $y kind $kind half $half down ${name}_below up ${name}_above]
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

# dummy of one finger: all its terminals on the supply through Metal1
proc dummy {name device supply {space 0.5}} {
    global units row
    unit $name $device 1 $supply $supply $space
    lassign $units($name) x y w l
    set half [half_width $l 1]
    rect metal1 [expr {$x - $half}] [expr {$y - [half_height $w]}] [expr {$x + $half}] [expr {$y + [half_height $w]}]
    stub $row(down) $supply [expr {$x + [pitch $l] / 2.0}] $y
}

# one n-well over a PMOS row and its gate buses
proc row_well {} {
    global cursor row
    set reach [expr {$row(half) + 0.9}]
    rect nwell [expr {$row(first) - 0.6}] [expr {$row(y) - $reach}] [expr {$cursor + 0.6}] [expr {$row(y) + $reach}]
}

# Capacitor
# The top plate reaches Metal4 above the MIM through a TopMetal1 strip over its edge, TopVia1 and a
# Metal5 island 1 um out. The strip is flush with the plate's side, or it leaves a sliver under
# 1.64 um (TM1.a).
proc top_plate {x edge} {
    rect metal6 [expr {$x - 0.82}] [expr {$edge - 0.6}] [expr {$x + 0.82}] [expr {$edge + 2.32}]
    set y [expr {$edge + 1.5}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    return $y
}
