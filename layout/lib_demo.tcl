# ==============================================================================
# lib_demo.tcl    Test cell drawn with every procedure of lib.tcl
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]
set out [file join $root build lib_demo]
file mkdir $out
set start [::tcl::clock::milliseconds]

load lib_demo

# devices
set pfet sky130_fd_pr__pfet_01v8_lvt
lib::place $pfet P1 8.0 42.0 w 10 l 4 nf 1
lib::place $pfet P2 15.4 42.0 w 10 l 4 nf 1
lib::place sky130_fd_pr__nfet_01v8_lvt N1 16.0 28.0 w 5 l 2 nf 1
lib::place sky130_fd_pr__cap_mim_m3_1 C1 20.0 5.0 w 10 l 10
lib::place sky130_fd_pr__res_xhigh_po_0p35 R1 0.0 4.0 l 50

# substrate ring around the PMOS pair
lib::ptap_ring 6.0 40.0 23.4 56.2 0.5

# net A from the mirror gate to the top of R1
lassign [lib::center [lib::terminal P1 D]] p1_drain_x -
lassign [lib::center [lib::terminal P1 G]] p1_gate_x gate_y
lassign [lib::center [lib::terminal P2 G]] p2_gate_x -
lassign [lib::center [lib::terminal R1 R1]] r1_top_x r1_top_y
lib::wire met1 $p1_drain_x 43.5 $p1_drain_x $gate_y 0.23
lib::wire met1 $p1_drain_x $gate_y $p1_gate_x $gate_y 0.23
lib::wire met1 $p1_gate_x $gate_y $p2_gate_x $gate_y 0.23
lib::via met1 met2 $p1_drain_x 48.0
lib::via met1 met2 $r1_top_x $r1_top_y
lib::wire met2 $p1_drain_x 48.0 $r1_top_x $r1_top_y 0.3

# net B from P2 to N1
lassign [lib::center [lib::terminal P2 D]] p2_drain_x -
lassign [lib::center [lib::terminal N1 D]] n1_drain_x -
lib::via met1 met2 $p2_drain_x 44.0
lib::via met1 met2 $n1_drain_x 33.5
lib::wire met2 $n1_drain_x 33.5 $p2_drain_x 44.0 0.3

# net C joining R1, the N1 gate and the top plate
# The top plate leaves on met4 and drops beside the cap, which keeps the
# met3 of the via stack 1.34 um from the cap (capm.11).
set drop_x 18.5
set drop_y 10.2
lassign [lib::center [lib::terminal R1 R0]] r1_bottom_x r1_bottom_y
lassign [lib::center [lib::terminal N1 G]] n1_gate_x n1_gate_y
lassign [lib::center [lib::terminal C1 C0]] top_plate_x -
lib::via met1 met4 $drop_x $drop_y
lib::wire met4 $drop_x $drop_y $top_plate_x $drop_y 0.5
lib::wire met1 $r1_bottom_x $r1_bottom_y $drop_x $drop_y 0.23
lib::via met1 met2 $n1_gate_x $n1_gate_y
lib::wire met2 $n1_gate_x $n1_gate_y $drop_x $drop_y 0.3

# VDD to the sources and n-tap rings
set rail_y 52.5
lassign [lib::center [lib::terminal P1 S]] p1_source_x -
lassign [lib::center [lib::terminal P2 S]] p2_source_x -
lassign [lib::center [lib::terminal P1 B right]] p1_tap_x -
lassign [lib::center [lib::terminal P2 B left]] p2_tap_x -
lib::via met1 met2 $p1_source_x $rail_y
lib::via met1 met2 $p2_source_x $rail_y
lib::via li1 met2 $p1_tap_x $rail_y
lib::via li1 met2 $p2_tap_x $rail_y
lib::wire met2 $p1_source_x $rail_y 26.0 $rail_y 0.5

# VSS rail to N1, the tap rings and the bottom plate
set vss_y 1.0
lassign [lib::center [lib::terminal N1 S]] vss_x -
lib::wire met1 0.5 $vss_y 34.0 $vss_y 0.5
lassign [lib::center [lib::terminal R1 B bottom]] - r1_tap_y
lib::via li1 met1 $r1_bottom_x $r1_tap_y
lib::wire met1 $r1_bottom_x $r1_tap_y $r1_bottom_x $vss_y 0.23
lassign [lib::center [lib::terminal N1 B right]] n1_tap_x -
lib::via li1 met1 $n1_tap_x 31.0
lib::wire met1 $vss_x 31.0 $n1_tap_x 31.0 0.23
lib::via met1 met2 $vss_x 31.0
lib::via met1 met2 $vss_x $vss_y
lib::via met1 met2 $vss_x 40.25
lib::wire met2 $vss_x $vss_y $vss_x 40.25 0.3
lassign [lib::center [lib::terminal C1 C1]] bottom_plate_x -
lib::wire met4 $bottom_plate_x $drop_y 33.5 $drop_y 0.5
lib::via met1 met4 33.5 $drop_y
lib::wire met1 33.5 $drop_y 33.5 $vss_y 0.23

# ports
lib::label VDD met2 25.5 $rail_y
lib::label VSS met1 30.0 $vss_y
lib::label A met2 4.0 48.0
lib::label B met2 $p2_drain_x 38.0
lib::label C met2 $drop_x 20.0

set drawn [expr {[::tcl::clock::milliseconds] - $start}]
puts "lib_demo: drawn in $drawn ms"

gds write [file join $out lib_demo.gds]
puts "lib_demo: Magic DRC errors [lib::drc_count]"
quit -noprompt
