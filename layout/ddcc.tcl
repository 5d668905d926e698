# ==============================================================================
# ddcc.tcl    Layout of the DDCC core
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]
source [file join $root layout lib_extra.tcl]
if {[info exists env(MIKBODY_DEVICES)]} {
    source $env(MIKBODY_DEVICES)
} else {
    source [file join $root layout devices.tcl]
}
set out [file join $root build gds]
file mkdir $out
set start [::tcl::clock::milliseconds]

set pfet sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8_lvt
set mim sky130_fd_pr__cap_mim_m3_1
set resistor sky130_fd_pr__res_xhigh_po_0p35

# ==============================================================================
# Floorplan
# ==============================================================================

set well_gap     1.4
set stack_gap    1.4
set cap_gap      2.0
set ring_width   0.5
set ring_margin  1.5
set pitch        1.0
set rail_below   0.6
set rail_above   0.41

# Channel tracks keep 1.6 um from a MIM, so that their via pads clear the
# 1.34 um from capm to unrelated met3 (capm.11).
set cap_clearance 1.6

# Met4 drops pass 0.5 um from the edge of a MIM unit, which keeps them 0.3 um
# from the met4 strip of its bottom plate (met4.2) and 0.4 um from its top
# plate (met4.5b).
set drop_clearance 0.5

# ==============================================================================
# Procedures
# ==============================================================================

# MOS of nf fingers of width FINGER
proc mos {device name x y finger length fingers} {
    lib::place $device $name $x $y \
        w [expr {double($finger)}] l $length nf $fingers
}

# Source and drain strips of a MOS of FINGERS fingers.  Sources take the
# even strips, or the odd ones when INNER, which leaves the outer strips to
# the drains only for an even count.
proc strip_roles {fingers inner} {
    set sources {}
    set drains {}
    for {set j 0} {$j <= $fingers} {incr j} {
        if {$j % 2 == $inner} {
            lappend sources $j
        } else {
            lappend drains $j
        }
    }
    return [list $sources $drains]
}

proc strips {name} {
    return [strip_roles [lib::fingers $name] [tie $name inner 0]]
}

# Sources on the ring's net have their outer strips tied to the ring and
# the others strapped on met2; sources on another net are all strapped.
proc source_strips {name} {
    set fingers [lib::fingers $name]
    lassign [strips $name] sources drains
    set tied {}
    if {[tie $name source] eq "ring"} {
        set tied [lmap j $sources {if {$j ni [list 0 $fingers]} continue; set j}]
    }
    set strapped [lmap j $sources {if {$j in $tied} continue; set j}]
    return [list $tied $strapped $drains]
}

# strip of the drain pin, the planned one or the first drain
proc drain_strip {name} {
    lassign [strips $name] - drains
    return [tie $name drain_strip [lindex $drains 0]]
}

proc source_strap {name} {
    lassign [source_strips $name] tied strapped
    return [expr {[llength $strapped] > 0 && [llength $tied] + [llength $strapped] > 1}]
}

# Straps keep 0.6 um apart on a 1 um finger, so that the via pads of the
# drain strap clear the source strap on met2.
proc strap_heights {name} {
    lassign [lib::strip $name 0] - - bottom - top
    set span [expr {$top - $bottom}]
    set inset [expr {min(0.3 * $span, ($span - 0.6) / 2.0)}]
    return [list [expr {$bottom + $inset}] [expr {$top - $inset}]]
}

# Gate pin on the first finger, from finger 0 or the planned one, whose
# center keeps 1 um from the drain pin's strip.  A short device has none,
# so its drain is taken on met2 out to the gap on its right.
proc pin_layout {name} {
    global well_gap
    set drain_x [lib::strip_x $name [drain_strip $name]]
    set first [tie $name gate_finger 0]
    for {set finger $first} {$finger < [lib::fingers $name]} {incr finger} {
        lassign [lib::gate_point $name $finger top] gate_x gate_y
        if {abs($gate_x - $drain_x) >= 1.0} {
            return [list $gate_x $gate_y ""]
        }
    }
    lassign [lib::gate_point $name $first top] gate_x gate_y
    set jog_x [expr {[lindex [lib::bbox $name] 2] + $well_gap / 2.0}]
    return [list $gate_x $gate_y $jog_x]
}

proc drain_height {name} {
    lassign [source_strips $name] tied strapped drains
    if {[llength $drains] > 1 || [source_strap $name]} {
        return [lindex [strap_heights $name] 1]
    }
    return [lindex [lib::center [lib::strip $name [drain_strip $name]]] 1]
}

# y of the li1 ring's top side
proc ring_top {name} {
    return [lindex [lib::center [lib::terminal $name B top]] 1]
}

