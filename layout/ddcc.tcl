# ==============================================================================
# ddcc.tcl    Layout of the DDCC core
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]
source [file join $root layout lib_extra.tcl]
if {[info exists env(MIKBODY_SIZES)]} {
    source $env(MIKBODY_SIZES)
} else {
    source [file join $root layout sizes.tcl]
}
set out [file join $root build gds]
file mkdir $out
set start [::tcl::clock::milliseconds]

set pfet sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8_lvt
set mim sky130_fd_pr__cap_mim_m3_1
set resistor sky130_fd_pr__res_xhigh_po_0p35

# ==============================================================================
# Floorplan constants
# ==============================================================================

set well_gap     1.4
set row_gap      2.0
set ring_width   0.5
set ring_margin  1.5
set pitch        1.0
set rail_below   0.6
set rail_above   0.41

# ==============================================================================
# Procedures
# ==============================================================================

# MOS of total width W over nf fingers
proc mos {device name x y width length fingers} {
    lib::place $device $name $x $y \
        w [expr {double($width) / $fingers}] l $length nf $fingers
    return [lindex [lib::size $name] 0]
}

# Wiring of a MOS whose source sits on its bulk: even strips are sources
# and the outer ones are tied to the ring, odd strips are drains.  The ring
# meets a met1 rail along its bottom side.
proc wire_mos {name drain drain_channel gate gate_channel} {
    set fingers [lib::fingers $name]
    lib::tie_to_ring $name 0
    if {$fingers % 2 == 0} {
        lib::tie_to_ring $name $fingers
    }
    lib::ring_contacts $name bottom

    set sources {}
    set drains {}
    for {set j 0} {$j <= $fingers} {incr j} {
        if {$j % 2 == 0} {lappend sources $j} else {lappend drains $j}
    }
    lassign [lib::strip $name 0] - - bottom - top
    set source_y [expr {$bottom + 0.3 * ($top - $bottom)}]
    set drain_y [expr {$bottom + 0.7 * ($top - $bottom)}]

    # sources
    if {[llength $sources] > 2} {
        lib::strap $name $sources $source_y
    }

    # drains
    set drain_x [lib::strip_x $name 1]
    if {[llength $drains] > 1} {
        lib::strap $name $drains $drain_y
        lib::pin $drain_channel $drain $drain_x $drain_y met2
    } else {
        lassign [lib::center [lib::strip $name 1]] - middle
        lib::pin $drain_channel $drain $drain_x $middle met1
    }

    # gate
    lassign [lib::gate_point $name 0 top] gate_x gate_y
    lib::pin $gate_channel $gate $gate_x $gate_y met1
}

# The kit's MIM generator stops at 30 um a side, so a larger capacitor is
# drawn as two rows of equal units in parallel.  The lower units reach the
# channel through met4 risers in the gaps beside their column.
proc bank_units {side} {
    if {$side <= 30.0} {
        return [list 1 1 $side]
    }
    set columns [expr {int(ceil($side * $side / 1800.0))}]
    set unit [lib::grid [expr {$side / sqrt(2.0 * $columns)}]]
    return [list $columns 2 $unit]
}

proc bank_size {side} {
    lassign [bank_units $side] columns rows unit
    set width [expr {$columns * ($unit + 1.86) + ($columns - 1) * 3.0}]
    set height [expr {$rows * ($unit + 0.4) + ($rows - 1) * 2.0}]
    return [list $width $height]
}

proc capacitor_bank {name side x y top bottom} {
    global mim
    lassign [bank_units $side] columns rows unit
    set right $x
    for {set column 0} {$column < $columns} {incr column} {
        set unit_x [expr {$x + $column * ($unit + 1.86 + 3.0)}]
        for {set row 0} {$row < $rows} {incr row} {
            set unit_name $name
            if {$columns * $rows > 1} {
                set unit_name ${name}_[expr {$column * $rows + $row + 1}]
            }
            set unit_y [expr {$y + $row * ($unit + 0.4 + 2.0)}]
            lib::place $mim $unit_name $unit_x $unit_y w $unit l $unit
            set right [right_edge $unit_name]
            lassign [lib::terminal $unit_name C0] - plate_x1 plate_y1 plate_x2 plate_y2
            lassign [lib::terminal $unit_name C1] - strip_x1 - strip_x2 strip_y2
            set plate_x [expr {($plate_x1 + $plate_x2) / 2.0}]
            set strip_x [expr {($strip_x1 + $strip_x2) / 2.0}]
            if {$row == $rows - 1} {
                lib::pin bottom $top $plate_x [expr {$plate_y2 - 0.25}] met4 met4
                lib::pin bottom $bottom $strip_x [expr {$strip_y2 - 0.25}] met4 met4
            } else {
                set middle [expr {($plate_y1 + $plate_y2) / 2.0}]
                set left_x [expr {$unit_x - 1.0}]
                set right_x [expr {$right + 1.0}]
                lib::wire met4 $left_x $middle [expr {$plate_x1 + 0.5}] $middle 0.5
                lib::wire met4 $strip_x $middle $right_x $middle 0.5
                lib::pin bottom $top $left_x $middle met4 met4
                lib::pin bottom $bottom $right_x $middle met4 met4
            }
        }
    }
    return $right
}

