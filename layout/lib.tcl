# ==============================================================================
# lib.tcl    Placement and routing procedures for Magic layout
# ==============================================================================

namespace eval lib {
    variable devices [dict create]
    variable layers [dict create \
        li1 locali  met1 metal1  met2 metal2  met3 metal3  met4 metal4]
    variable stack {li1 met1 met2 met3 met4}
}

# ----------------------------------------------------------------------
# Units and painting
# ----------------------------------------------------------------------

# grid snap
proc lib::grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc lib::paint_box {type x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $type
}

# square centered on a point
proc lib::paint_square {type x y size} {
    set half [expr {$size / 2.0}]
    paint_box $type [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc lib::magic_layer {layer} {
    variable layers
    if {![dict exists $layers $layer]} {
        error "unknown layer $layer (use [dict keys $layers])"
    }
    return [dict get $layers $layer]
}

# instance bounding box in um
proc lib::bbox {name} {
    select cell $name
    set internal [box values]
    select clear
    set result {}
    foreach value $internal {
        lappend result [grid [magic::i2u $value]]
    }
    return $result
}

proc lib::center {terminal} {
    lassign $terminal layer x1 y1 x2 y2
    return [list [grid [expr {($x1 + $x2) / 2.0}]] \
        [grid [expr {($y1 + $y2) / 2.0}]]]
}

# ----------------------------------------------------------------------
# Device placement
# ----------------------------------------------------------------------

# The instance is moved so that its drawn extent, wells included, starts
# at x y.  The terminal rules below count from that corner.
proc lib::place {device name x y args} {
    variable devices
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to [grid $x]um [grid $y]um
    select clear
    set cell [instance list celldef $name]
    set parameters [cellname list property $cell parameters]
    dict set devices $name [dict create device $device \
        parameters $parameters x [grid $x] y [grid $y]]

    lassign [bbox $name] x1 y1 x2 y2
    if {[kind $name] eq ""} {
        return [list $x1 $y1 $x2 $y2]
    }
    lassign [size $name] width height
    if {abs(($x2 - $x1) - $width) > 0.003 || abs(($y2 - $y1) - $height) > 0.003} {
        error "$name: drawn [expr {$x2 - $x1}] x [expr {$y2 - $y1}],\
            rules give $width x $height"
    }

    # join gate contacts of a multi-finger device
    if {[kind $name] eq "mos" && [dict get $parameters nf] > 1} {
        foreach row {bottom top} {
            lassign [terminal $name G $row] layer gx1 gy1 gx2 gy2
            paint_box metal1 $gx1 $gy1 $gx2 $gy2
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc lib::kind {name} {
    variable devices
    set device [dict get $devices $name device]
    switch -glob $device {
        sky130_fd_pr__?fet_01v8_lvt {return mos}
        sky130_fd_pr__cap_mim_m3_1 {return mim}
        sky130_fd_pr__res_xhigh_po_0p35 {return resistor}
    }
    return ""
}

proc lib::parameter {name key} {
    variable devices
    return [magic::spice2float [dict get $devices $name parameters $key]]
}

# ----------------------------------------------------------------------
# Terminal rules
# ----------------------------------------------------------------------

# MOS with the generator defaults (guard 1, topc 1, botc 1, full vias,
# m 1), width W, length L >= 0.33 and nf fingers.  Origin at the drawn
# corner, which is the well or pwell edge 0.265 outside the ring center.
#   size        nf*L + (nf-1)*0.29 + 1.96  by  W + 2*yd
#               yd = 1.095 (pfet), 1.05 (nfet)
#   S, D        met1 strips 0.23 wide, x from 0.72 + j*(L+0.29), y from yd
#               to yd + W, j = 0..nf; even j are drains, odd j sources
#   G           met1 row 0.23 high at y 0.66 (bottom) and height - 0.89
#               (top), x from 1.0 to width - 1.0, one piece per finger
#   B           li1 ring 0.17 wide, from 0.18 to 0.35 inside each edge
#               (n tap in the pfet's own well, p tap around an nfet)
proc lib::mos_terminal {name term which} {
    set width [mos_width $name]
    set length [parameter $name l]
    set fingers [parameter $name nf]
    if {$length < 0.33} {
        error "$name: gate contacts move for l < 0.33, no rule here"
    }
    lassign [size $name] cell_width cell_height
    set diffusion [mos_diffusion $name]
    set pitch [expr {$length + 0.29}]

    switch $term {
        D - S {
            if {$which eq ""} {set which 0}
            set strip [expr {2 * $which + ($term eq "S")}]
            if {$strip > $fingers} {
                error "$name has no $term strip $which"
            }
            set left [expr {0.72 + $strip * $pitch}]
            return [list met1 $left $diffusion \
                [expr {$left + 0.23}] [expr {$diffusion + $width}]]
        }
        G {
            if {$which in {"" bottom}} {
                set bottom 0.66
            } elseif {$which eq "top"} {
                set bottom [expr {$cell_height - 0.89}]
            } else {
                error "gate row is bottom or top"
            }
            return [list met1 1.0 $bottom \
                [expr {$cell_width - 1.0}] [expr {$bottom + 0.23}]]
        }
        B {
            return [ring_side $which $cell_width $cell_height]
        }
    }
    error "$name: MOS terminals are D G S B"
}

# The generator centers each finger and puts both of its edges on the 5 nm
# grid, which draws W on the 10 nm grid, halves rounded up (2.015 as 2.02).
proc lib::mos_width {name} {
    set nanometres [expr {round([parameter $name w] * 1000.0)}]
    return [expr {10 * (($nanometres + 5) / 10) / 1000.0}]
}

proc lib::mos_diffusion {name} {
    variable devices
    if {[string match *pfet* [dict get $devices $name device]]} {
        return 1.095
    }
    return 1.05
}

# side of a generator's tap ring, li1, 0.17 wide
proc lib::ring_side {which width height} {
    set far_x [expr {$width - 0.18}]
    set far_y [expr {$height - 0.18}]
    switch $which {
        "" - left {return [list li1 0.18 0.18 0.35 $far_y]}
        right {return [list li1 [expr {$width - 0.35}] 0.18 $far_x $far_y]}
        bottom {return [list li1 0.18 0.18 $far_x 0.35]}
        top {return [list li1 0.18 [expr {$height - 0.35}] $far_x $far_y]}
    }
    error "ring side is left, right, bottom or top"
}

# MIM cap cap_mim_m3_1, nx 1, ny 1, plate w (x) by l (y)
#   size        w + 1.86  by  l + 0.4
#   C0 (top)    met4 over the contact, x 0.4 to w, y 0.4 to l
#   C1 (bottom) met3 0 to w + 1.86 under all, tied by via3 to a met4
#               strip at x w + 1.36 to w + 1.84, y 0.06 to l + 0.34
# Unrelated met3 must stay 1.34 from the cap (capm.11), so C0 is best
# taken off on met4 before dropping down.
proc lib::mim_terminal {name term} {
    set width [parameter $name w]
    set length [parameter $name l]
    switch $term {
        C0 {return [list met4 0.4 0.4 $width $length]}
        C1 {
            return [list met4 [expr {$width + 1.36}] 0.06 \
                [expr {$width + 1.84}] [expr {$length + 0.34}]]
        }
    }
    error "$name: MIM terminals are C0 (top) and C1 (bottom)"
}

# xhigh_po_0p35 resistor with guard 1, body l (drawn l - 0.16).
# Straight (nx 1)
#   size        2.01  by  l + 5.82
#   R0, R1      met1 0.25 wide at x 0.88, y 0.86 to 2.965 (R0) and
#               height - 2.965 to height - 0.86 (R1), over the li1 ends
# Snake (snake 1, nx fingers of l each, pitch 0.83)
#   size        0.83*nx + 1.18  by  l + 4.34 (even nx), l + 7.02 (odd nx)
#   R0          li1 only, x 0.83 to 1.18, y 0.83 to 2.99
#   R1          li1 at x 0.83 + 0.83*(nx-1), at the bottom like R0 for
#               even nx, at height - 2.99 to height - 0.83 for odd nx
#   B           li1 ring like a MOS, the p tap for the substrate
# Magic extracts a guarded snake as one device of length
# nx*l + 0.13*(nx-1) + 1.2 (lib::snake_length in lib_extra.tcl).
proc lib::resistor_terminal {name term which} {
    set fingers [resistor_fingers $name]
    lassign [size $name] cell_width cell_height
    if {$term eq "B"} {
        return [ring_side $which $cell_width $cell_height]
    }
    if {$fingers == 1} {
        switch $term {
            R0 {return [list met1 0.88 0.86 1.13 2.965]}
            R1 {
                return [list met1 0.88 [expr {$cell_height - 2.965}] \
                    1.13 [expr {$cell_height - 0.86}]]
            }
        }
    } else {
        switch $term {
            R0 {return [list li1 0.83 0.83 1.18 2.99]}
            R1 {
                set left [expr {0.83 + 0.83 * ($fingers - 1)}]
                set right [expr {$left + 0.35}]
                if {$fingers % 2 == 0} {
                    return [list li1 $left 0.83 $right 2.99]
                }
                return [list li1 $left [expr {$cell_height - 2.99}] \
                    $right [expr {$cell_height - 0.83}]]
            }
        }
    }
    error "$name: resistor terminals are R0 R1 B"
}

proc lib::resistor_fingers {name} {
    set fingers [expr {int([parameter $name nx])}]
    if {$fingers > 1 && [parameter $name snake] != 1} {
        error "$name: nx > 1 needs snake 1"
    }
    if {[parameter $name guard] != 1} {
        error "$name: the rules assume guard 1"
    }
    return $fingers
}

# drawn size from the rules
proc lib::size {name} {
    switch [kind $name] {
        mos {
            set length [parameter $name l]
            set fingers [parameter $name nf]
            set width [expr {$fingers * $length + ($fingers - 1) * 0.29 + 1.96}]
            set height [expr {[mos_width $name] + 2 * [mos_diffusion $name]}]
        }
        mim {
            set width [expr {[parameter $name w] + 1.86}]
            set height [expr {[parameter $name l] + 0.4}]
        }
        resistor {
            set fingers [resistor_fingers $name]
            set length [parameter $name l]
            if {$fingers == 1} {
                set width 2.01
                set height [expr {$length + 5.82}]
            } else {
                set width [expr {0.83 * $fingers + 1.18}]
                if {$fingers % 2 == 0} {
                    set height [expr {$length + 4.34}]
                } else {
                    set height [expr {$length + 7.02}]
                }
            }
        }
    }
    return [list [grid $width] [grid $height]]
}

# Returns {layer x1 y1 x2 y2} in um.  WHICH picks the n-th drain or
# source strip, the gate row (bottom, top) or the ring side (left,
# right, bottom, top).
proc lib::terminal {name term {which ""}} {
    variable devices
    switch [kind $name] {
        mos {set local [mos_terminal $name $term $which]}
        mim {set local [mim_terminal $name $term]}
        resistor {set local [resistor_terminal $name $term $which]}
        default {error "$name: no terminal rules for its device"}
    }
    set x [dict get $devices $name x]
    set y [dict get $devices $name y]
    lassign $local layer x1 y1 x2 y2
    return [list $layer [grid [expr {$x + $x1}]] [grid [expr {$y + $y1}]] \
        [grid [expr {$x + $x2}]] [grid [expr {$y + $y2}]]]
}

# ----------------------------------------------------------------------
# Wires, vias and labels
# ----------------------------------------------------------------------

# Horizontal leg first when both x and y differ.  Each leg runs half a
# width past its end points so that corners and pads are filled.
proc lib::wire {layer x1 y1 x2 y2 width} {
    set type [magic_layer $layer]
    set half [expr {$width / 2.0}]
    if {$x1 != $x2} {
        paint_box $type [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
    if {$y1 != $y2 || $x1 == $x2} {
        paint_box $type [expr {$x2 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x2 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Contact sizes as Magic draws them (cut plus the all-round enclosure)
# and square pads that meet the one-direction enclosure and the minimum
# area of each metal.
#   cut     contact  lower pad  upper pad
#   mcon    0.17     li1 0.17   met1 0.29
#   via1    0.26     met1 0.32  met2 0.32
#   via2    0.28     met2 0.37  met3 0.50
#   via3    0.32     met3 0.50  met4 0.50
proc lib::via {from to x y} {
    variable stack
    set low [lsearch $stack $from]
    set high [lsearch $stack $to]
    if {$low < 0 || $high < 0} {
        error "via layers are $stack"
    }
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    set x [grid $x]
    set y [grid $y]
    set cuts {
        {mcon 0.17 locali 0.17 metal1 0.29}
        {via1 0.26 metal1 0.32 metal2 0.32}
        {via2 0.28 metal2 0.37 metal3 0.50}
        {via3 0.32 metal3 0.50 metal4 0.50}
    }
    for {set level $low} {$level < $high} {incr level} {
        lassign [lindex $cuts $level] cut size lower lower_pad upper upper_pad
        paint_square $lower $x $y $lower_pad
        paint_square $upper $x $y $upper_pad
        paint_square $cut $x $y $size
    }
}

proc lib::label {name layer x y} {
    set type [magic_layer $layer]
    set x [grid $x]
    set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::label $name c $type
    port make
}

# ----------------------------------------------------------------------
# Substrate tap ring
# ----------------------------------------------------------------------

# Outer edge x1 y1 x2 y2, WIDTH of tap, li1 and met1 alike.  Licon and
# mcon run as unbroken 0.17 strips along each side, so the ring has a
# contact every 0.34 um.  The strips stop 0.2 short of the corners,
# which keeps the cuts of two sides apart.
proc lib::ptap_ring {x1 y1 x2 y2 width} {
    if {$width < 0.29} {
        error "ptap ring width must be 0.29 or more"
    }
    set inner_x1 [expr {$x1 + $width}]
    set inner_y1 [expr {$y1 + $width}]
    set inner_x2 [expr {$x2 - $width}]
    set inner_y2 [expr {$y2 - $width}]

    # tap, li1 and met1
    foreach type {psd locali metal1} {
        paint_box $type $x1 $y1 $x2 $inner_y1
        paint_box $type $x1 $inner_y2 $x2 $y2
        paint_box $type $x1 $y1 $inner_x1 $y2
        paint_box $type $inner_x2 $y1 $x2 $y2
    }

    # contact strips
    set half [expr {$width / 2.0}]
    set end [expr {$half + 0.285}]
    set left [expr {$x1 + $half}]
    set right [expr {$x2 - $half}]
    set bottom [expr {$y1 + $half}]
    set top [expr {$y2 - $half}]
    foreach type {psc mcon} {
        foreach y [list $bottom $top] {
            paint_box $type [expr {$x1 + $end}] [expr {$y - 0.085}] \
                [expr {$x2 - $end}] [expr {$y + 0.085}]
        }
        foreach x [list $left $right] {
            paint_box $type [expr {$x - 0.085}] [expr {$y1 + $end}] \
                [expr {$x + 0.085}] [expr {$y2 - $end}]
        }
    }
}

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

# Magic's full DRC of the edit cell; prints each rule broken
proc lib::drc_count {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes])"
        incr count [llength $boxes]
    }
    select clear
    return $count
}