# pins of a MOS as {channel net x y layer}: drain and gate, then the
# source and the ring where they are taken to the upper channel
proc mos_pins {name drain drain_channel gate} {
    lassign [source_strips $name] tied strapped drains
    lassign [pin_layout $name] gate_x gate_y jog_x
    set drain_y [drain_height $name]
    if {$jog_x ne ""} {
        set pins [list [list $drain_channel $drain $jog_x $drain_y met2]]
    } elseif {[llength $drains] > 1} {
        set pins [list [list $drain_channel $drain [lib::strip_x $name [drain_strip $name]] $drain_y met2]]
    } else {
        set pins [list [list $drain_channel $drain [lib::strip_x $name [drain_strip $name]] $drain_y met1]]
    }
    lappend pins [list top $gate $gate_x $gate_y met1]
    if {[tie $name source] eq "pin"} {
        lappend pins [list top [net $name S] [lib::strip_x $name [tie $name strip]] \
            [lindex [strap_heights $name] 0] met1]
    }
    if {[tie $name ring_offset] ne ""} {
        set ring_x [expr {[dict get $lib::devices $name x] + [tie $name ring_offset]}]
        lappend pins [list top [tie $name ring] [lib::grid $ring_x] [ring_top $name] li1]
    }
    return $pins
}

# ties and straps of a MOS
proc wire_mos {name} {
    global rail_below rail_above
    lassign [source_strips $name] tied strapped drains
    lassign [strap_heights $name] source_y drain_y
    foreach j $tied {
        lib::tie_to_ring $name $j
    }
    if {[source_strap $name]} {
        lib::strap $name [lsort -integer [concat $tied $strapped]] $source_y
    }

    # sources of the bottom tier dropped on met2 from the first source strip
    if {[tie $name source] eq "rail"} {
        set x [lib::strip_x $name [lindex $strapped 0]]
        set rail_y [expr {[lindex [lib::bbox $name] 1] + ($rail_above - $rail_below) / 2.0}]
        lib::via met1 met2 $x $source_y
        lib::wire met2 $x $source_y $x $rail_y 0.3
        lib::via met1 met2 $x $rail_y
    }
    if {[tie $name ring] eq [rail_net $name] && [tie $name tier] == 0} {
        lib::ring_contacts $name bottom
    }

    if {[llength $drains] > 1} {
        lib::strap $name $drains $drain_y
    }
    set jog_x [lindex [pin_layout $name] 2]
    if {$jog_x ne ""} {
        set drain_y [drain_height $name]
        set drain_x [lib::strip_x $name [drain_strip $name]]
        lib::via met1 met2 $drain_x $drain_y
        lib::wire met2 $drain_x $drain_y $jog_x $drain_y 0.3
    }
}

# ------------------------------------------------------------------------------
# Sources and rings
# ------------------------------------------------------------------------------

# How each MOS of the row reaches the nets of its sources and ring, by
# name:
#   ring         net of the tap ring and well
#   tier         0 for the bottom tier of a stack or a lone device
#   inner        1 for sources on the inner strips, drains on the outer
#   source       ring (tied to it), rail (dropped to it) or pin (taken
#                up to the upper channel from source strip STRIP)
#   drain_strip  strip of the drain pin, when not the first drain
#   gate_finger  first finger to try for the gate pin, when not finger 0
#   ring_offset  x of the ring's pin from the device's left edge, for a
#                ring that neither the rail nor a join reaches
set ties [dict create]

proc tie {name key {default ""}} {
    global ties
    if {[dict exists $ties $name $key]} {
        return [dict get $ties $name $key]
    }
    return $default
}

proc rail_net {name} {
    if {[string match *nfet* [dict get $lib::devices $name device]]} {
        return VSS
    }
    return VDD
}

proc clear_of {x taken} {
    foreach other $taken {
        if {abs($x - $other) < 1.0} {
            return 0
        }
    }
    return 1
}

# Plans the source and ring of a MOS just placed in tier TIER, TOP when
# nothing will rest on it.
proc plan_ties {item ring tier top} {
    global ties inner_wells
    set name [lindex $item 0]
    dict set ties $name [dict create ring $ring tier $tier inner [expr {$ring in $inner_wells}]]
    if {[net $name S] eq $ring} {
        dict set ties $name source ring
    } elseif {$tier == 0 && [net $name S] eq [rail_net $name]} {
        dict set ties $name source rail
    } else {
        plan_source $item
    }
    if {$top && $ring ne [rail_net $name]} {
        plan_ring $item 1
    }
}

# A source taken up leaves from the last source strip, nearest the VDD pin
# at the right end of the row, that keeps clear of the drain and gate
# pins.  The drain pin tries each drain strip and the gate pin each finger
# in turn until one is clear.
proc plan_source {item} {
    global ties
    lassign $item name - - - drain channel gate
    set fingers [lib::fingers $name]
    lassign [strips $name] sources drains
    foreach drain_strip $drains {
        for {set gate_finger 0} {$gate_finger < $fingers} {incr gate_finger} {
            dict set ties $name drain_strip $drain_strip
            dict set ties $name gate_finger $gate_finger
            set own [lmap pin [mos_pins $name $drain $channel $gate] {lindex $pin 2}]
            foreach strip [lreverse $sources] {
                if {[clear_of [lib::strip_x $name $strip] $own]} {
                    dict set ties $name source pin
                    dict set ties $name strip $strip
                    return
                }
            }
        }
    }
    error "no source strip of $name keeps 1 um from its drain and gate pins"
}

