# ==============================================================================
# lib_extra.tcl    Snake length, MOS straps and a channel router
# ==============================================================================

namespace eval lib {
    variable pins [dict create]
    variable tracks [dict create]
    variable verticals {}
}

# ==============================================================================
# Snake resistor
# ==============================================================================

# Magic 8.3 extracts a guarded snake of nx > 1 fingers as
# nx*l + 0.13*(nx-1) + 1.2, not with the 0.43 per bend that lib.tcl gives
# (measured for nx from 2 to 50).  The finger length is solved from it.
proc lib::snake_length {total fingers} {
    if {$fingers < 2} {
        return [format %.2f $total]
    }
    set length [expr {($total - 1.2 - 0.13 * ($fingers - 1)) / $fingers}]
    return [format %.2f $length]
}

proc lib::snake_extracted {length fingers} {
    if {$fingers < 2} {
        return $length
    }
    return [expr {$fingers * $length + 0.13 * ($fingers - 1) + 1.2}]
}

# ==============================================================================
# MOS strips and straps
# ==============================================================================

# strip j of a MOS, counted from the left, as {layer x1 y1 x2 y2}
proc lib::strip {name j} {
    if {$j % 2 == 0} {
        return [terminal $name D [expr {$j / 2}]]
    }
    return [terminal $name S [expr {($j - 1) / 2}]]
}

proc lib::strip_x {name j} {
    return [lindex [center [strip $name $j]] 0]
}

# gate center of finger f, on the top or bottom contact row
proc lib::gate_point {name finger {row top}} {
    set left [strip_x $name $finger]
    set right [strip_x $name [expr {$finger + 1}]]
    lassign [center [terminal $name G $row]] - y
    return [list [grid [expr {($left + $right) / 2.0}]] $y]
}

proc lib::fingers {name} {
    return [expr {int([parameter $name nf])}]
}

# Joins an outer strip to the tap ring beside it with li1, which puts the
# source on the bulk without a via.
proc lib::tie_to_ring {name j} {
    lassign [strip $name $j] - x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    if {$j == 0} {
        lassign [terminal $name B left] - ring_x1 - - -
        paint_box locali $ring_x1 [expr {$y - 0.1}] [expr {$x2 - 0.03}] [expr {$y + 0.1}]
    } else {
        lassign [terminal $name B right] - - - ring_x2 -
        paint_box locali [expr {$x1 + 0.03}] [expr {$y - 0.1}] $ring_x2 [expr {$y + 0.1}]
    }
}

# met2 strap across the listed strips at height y, via1 on each
proc lib::strap {name strips y {width 0.3}} {
    set xs {}
    foreach j $strips {
        set x [strip_x $name $j]
        via met1 met2 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    wire met2 [lindex $xs 0] $y [lindex $xs end] $y $width
}

# mcon row along one side of a tap ring, for a met1 rail laid over it
proc lib::ring_contacts {name side {pitch 1.0}} {
    lassign [terminal $name B $side] - x1 y1 x2 y2
    if {$side in {bottom top}} {
        set y [expr {($y1 + $y2) / 2.0}]
        set count [expr {int(($x2 - $x1 - 0.6) / $pitch)}]
        for {set index 0} {$index <= $count} {incr index} {
            via li1 met1 [expr {$x1 + 0.3 + $index * $pitch}] $y
        }
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set count [expr {int(($y2 - $y1 - 0.6) / $pitch)}]
        for {set index 0} {$index <= $count} {incr index} {
            via li1 met1 $x [expr {$y1 + 0.3 + $index * $pitch}]
        }
    }
}

# ==============================================================================
# Channel router
# ==============================================================================

# A pin leaves FROM at x y and runs on STUB (met3 or met4) straight up or
# down to its net's met2 track in CHANNEL.  Tracks are shared by nets whose
# spans do not meet (left edge first), so every stub must have its own x.
proc lib::pin {channel net x y {from met1} {stub met3}} {
    variable pins
    dict lappend pins $channel [list $net [grid $x] [grid $y] $from $stub]
}

proc lib::channel_pins {channel} {
    variable pins
    if {![dict exists $pins $channel]} {
        return {}
    }
    return [dict get $pins $channel]
}

# nearest x to WANTED that keeps CLEARANCE from every pin of the channels
# and from the listed x values
proc lib::free_x {channels wanted {avoid {}} {clearance 1.0}} {
    set taken $avoid
    foreach channel $channels {
        foreach pin [channel_pins $channel] {
            lappend taken [lindex $pin 1]
        }
    }
    for {set step 0} {$step < 4000} {incr step} {
        foreach sign {1 -1} {
            set x [expr {$wanted + $sign * $step * 0.05}]
            set clear 1
            foreach other $taken {
                if {abs($x - $other) < $clearance} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return [grid $x]
            }
        }
    }
    error "no free x near $wanted"
}

# Assigns tracks from BOTTOM upward at PITCH and returns the channel's top
# track y.  EXTRA holds {net x} pairs of pins still to come.  Nothing is
# drawn.
proc lib::assign_tracks {channel bottom {extra {}} {pitch 1.0} {gap 1.2}} {
    variable tracks
    set spans [dict create]
    foreach pin [concat [channel_pins $channel] $extra] {
        lassign $pin net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {
        list $net [lindex [dict get $spans $net] 0]
    }]]
    set ends {}
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] low high
        set slot -1
        for {set index 0} {$index < [llength $ends]} {incr index} {
            if {[lindex $ends $index] + $gap < $low} {
                set slot $index
                break
            }
        }
        if {$slot < 0} {
            set slot [llength $ends]
            lappend ends $high
        } else {
            lset ends $slot $high
        }
        dict set tracks $channel $net [list [grid [expr {$bottom + $slot * $pitch}]] $low $high]
    }
    return [grid [expr {$bottom + max(0, [llength $ends] - 1) * $pitch}]]
}

proc lib::track_y {channel net} {
    variable tracks
    return [lindex [dict get $tracks $channel $net] 0]
}

# draws the stubs and tracks of a channel
proc lib::route {channel {width 0.4}} {
    variable tracks
    variable verticals
    foreach pin [channel_pins $channel] {
        lassign $pin net x y from stub
        set track [track_y $channel $net]
        via $from $stub $x $y
        wire $stub $x $y $x $track 0.3
        via $stub met2 $x $track
        lappend verticals [list $stub $net $x [expr {min($y, $track)}] [expr {max($y, $track)}]]
    }
    dict for {net span} [dict get $tracks $channel] {
        lassign $span y low high
        wire met2 $low $y $high $y $width
    }
}

# Stops on two stubs of different nets on one layer that come closer than
# their via pads allow, which DRC would flag as spacing or LVS as a short.
proc lib::check_verticals {} {
    variable verticals
    set count [llength $verticals]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $verticals $first] layer net x low high
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $verticals $second] other_layer other_net other_x other_low other_high
            if {$layer ne $other_layer || $net eq $other_net} {
                continue
            }
            if {abs($x - $other_x) >= 0.8} {
                continue
            }
            if {$low - 0.55 < $other_high && $other_low - 0.55 < $high} {
                error "$layer stubs of $net and $other_net meet at x $x and $other_x"
            }
        }
    }
}
