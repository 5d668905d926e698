* ddcc, extracted by Magic
* Lines of build/signoff/ddcc/netlists/ddcc.spice, written by signoff run signoff/ddcc.toml
* --only lvs,pex at commit dfb5c71, where every PMOS well is on VDD
.subckt ddcc VDD VSS Y1 Y2 Y3 X Z IREF IB
X1 bb X VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.99979k
X21 bb X sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X22 bb Y2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.99979k
X65 bb Y2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X17 gn X sky130_fd_pr__cap_mim_m3_1 l=30 w=18.3
X3 X gn VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=8
X13 VDD vg IB ba sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=20
X36 IB vg VDD ba sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=20
X80 db vg VDD bb sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=20
X88 gn vg VDD ba sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=20
X39 vg na VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X72 vg ea VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=6
X4 VDD vgp np VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=4
X20 np vgp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=4
X7 X vgp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4
X95 VDD vgp X VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4
X18 Z vgp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.3374 pd=16.7 as=1.1687 ps=8.35 w=8.06 l=4
X93 VDD vgp Z VDD sky130_fd_pr__pfet_01v8_lvt ad=1.1687 pd=8.35 as=1.1687 ps=8.35 w=8.06 l=4
X54 na vgp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X85 vgp eb VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=6
X91 vgp IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=71.427 ps=510 w=12 l=20
Cw37 VDD vg 2.93948e-14
Cw52 VSS vg 4.47998e-14
Cw38 VDD vgp 6.40463e-14
Cw53 VSS vgp 1.29783e-14
Cw57 X bb 9.72252e-15
Cw61 X gn 3.0433e-13
Cw64 X vgp 8.79247e-15
Cw88 ba vg 5.58404e-14
Cw95 bb vg 5.59276e-14
Cw117 np vgp 2.65447e-15
.ends ddcc