# The pin of a ring is on its top side.  It rides the stub of a pin of the
# device on the ring's net taken up over that side, which keeps clear of
# the tiers above.  Otherwise it keeps 1 um from the device's pins, which
# only the top tier has room for.
proc plan_ring {item top} {
    global ties
    lassign $item name - - - drain channel gate
    set ring [tie $name ring]
    lassign [lib::bbox $name] x1 - x2 -
    set pins [mos_pins $name $drain $channel $gate]
    set x ""
    foreach pin $pins {
        lassign $pin pin_channel pin_net pin_x
        if {$pin_channel eq "top" && $pin_net eq $ring && $pin_x > $x1 + 0.3 && $pin_x < $x2 - 0.3} {
            set x $pin_x
            break
        }
    }
    if {$x eq "" && !$top} {
        error "$name has no pin on $ring taken up for its ring to ride, and a tier above"
    }
    if {$x eq ""} {
        set span [list [expr {$x1 + 1.0}] [expr {$x2 - 1.0}]]
        set own [lmap pin $pins {lindex $pin 2}]
        if {[catch {lib::free_x {} [lindex $span 0] $own {} $span} x]} {
            error "no room for the pin of the ring of $name: $x"
        }
    }
    dict set ties $name ring_offset [expr {$x - [dict get $lib::devices $name x]}]
}

# MIM capacitor of side SIDE as units in parallel, since the kit's
# generator stops at 30 um a side.  Returns {w l} of each unit.
# Full 30 um units take what they can, and the rest goes to one unit whose
# sides give its area exactly on the 10 nm grid, because LVS compares the
# summed area.
proc mim_units {side} {
    if {$side <= 30.0} {
        return [list [list $side $side]]
    }

    # areas counted in 10 nm by 10 nm squares
    set full_area 9000000
    set area [expr {round($side * 100) ** 2}]
    set units [lrepeat [expr {$area / $full_area}] {30.0 30.0}]
    set rest [expr {$area % $full_area}]
    if {$rest == 0} {
        return $units
    }
    for {set length 3000} {$length * $length >= $rest} {incr length -1} {
        if {$rest % $length == 0 && $rest / $length <= 3000} {
            lappend units [list [expr {$rest / $length / 100.0}] [expr {$length / 100.0}]]
            return $units
        }
    }
    error "no MIM unit of exactly [expr {$rest / 1e4}] um2"
}

proc place_mim {name side x y} {
    global mim cap_gap
    set units [mim_units $side]
    set names {}
    set index 0
    foreach unit $units {
        lassign $unit width length
        set unit_name $name
        if {[llength $units] > 1} {
            set unit_name ${name}_[incr index]
        }
        lib::place $mim $unit_name $x $y w $width l $length
        lappend names $unit_name
        set x [expr {[lindex [lib::bbox $unit_name] 2] + $cap_gap}]
    }
    return $names
}

# top plate and bottom plate pins of MIM units, taken off their top or
# bottom edge on met4
proc mim_pins {units top bottom channel edge} {
    set pins {}
    foreach unit $units {
        lassign [lib::terminal $unit C0] - plate_x1 plate_y1 plate_x2 plate_y2
        lassign [lib::terminal $unit C1] - strip_x1 strip_y1 strip_x2 strip_y2
        if {$edge eq "top"} {
            set plate_y [expr {$plate_y2 - 0.25}]
            set strip_y [expr {$strip_y2 - 0.25}]
        } else {
            set plate_y [expr {$plate_y1 + 0.25}]
            set strip_y [expr {$strip_y1 + 0.25}]
        }
        lappend pins [list $channel $top [expr {($plate_x1 + $plate_x2) / 2.0}] $plate_y met4 met4]
        lappend pins [list $channel $bottom [expr {($strip_x1 + $strip_x2) / 2.0}] $strip_y met4 met4]
    }
    return $pins
}

