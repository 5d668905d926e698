* ==============================================================================
* lib_demo.spice    Schematic of the lib.tcl test cell
* ==============================================================================

.subckt lib_demo VDD VSS A B C

* mirror
XP1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=1
XP2 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=1

* load and filter
XN1 B C VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1
XR1 A C VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XC1 C VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.ends