proc right_edge {name} {
    return [lindex [lib::bbox $name] 2]
}

# ==============================================================================
# Input array cell
# ==============================================================================

load ddcc_inpair

set input_width $size(input.w)
set input_length $size(input.l)
set input_fingers $size(input.nf)
set array {dummy_left M5 M1 M3 M4 M2 M6 dummy_right}
array set array_drain {M5 IB M1 GN M3 DB M4 DB M2 GN M6 IB}
array set array_bulk {M5 BA M1 BA M3 BB M4 BB M2 BA M6 BB}

# devices
set x 0.0
foreach name $array {
    set width [mos $pfet $name $x 0.0 $input_width $input_length $input_fingers]
    set x [expr {$x + $width + $well_gap}]
}
lassign [lib::bbox dummy_right] - - pair_width pair_height

# buses
# VG runs along the bottom gate rows, the rest spread over the strips with
# VDD highest, under the dummy gates.
lassign [lib::center [lib::terminal M1 G bottom]] - vg_y
set bus(VG) $vg_y
lassign [lib::strip M1 0] - - strip_bottom - strip_top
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
foreach name $array {
    set dummy [string match dummy* $name]
    for {set j 0} {$j <= $input_fingers} {incr j} {
        set x [lib::strip_x $name $j]
        lappend pair_avoid $x
        if {$dummy || $j % 2 == 1} {
            lib::via met1 met2 $x $bus(VDD)
        } else {
            lib::via met1 met2 $x $bus($array_drain($name))
        }
    }
    foreach side {left right} {
        lassign [lib::center [lib::terminal $name B $side]] x -
        lappend pair_avoid $x
        if {$dummy} {
            lib::via li1 met2 $x $bus(VDD)
        } else {
            lib::via li1 met2 $x $bus($array_bulk($name))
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

# ------------------------------------------------------------------------------
# Resistors and capacitors
# ------------------------------------------------------------------------------

# Snakes as tall as the Miller capacitor, with an even finger count so that
# both ends sit at the bottom.
set row_c_y 1.0
set row_c_height [lindex [bank_size $size(compensation.capacitor)] 1]
foreach side [list $size(mibd.capacitor)] {
    set row_c_height [expr {max($row_c_height, [lindex [bank_size $side] 1])}]
}
set finger_target [expr {$row_c_height - 4.34}]
set snake_fingers [expr {2 * int(ceil($size(mibd.resistor_l) / (2.0 * $finger_target)))}]
set snake_length [lib::snake_length $size(mibd.resistor_l) $snake_fingers]
set snake_total [lib::snake_extracted $snake_length $snake_fingers]
set snake_error [expr {abs($snake_total / $size(mibd.resistor_l) - 1.0)}]
if {$snake_error > 0.001} {
    error "snake length $snake_total misses $size(mibd.resistor_l)"
}

set x 2.0
set row_c [list \
    R1 resistor $size(mibd.resistor_l)      Y1 BA \
    C1 capacitor $size(mibd.capacitor)      BA Y1 \
    R3 resistor $size(mibd.resistor_l)      Y3 BA \
    C3 capacitor $size(mibd.capacitor)      BA Y3 \
    CC capacitor $size(compensation.capacitor) GN X \
    C4 capacitor $size(mibd.capacitor)      BB X  \
    R4 resistor $size(mibd.resistor_l)      X  BB \
    C2 capacitor $size(mibd.capacitor)      BB Y2 \
    R2 resistor $size(mibd.resistor_l)      Y2 BB \
]
foreach {name kind value first second} $row_c {
    if {$kind eq "resistor"} {
        lib::place $resistor $name $x $row_c_y \
            l $snake_length nx $snake_fingers snake 1 guard 1
        lib::ring_contacts $name bottom
        foreach term {R0 R1} net [list $first $second] {
            lassign [lib::center [lib::terminal $name $term]] pin_x pin_y
            lib::pin bottom $net $pin_x $pin_y li1
        }
        set x [expr {[right_edge $name] + $row_gap}]
    } else {
        set x [expr {[capacitor_bank $name $value $x $row_c_y $first $second] + $row_gap}]
    }
}
set row_c_right [expr {$x - $row_gap}]
set row_c_top [expr {$row_c_y + $row_c_height}]

# substrate rail
lib::paint_box metal1 0.0 [expr {$row_c_y - $rail_below}] \
    $row_c_right [expr {$row_c_y + $rail_above}]

# ------------------------------------------------------------------------------
# Transistor row
# ------------------------------------------------------------------------------

# The lower channel holds one track for each of its nets.
set bottom_nets {Y1 Y2 Y3 X BA BB GN}
set bottom_channel [expr {$row_c_top + 2.0}]
set row_b_y [expr {$bottom_channel + ([llength $bottom_nets] - 1) * $pitch + 1.2}]

set nmos_row [list \
    M9  $size(load.w)  $size(load.l)  $size(load.nf)  DB   top    DB   \
    M10 $size(load.w)  $size(load.l)  $size(load.nf)  GN   top    DB   \
    M16 $size(xstage.w) $size(xstage.l) $size(xstage.nf) Z top   GN   \
    MN0 [expr {4 * $size(nbias.w)}] $size(nbias.l) 4 IREF top     IREF \
    MN1 $size(nbias.w) $size(nbias.l) 1               VPD  top    IREF \
    MNP $size(nbias.w) $size(nbias.l) 1               NP   top    IREF \
    MA1 $size(nbias.w) $size(nbias.l) 1               PA   top    IB   \
    MB1 $size(nbias.w) $size(nbias.l) 1               PB   top    NP   \
    MA3 $size(driver.w) $size(driver.l) 1             VG   top    PA   \
    MB3 $size(driver.w) $size(driver.l) 1             VGP  top    PB   \
    M15 $size(xstage.w) $size(xstage.l) $size(xstage.nf) X bottom GN   \
]
set pmos_row [list \
    M17 [expr {$size(source.w) * $size(source.nf)}] $size(source.l) $size(source.nf) X bottom VGP \
    MA4 $size(pullup.w) $size(pullup.l) 1             VG   top    VG   \
    MP0 $size(source.w) $size(source.l) 1             VPD  top    VPD  \
    MA2 $size(source.w) $size(source.l) 1             PA   top    VPD  \
    MB2 $size(source.w) $size(source.l) 1             PB   top    VPD  \
    MBP $size(source.w) $size(source.l) 1             NP   top    VGP  \
    MB4 $size(source.w) $size(source.l) 1             VGP  top    VGP  \
    M18 [expr {$size(source.w) * $size(source.nf)}] $size(source.l) $size(source.nf) Z top VGP \
]

set x 2.0
set row_b_height 0.0
foreach {device devices} [list $nfet $nmos_row $pfet $pmos_row] {
    set first_x $x
    foreach {name width length fingers drain channel gate} $devices {
        set width [mos $device $name $x $row_b_y $width $length $fingers]
        wire_mos $name $drain $channel $gate top
        set row_b_height [expr {max($row_b_height, [lindex [lib::size $name] 1])}]
        set x [expr {$x + $width + $well_gap}]
    }
    set last_x [expr {$x - $well_gap}]
    if {$device eq $nfet} {
        set nmos_right $last_x
        lib::paint_box metal1 0.0 [expr {$row_b_y - $rail_below}] \
            $last_x [expr {$row_b_y + $rail_above}]
    } else {
        set pmos_left $first_x
        set pmos_right $last_x
        lib::paint_box metal1 $first_x [expr {$row_b_y - $rail_below}] \
            [expr {$last_x + 2.0}] [expr {$row_b_y + $rail_above}]
    }
}
set row_b_top [expr {$row_b_y + $row_b_height}]

# supply rail up to the upper channel
lib::pin top VDD [expr {$pmos_right + 1.2}] [expr {$row_b_y - 0.1}] met1

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# Bus drops from the array: met3 into the upper channel, met4 straight
# down to the lower one.
set pair_x [expr {$ring_width + $ring_margin}]
set pair_avoid [lmap value $pair_avoid {expr {$pair_x + $value}}]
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
    set xs [lmap pin [lib::channel_pins $channel] {
        if {[lindex $pin 0] ne $net} continue
        lindex $pin 1
    }]
    set wanted [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set wanted [expr {min(max($wanted, $pair_x + 2.0), $pair_x + $pair_width - 2.0)}]
    set drop_x [lib::free_x {top bottom} $wanted $pair_avoid]
    lappend pair_avoid $drop_x
    lappend drops [list $net $channel $layer $drop_x]
}

set extra(top) {}
set extra(bottom) {}
foreach drop $drops {
    lassign $drop net channel layer drop_x
    lappend extra($channel) [list $net $drop_x]
}
set bottom_top [lib::assign_tracks bottom $bottom_channel $extra(bottom) $pitch]
if {$bottom_top > $row_b_y - 1.2 + 0.001} {
    error "lower channel needs more tracks than reserved"
}
set top_channel [expr {$row_b_top + 1.0}]
set top_top [lib::assign_tracks top $top_channel $extra(top) $pitch]

# ------------------------------------------------------------------------------
# Input array and its guard ring
# ------------------------------------------------------------------------------

set ring_x1 0.0
set ring_y1 [expr {$top_top + 1.0}]
set ring_x2 [expr {$pair_x + $pair_width + $ring_margin + $ring_width}]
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