# Stacks tiers of devices from the bottom up, each tier a row at the well
# gap, with RING the net of their rings.  Every device slides right until
# its pins keep 1 um from the pins in the tiers below wherever a stub of
# one runs across the other, which is a lower pin taken up or an upper pin
# taken down, unless both are taken up on one net and one line.  Returns
# the {lower upper} pairs whose rings are to be joined.
proc place_stack {device ring tiers x y} {
    global stack_gap well_gap
    set below {}
    set lower {}
    set joins {}
    set last [expr {[llength $tiers] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set tier [lindex $tiers $index]
        set cursor $x
        set placed {}
        set tier_pins {}
        foreach item $tier {
            lassign $item name finger length fingers drain channel gate
            mos $device $name $cursor $y $finger $length $fingers
            plan_ties $item $ring $index [expr {$index == $last}]
            set pins [mos_pins $name $drain $channel $gate]
            for {set slide 0.0} {$slide < 20.0} {set slide [expr {$slide + 0.5}]} {
                set clear 1
                foreach pin $pins {
                    foreach other $below {
                        if {[lindex $other 0] ne "top" && [lindex $pin 0] ne "bottom"} {
                            continue
                        }
                        set distance [expr {abs([lindex $pin 2] + $slide - [lindex $other 2])}]
                        if {[lrange $pin 0 1] eq [lrange $other 0 1] && $distance < 0.001} {
                            continue
                        }
                        if {$distance < 1.0} {
                            set clear 0
                        }
                    }
                }
                if {$clear} {
                    break
                }
            }
            if {!$clear} {
                error "$name finds no place within 20 um clear of the pins of the tiers below"
            }
            if {$slide > 0} {
                lib::shift $name $slide 0.0
            }
            lappend tier_pins {*}[mos_pins $name $drain $channel $gate]
            lappend placed $name
            set cursor [expr {[lindex [lib::bbox $name] 2] + $well_gap}]
        }

        # each device rests on the ones below that it overlaps
        foreach upper $placed {
            lassign [lib::bbox $upper] upper_x1 - upper_x2 -
            set rests 0
            foreach name $lower {
                lassign [lib::bbox $name] lower_x1 - lower_x2 -
                if {min($upper_x2, $lower_x2) - max($upper_x1, $lower_x1) >= 1.0} {
                    lappend joins [list $name $upper]
                    incr rests
                }
            }
            if {$lower ne "" && $rests == 0 && $ring eq [rail_net $upper]} {
                error "$upper overhangs the tier below it"
            }
        }
        lappend below {*}$tier_pins
        set lower $placed
        set y [expr {[top_edge $placed] + $stack_gap}]
    }

    # A ring off the rail's net that nothing rests on is taken up as well.
    # Such rings need no join, so a device above may overhang.
    set resting [lmap join $joins {lindex $join 0}]
    foreach item [concat {*}[lrange $tiers 0 end-1]] {
        set name [lindex $item 0]
        if {$name ni $resting && $ring ne [rail_net $name]} {
            plan_ring $item 0
        }
    }
    return $joins
}

# transistor row item {name finger L nf drain channel gate} from a row entry
# {name channel}, the channel being where the drain is taken
proc row_item {entry} {
    lassign $entry name channel
    return [list $name [table $name finger] [table $name l] [table $name nf] \
        [net $name D] $channel [net $name G]]
}

# Groups of a transistor row as {kind ring tiers}, the tiers from the
# bottom up and each a list of entries.  A MIM is one tier of its name, a
# MOS one tier of its entry.  The ring's net is the word after a MOS or
# stack kind, or else the net of the rail under the row.
proc row_groups {row} {
    set kinds {mim nmos pmos nstack pstack}
    set groups {}
    for {set index 0} {$index < [llength $row]} {incr index} {
        set kind [lindex $row $index]
        if {$kind ni $kinds} {
            error "transistor row entry $kind stands where a kind ([join $kinds {, }]) belongs"
        }
        if {$kind eq "mim"} {
            lappend groups [list mim "" [list [list [lindex $row [incr index]]]]]
            continue
        }
        set ring [expr {$kind in {nmos nstack} ? "VSS" : "VDD"}]
        set next [lindex $row $index+1]
        if {[llength $next] == 1 && $next ni [concat $kinds under]} {
            set ring $next
            incr index
        }
        set tiers {}
        set tier [list [lindex $row [incr index]]]
        while {$kind in {nstack pstack} && ([lindex $row $index+1] eq "under" ||
               [llength [lindex $row $index+1]] == 2)} {
            set entry [lindex $row [incr index]]
            if {$entry eq "under"} {
                lappend tiers $tier
                set tier {}
            } else {
                lappend tier $entry
            }
        }
        lappend tiers $tier
        lappend groups [list $kind $ring $tiers]
    }
    return $groups
}

# pins of transistor row items; MIM units there are taken off downward
proc item_pins {mos_items cap_items} {
    set pins {}
    foreach item $mos_items {
        lassign $item name - - - drain channel gate
        lappend pins {*}[mos_pins $name $drain $channel $gate]
    }
    foreach cap $cap_items {
        lassign $cap units top bottom
        lappend pins {*}[mim_pins $units $top $bottom bottom bottom]
    }
    return $pins
}

proc right_edge {names} {
    set right {}
    foreach name $names {
        lappend right [lindex [lib::bbox $name] 2]
    }
    return [tcl::mathfunc::max {*}$right]
}

proc top_edge {names} {
    set top {}
    foreach name $names {
        lappend top [lindex [lib::bbox $name] 3]
    }
    return [tcl::mathfunc::max {*}$top]
}

# label on a track, clear of the via pads
proc track_label {channel net} {
    lassign [dict get $lib::tracks $channel $net] y low high
    set pins [lib::channel_pins $channel]
    for {set x [expr {$low + 0.4}]} {$x < $high} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach pin $pins {
            if {abs([lindex $pin 1] - $x) < 0.45} {
                set clear 0
                break
            }
        }
        if {$clear} {
            lib::label $net met2 $x $y
            return
        }
    }
    error "no room for the $net label"
}

