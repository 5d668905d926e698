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
# nx*l + 0.13*(nx-1) + 1.2 (measured for nx from 2 to 78).
# The finger length is solved from it.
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
# Moving a device
# ==============================================================================

# Moves a placed device by dx dy, before anything else is drawn on it.
# The met1 that lib::place paints across the gate contacts of a
# multi-finger MOS is erased and painted again at the new place.
proc lib::shift {name dx dy} {
    variable devices
    set joined [expr {[kind $name] eq "mos" && [parameter $name nf] > 1}]
    if {$joined} {
        foreach row {bottom top} {
            lassign [terminal $name G $row] - gx1 gy1 gx2 gy2
            box values ${gx1}um ${gy1}um ${gx2}um ${gy2}um
            erase metal1
        }
    }
    lassign [bbox $name] x1 y1
    select cell $name
    move to [grid [expr {$x1 + $dx}]]um [grid [expr {$y1 + $dy}]]um
    select clear
    foreach key {x y} delta [list $dx $dy] {
        dict set devices $name $key [grid [expr {[dict get $devices $name $key] + $delta}]]
    }
    if {$joined} {
        foreach row {bottom top} {
            lassign [terminal $name G $row] - gx1 gy1 gx2 gy2
            paint_box metal1 $gx1 $gy1 $gx2 $gy2
        }
    }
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

# mcon row along one side of a tap ring, for a met1 rail laid over it,
# or only along the span from LOW to HIGH when given
proc lib::ring_contacts {name side {pitch 1.0} {low ""} {high ""}} {
    lassign [terminal $name B $side] - x1 y1 x2 y2
    if {$side in {bottom top}} {
        if {$low ne ""} {
            set x1 [expr {max($x1, $low)}]
            set x2 [expr {min($x2, $high)}]
        }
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

# Joins the top ring side of LOWER to the bottom ring side of UPPER, one
# device stacked over the other, with a met1 strip across the gap.  The
# strip covers only the span the two share, which keeps it off their
# neighbours in a tier.  A strip over 2.8 um tall narrows to a 2 um bar,
# because met1 wider than 3 um each way must keep 0.28 um from the gate
# rows (met1.3b).
proc lib::join_rings {lower upper} {
    lassign [bbox $lower] lower_x1 - lower_x2 lower_y2
    lassign [bbox $upper] upper_x1 upper_y1 upper_x2 -
    set left [expr {max($lower_x1, $upper_x1) + 0.18}]
    set right [expr {min($lower_x2, $upper_x2) - 0.18}]
    set bottom [expr {$lower_y2 - 0.41}]
    set top [expr {$upper_y1 + 0.41}]
    if {$top - $bottom > 2.8 && $right - $left > 2.0} {
        set middle [expr {($left + $right) / 2.0}]
        set left [expr {$middle - 1.0}]
        set right [expr {$middle + 1.0}]
    }
    ring_contacts $lower top 1.0 $left $right
    ring_contacts $upper bottom 1.0 $left $right
    paint_box metal1 $left $bottom $right $top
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
# and from the listed x values, and MARGIN from the BLOCKED {x1 x2} ranges.
# A SPAN {low high} holds the search to a bus, since a drop past the bus end
# lands on nothing and leaves its net open.
proc lib::free_x {channels wanted {avoid {}} {blocked {}} {span {}} {clearance 1.0} {margin 1.0}} {
    set taken $avoid
    foreach channel $channels {
        foreach pin [channel_pins $channel] {
            lappend taken [lindex $pin 1]
        }
    }
    if {$span ne ""} {
        lassign $span low high
        set steps [expr {int(ceil(max($wanted - $low, $high - $wanted) / 0.05))}]
    } else {
        set steps 4000
    }
    for {set step 0} {$step <= $steps} {incr step} {
        foreach sign {1 -1} {
            set x [expr {$wanted + $sign * $step * 0.05}]
            if {$span ne "" && ($x < $low || $x > $high)} {
                continue
            }
            set clear 1
            foreach other $taken {
                if {abs($x - $other) < $clearance} {
                    set clear 0
                    break
                }
            }
            foreach range $blocked {
                lassign $range range_low range_high
                if {$x > $range_low - $margin && $x < $range_high + $margin} {
                    set clear 0
                }
            }
            if {$clear} {
                return [grid $x]
            }
        }
    }
    if {$span ne ""} {
        error "no free x near $wanted between $low and $high"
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

# Draws the stubs and tracks of a channel.  Track pads of one net closer
# than a pad spacing are bridged on met3, and so are the pin pads of one
# net on one line.
proc lib::route {channel {width 0.4}} {
    variable tracks
    variable verticals
    set landings [dict create]
    set lines [dict create]
    foreach pin [channel_pins $channel] {
        lassign $pin net x y from stub
        set track [track_y $channel $net]
        via $from $stub $x $y
        wire $stub $x $y $x $track 0.3
        via $stub met2 $x $track
        dict lappend landings $net $x
        dict lappend lines [list $net $x $stub] $y
        lappend verticals [list $net $from $stub $x $y $track]
    }
    dict for {line ys} $lines {
        lassign $line net x stub
        set ys [lsort -real $ys]
        foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
            if {$high - $low < 0.8} {
                paint_box [magic_layer $stub] [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
            }
        }
    }
    dict for {net span} [dict get $tracks $channel] {
        lassign $span y low high
        wire met2 $low $y $high $y $width
        if {![dict exists $landings $net]} {
            continue
        }
        set xs [lsort -real [dict get $landings $net]]
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left < 0.8} {
                paint_box metal3 [expr {$left - 0.25}] [expr {$y - 0.25}] \
                    [expr {$right + 0.25}] [expr {$y + 0.25}]
            }
        }
    }
}

# met3 and met4 rectangles of one stub and its via pads, as
# {layer kind x1 y1 x2 y2}
proc lib::stub_shapes {from stub x y track} {
    variable stack
    set shapes [list [list $stub body [expr {$x - 0.15}] [expr {min($y, $track)}] \
        [expr {$x + 0.15}] [expr {max($y, $track)}]]]
    set low [lsearch $stack $from]
    set high [lsearch $stack $stub]
    foreach layer {met3 met4} {
        set level [lsearch $stack $layer]
        if {$level <= $high} {
            lappend shapes [list $layer track [expr {$x - 0.25}] [expr {$track - 0.25}] \
                [expr {$x + 0.25}] [expr {$track + 0.25}]]
        }
        if {$low < $high && $low <= $level && $level <= $high} {
            lappend shapes [list $layer pin [expr {$x - 0.25}] [expr {$y - 0.25}] \
                [expr {$x + 0.25}] [expr {$y + 0.25}]]
        }
    }
    return $shapes
}

# Stops on stubs that come closer than 0.3 um on one layer, which DRC
# would flag as spacing or LVS as a short.  Track pads of one net are
# bridged and pass, and so do stubs of one net on one line to one track,
# since the longer covers the shorter and their pin pads are bridged.
proc lib::check_verticals {} {
    variable verticals
    set shapes {}
    set index 0
    foreach vertical $verticals {
        lassign $vertical net from stub x y track
        foreach shape [stub_shapes $from $stub $x $y $track] {
            lappend shapes [list $index $net $track $x {*}$shape]
        }
        incr index
    }
    set count [llength $shapes]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $shapes $first] owner net track line layer kind x1 y1 x2 y2
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $shapes $second] other_owner other_net other_track other_line \
                other_layer other_kind other_x1 other_y1 other_x2 other_y2
            if {$owner == $other_owner || $layer ne $other_layer} {
                continue
            }
            if {$net eq $other_net && $track == $other_track && $line == $other_line} {
                continue
            }
            set gap_x [expr {max($x1, $other_x1) - min($x2, $other_x2)}]
            set gap_y [expr {max($y1, $other_y1) - min($y2, $other_y2)}]
            if {$gap_x >= 0.3 - 1e-6 || $gap_y >= 0.3 - 1e-6} {
                continue
            }
            if {$net eq $other_net} {
                if {$gap_x < 0 && $gap_y < 0} {
                    continue
                }
                if {$kind eq "track" && $other_kind eq "track" && $track == $other_track} {
                    continue
                }
            }
            error "$layer of $net at ($x1, $y1) and of $other_net at\
                ($other_x1, $other_y1) are too close"
        }
    }
}