# ==============================================================================
# Device table
# ==============================================================================

proc table {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc net {name pin} {
    global devices
    return [dict get $devices $name pins $pin]
}

# a net that the layout draws itself, held against the table
proc expect {name pin net} {
    if {[net $name $pin] ne $net} {
        error "the layout ties $pin of $name to $net, the device table to [net $name $pin]"
    }
}

proc expect_kind {name kind} {
    if {[table $name kind] ne $kind} {
        error "the layout draws $name as $kind, the device table as [table $name kind]"
    }
}

# ==============================================================================
# Placement
# ==============================================================================

# input array, left to right; the dummies take the sizes of M1
set array {dummy_left M5 M1 M3 M4 M2 M6 dummy_right}

# resistors and Miller capacitor, left to right
set row_c {R1 R3 CC R4 R2}

# Transistor row, left to right.  A stack takes the entries after it, in
# tiers from the bottom up, with "under" between one tier and the next.  A
# transistor entry is {name channel}, the channel its drain is taken to.
# A PMOS or stack off VDD names the net of its wells and rings first.
set row_b {
    mim    C1
    mim    C3
    nmos   {M9   top}
    nmos   {M10  top}
    nstack {M15  bottom}
           {M16  top}
           {MB3  top}
    under  {MA1  top}
           {MA1C top}
           {MAD  top}
           {MB1  top}
           {MB1C top}
    under  {MA3  top}
           {MNA  top}
    under  {MN0  top}
           {MNP  top}
    pstack EA
           {MAE  top}
    under  {MAF  top}
    pstack EB
           {MBE  top}
    under  {MBF  top}
    pstack VGP
           {MBP  top}
    under  {MFP  top}
    pstack VGP
           {M17  bottom}
    under  {M18  top}
    mim    C4
    mim    C2
}
set row_b_groups [row_groups $row_b]

# PMOS in wells on these nets draw VDD on their inner strips, as the array
# does, and their drains on the outer ones.  A source strip at the edge of a
# well on VGP leaks a forward-biased junction current into VGP at sf, 75 C.
set inner_wells {VGP}

# ------------------------------------------------------------------------------
# Placement against the device table
# ------------------------------------------------------------------------------

# every device of the table placed once, and nothing else
set array_devices [lsearch -all -inline -not -glob $array dummy*]
set placed [concat $array_devices $row_c]
foreach group $row_b_groups {
    foreach entry [concat {*}[lindex $group 2]] {
        lappend placed [lindex $entry 0]
    }
}
set missing [lmap name $placed {if {[dict exists $devices $name]} continue; set name}]
if {[llength $missing] > 0} {
    error "placed by the layout but missing from the device table: [join $missing {, }]"
}
set unplaced [lmap name [dict keys $devices] {if {$name in $placed} continue; set name}]
if {[llength $unplaced] > 0} {
    error "in the device table but never placed by the layout: [join $unplaced {, }]"
}
set twice [lmap name [lsort -unique $placed] {
    if {[llength [lsearch -all -exact $placed $name]] == 1} continue
    set name
}]
if {[llength $twice] > 0} {
    error "placed more than once by the layout: [join $twice {, }]"
}

# The array draws its gates on VG and its sources on VDD, at the length and
# fingers of M1.
foreach name $array_devices {
    expect_kind $name pfet_01v8_lvt
    expect $name G VG
    expect $name S VDD
    if {[table $name l] != [table M1 l] || [table $name nf] != [table M1 nf]} {
        error "the array draws $name at the length and fingers of M1"
    }
}

# The snakes share one finger length and the MIM units are square.  The
# row puts every source on its rail and every bulk on its ring, and an
# NMOS ring, a substrate tap, on VSS.
foreach name $row_c {
    if {$name eq "CC"} {
        expect_kind $name cap_mim_m3_1
    } else {
        expect_kind $name res_xhigh_po_0p35
        expect $name B VSS
        if {[table $name l] != [table [lindex $row_c 0] l]} {
            error "the snakes are drawn alike, but $name is [table $name l] um long"
        }
    }
}
foreach group $row_b_groups {
    lassign $group kind ring tiers
    foreach entry [concat {*}$tiers] {
        set name [lindex $entry 0]
        switch $kind {
            mim {
                expect_kind $name cap_mim_m3_1
            }
            nmos - nstack {
                expect_kind $name nfet_01v8_lvt
                if {$ring ne "VSS"} {
                    error "the rings of $name and its stack are substrate taps on VSS, not on $ring"
                }
                expect $name S VSS
                expect $name B VSS
            }
            pmos - pstack {
                expect_kind $name pfet_01v8_lvt
                expect $name S VDD
                expect $name B $ring
                if {$ring in $inner_wells && [table $name nf] % 2 == 1} {
                    error "$name draws its sources on the inner strips of a well on $ring,\
                        which takes an even finger count, not [table $name nf]"
                }
            }
        }
    }
}
foreach name [dict keys $devices] {
    if {[table $name kind] eq "cap_mim_m3_1" && [table $name w] != [table $name l]} {
        error "the MIM units of $name are drawn square, not [table $name w] by [table $name l] um"
    }
}

# ==============================================================================
# Input array cell
# ==============================================================================

load ddcc_inpair

set input_length [table M1 l]
set input_fingers [table M1 nf]

# devices, all drawn from the same bottom edge
set x 0.0
foreach name $array {
    set sized [expr {[string match dummy* $name] ? "M1" : $name}]
    mos $pfet $name $x 0.0 [table $sized finger] $input_length $input_fingers
    set x [expr {[right_edge $name] + $well_gap}]
}
lassign [lib::bbox dummy_right] - - pair_width pair_height

# buses
# VG runs along the bottom gate rows, the rest spread over the strips of the
# narrowest half with VDD highest, under the dummy gates.
lassign [lib::center [lib::terminal M1 G bottom]] - vg_y
set bus(VG) $vg_y
set narrowest [expr {[table M5 w] < [table M1 w] ? "M5" : "M1"}]
lassign [lib::strip $narrowest 0] - - strip_bottom - strip_top
set index 0
foreach net {IB GN DB BA BB VDD} {
    set bus($net) [lib::grid [expr {$strip_bottom + \
        ($strip_top - $strip_bottom) * ($index + 0.5) / 6.0}]]
    incr index
}
foreach net [array names bus] {
    lib::wire met2 0.5 $bus($net) [expr {$pair_width - 0.5}] $bus($net) 0.4
}

# drains, sources, bulks and gates
set pair_avoid {}
lassign [strip_roles $input_fingers 1] array_sources
foreach name $array {
    set dummy [string match dummy* $name]
    for {set j 0} {$j <= $input_fingers} {incr j} {
        set x [lib::strip_x $name $j]
        lappend pair_avoid $x
        if {$dummy || $j in $array_sources} {
            lib::via met1 met2 $x $bus(VDD)
        } else {
            lib::via met1 met2 $x $bus([net $name D])
        }
    }
    foreach side {left right} {
        lassign [lib::center [lib::terminal $name B $side]] x -
        lappend pair_avoid $x
        if {$dummy} {
            lib::via li1 met2 $x $bus(VDD)
        } else {
            lib::via li1 met2 $x $bus([net $name B])
        }
    }
    for {set finger 0} {$finger < $input_fingers} {incr finger} {
        if {$dummy} {
            lassign [lib::gate_point $name $finger top] x y
            lib::via met1 met2 $x $y
            lib::wire met2 $x $y $x $bus(VDD) 0.3
        } else {
            lassign [lib::gate_point $name $finger bottom] x y
            lib::via met1 met2 $x $y
        }
        lappend pair_avoid $x
    }
}

# ==============================================================================
# Top cell
# ==============================================================================

load ddcc

set pair_x [expr {$ring_width + $ring_margin}]
set ring_x1 0.0
set ring_x2 [expr {$pair_x + $pair_width + $ring_margin + $ring_width}]
set pair_avoid [lmap value $pair_avoid {expr {$pair_x + $value}}]

# ------------------------------------------------------------------------------
# Resistors and Miller capacitor
# ------------------------------------------------------------------------------

# The snakes share the row with the Miller units.  They take the width
# that is left, and an even finger count puts both ends at the bottom.
set row_c_y 1.0
set miller_width [expr {-$cap_gap}]
set miller_length 0.0
foreach unit [mim_units [table CC w]] {
    lassign $unit width length
    set miller_width [expr {$miller_width + $width + 1.86 + $cap_gap}]
    set miller_length [expr {max($miller_length, $length)}]
}
set row_c_height [expr {$miller_length + 0.4}]
set snake_room [expr {($ring_x2 - 2.0 - $miller_width - 4 * $cap_gap) / 4.0}]
set resistor_length [table [lindex $row_c 0] l]
set snake_fingers [expr {max(2, 2 * int(($snake_room - 1.18) / 1.66))}]
while {$snake_fingers > 2 && [lib::snake_length $resistor_length \
        [expr {$snake_fingers - 2}]] + 4.34 <= $row_c_height} {
    incr snake_fingers -2
}
set snake_length [lib::snake_length $resistor_length $snake_fingers]
set snake_total [lib::snake_extracted $snake_length $snake_fingers]
if {abs($snake_total / $resistor_length - 1.0) > 0.001} {
    error "snake length $snake_total misses $resistor_length"
}
set row_c_height [expr {max($row_c_height, $snake_length + 4.34)}]

set x 2.0
foreach name $row_c {
    if {$name eq "CC"} {
        set units [place_mim CC [table CC w] $x $row_c_y]
        foreach pin [mim_pins $units [net CC c0] [net CC c1] bottom top] {
            lib::pin {*}$pin
        }
        set x [expr {[right_edge $units] + $cap_gap}]
        continue
    }
    lib::place $resistor $name $x $row_c_y \
        l $snake_length nx $snake_fingers snake 1 guard 1
    lib::ring_contacts $name bottom
    foreach term {R0 R1} net [list [net $name P] [net $name M]] {
        lassign [lib::center [lib::terminal $name $term]] pin_x pin_y
        lib::pin bottom $net $pin_x $pin_y li1
    }
    set x [expr {[right_edge $name] + $cap_gap}]
}
set row_c_right [expr {$x - $cap_gap}]
set row_c_top [expr {$row_c_y + $row_c_height}]

# substrate rail
lib::paint_box metal1 0.0 [expr {$row_c_y - $rail_below}] \
    $row_c_right [expr {$row_c_y + $rail_above}]

# ------------------------------------------------------------------------------
# Transistor row
# ------------------------------------------------------------------------------

# Drawn first at a trial height and moved down once the lower channel is
# routed.
set trial_y [expr {$row_c_top + 40.0}]
set x 2.0
set row_b_names {}
set row_b_mos {}
set row_b_caps {}
set row_b_joins {}
set blocked {}
set previous ""
foreach group $row_b_groups {
    lassign $group kind ring tiers

    # wider gap between MIM units and transistors
    if {$previous ne "" && "mim" in [list $previous $kind] && $previous ne $kind} {
        set x [expr {$x + 2.0 * $cap_gap - $well_gap}]
    }
    set previous $kind
    set mos_items {}
    set cap_items {}
    if {$kind eq "mim"} {
        set name [lindex $tiers 0 0]
        set top [net $name c0]
        set bottom [net $name c1]
        set units [place_mim $name [table $name w] $x $trial_y]
        set cap_items [list [list $units $top $bottom]]
        set names $units
        set gap $cap_gap
    } else {
        set device [expr {$kind in {nmos nstack} ? $nfet : $pfet}]
        set tiers [lmap tier $tiers {lmap entry $tier {row_item $entry}}]
        lappend row_b_joins {*}[place_stack $device $ring $tiers $x $trial_y]
        set mos_items [concat {*}$tiers]
        set names [lmap item $mos_items {lindex $item 0}]
        set gap $well_gap
    }

    # slide clear of the resistor and Miller pins below
    set below [lmap pin [lib::channel_pins bottom] {lindex $pin 1}]
    for {set step 0} {$step < 40} {incr step} {
        set clear 1
        foreach pin [item_pins $mos_items $cap_items] {
            lassign $pin channel - pin_x
            foreach other $below {
                if {$channel eq "bottom" && abs($pin_x - $other) < 1.0} {
                    set clear 0
                }
            }
        }
        if {$clear} {
            break
        }
        foreach name $names {
            lib::shift $name 0.5 0.0
        }
    }
    set left [tcl::mathfunc::min {*}[lmap name $names {lindex [lib::bbox $name] 0}]]
    if {$kind eq "mim"} {
        foreach name $names {
            lassign [lib::bbox $name] unit_x1 - unit_x2 -
            lappend blocked [list $unit_x1 $unit_x2]
        }
    }
    lappend row_b_mos {*}$mos_items
    lappend row_b_caps {*}$cap_items
    if {$kind in {nmos nstack}} {
        set nmos_right [right_edge $names]
    } elseif {$kind in {pmos pstack}} {
        if {![info exists pmos_left]} {
            set pmos_left $left
        }
        set pmos_right [right_edge $names]
    }
    lappend row_b_names {*}$names
    set x [expr {[right_edge $names] + $gap}]
}
set vdd_x [expr {$pmos_right + 2.0}]

set planned [item_pins $row_b_mos $row_b_caps]
lappend planned [list top VDD $vdd_x 0.0 met1]

# ------------------------------------------------------------------------------
# Bus drops and channels
# ------------------------------------------------------------------------------

# Bus drops from the array run on met3 into the upper channel, or on met4
# straight down to the lower one, past or between the MIM units of the row.
# Every drop stays 2 um inside the ends of the array buses.
set drop_span [list [expr {$pair_x + 2.0}] [expr {$pair_x + $pair_width - 2.0}]]
set avoid [concat $pair_avoid [lmap pin $planned {lindex $pin 2}]]
set drops {}
foreach {net channel layer} {
    DB  top    met3
    GN  top    met3
    IB  top    met3
    VG  top    met3
    VDD top    met3
    BA  bottom met4
    BB  bottom met4
    GN  bottom met4
} {
    set xs {}
    foreach pin [lib::channel_pins $channel] {
        if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
    }
    foreach pin $planned {
        if {[lrange $pin 0 1] eq [list $channel $net]} {lappend xs [lindex $pin 2]}
    }
    set wanted [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    lassign $drop_span low high
    set wanted [expr {min(max($wanted, $low), $high)}]
    set drop_blocked [expr {$layer eq "met4" ? $blocked : {}}]
    if {[catch {lib::free_x {top bottom} $wanted $avoid $drop_blocked $drop_span \
            1.0 $drop_clearance} drop_x]} {
        error "no room for the $net drop to the $channel channel on the array bus: $drop_x"
    }
    lappend avoid $drop_x
    lappend drops [list $net $channel $layer $drop_x]
}

set extra(top) {}
set extra(bottom) {}
foreach pin $planned {
    lassign $pin channel net x
    lappend extra($channel) [list $net $x]
}
foreach drop $drops {
    lassign $drop net channel layer drop_x
    lappend extra($channel) [list $net $drop_x]
}
set bottom_channel [expr {$row_c_top + $cap_clearance}]
set bottom_top [lib::assign_tracks bottom $bottom_channel $extra(bottom) $pitch]

# move the row down onto the channel
set row_b_y [expr {$bottom_top + $cap_clearance}]
foreach name $row_b_names {
    lib::shift $name 0.0 [expr {$row_b_y - $trial_y}]
}
set row_b_top [tcl::mathfunc::max {*}[lmap name $row_b_names {lindex [lib::bbox $name] 3}]]

# ------------------------------------------------------------------------------
# Transistor row wiring
# ------------------------------------------------------------------------------

# Rings on the rail's net take it in the bottom tier and through the joins
# above; the others take their nets through their pins and joins.
foreach item $row_b_mos {
    wire_mos [lindex $item 0]
}
foreach join $row_b_joins {
    lib::join_rings {*}$join
}
foreach pin [item_pins $row_b_mos $row_b_caps] {
    lib::pin {*}$pin
}

# supply rails
lib::paint_box metal1 0.0 [expr {$row_b_y - $rail_below}] \
    $nmos_right [expr {$row_b_y + $rail_above}]
lib::paint_box metal1 $pmos_left [expr {$row_b_y - $rail_below}] \
    [expr {$vdd_x + 0.3}] [expr {$row_b_y + $rail_above}]
lib::pin top VDD $vdd_x [expr {$row_b_y - 0.1}] met1

set top_channel [expr {$row_b_top + $cap_clearance}]
set top_top [lib::assign_tracks top $top_channel $extra(top) $pitch]

# ------------------------------------------------------------------------------
# Input array and its guard ring
# ------------------------------------------------------------------------------

set ring_y1 [expr {$top_top + 1.0}]
set pair_y [expr {$ring_y1 + $ring_width + $ring_margin}]
set ring_y2 [expr {$pair_y + $pair_height + $ring_margin + $ring_width}]

box values 0 0 0 0
getcell ddcc_inpair
identify inpair
select cell inpair
move to [lib::grid $pair_x]um [lib::grid $pair_y]um
select clear

# guard ring around the input pair
lib::ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

foreach drop $drops {
    lassign $drop net channel layer drop_x
    lib::pin $channel $net $drop_x [expr {$pair_y + $bus($net)}] met2 $layer
}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

lib::route bottom
lib::route top
lib::check_verticals

# substrate spine from the lower rail to the guard ring
lib::paint_box metal1 0.0 [expr {$row_c_y - $rail_below}] 1.0 [expr {$ring_y1 + $ring_width}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

track_label top VDD
lib::label VSS met1 0.5 [expr {$row_c_y + 5.0}]
track_label bottom Y1
track_label bottom Y2
track_label bottom Y3
track_label bottom X
track_label top Z
track_label top IREF
track_label top IB

# ==============================================================================
# Output
# ==============================================================================

set drawn [expr {[::tcl::clock::milliseconds] - $start}]
select top cell
lassign [lmap value [box values] {magic::i2u $value}] cell_x1 cell_y1 cell_x2 cell_y2
select clear
set cell_width [expr {$cell_x2 - $cell_x1}]
set cell_height [expr {$cell_y2 - $cell_y1}]
puts "ddcc: drawn in $drawn ms"
puts [format "ddcc: %.3f um by %.3f um, %.0f um2" $cell_width $cell_height \
    [expr {$cell_width * $cell_height}]]
puts [format "ddcc: snake of %d fingers of %.2f um, extracted %.2f um" \
    $snake_fingers $snake_length $snake_total]

gds write [file join $out ddcc.gds]
puts "ddcc: Magic DRC errors [lib::drc_count]"
quit -noprompt
