.subckt ddcc VDD VSS Y1 Y2 Y3 X Z IREF IB
*.PININFO VDD:B VSS:B Y1:I Y2:I Y3:I X:B Z:O IREF:I IB:I
XM1 GN VG VDD BA sky130_fd_pr__pfet_01v8_lvt L=20 W=16 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0
+ sd=0 mult=1 m=1
XM2 GN VG VDD BA sky130_fd_pr__pfet_01v8_lvt L=20 W=16 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0
+ sd=0 mult=1 m=1
XM3 DB VG VDD BB sky130_fd_pr__pfet_01v8_lvt L=20 W=16 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0
+ sd=0 mult=1 m=1
XM4 DB VG VDD BB sky130_fd_pr__pfet_01v8_lvt L=20 W=16 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0
+ sd=0 mult=1 m=1
XM5 IB VG VDD BA sky130_fd_pr__pfet_01v8_lvt L=20 W=8 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
+ mult=1 m=1
XM6 IB VG VDD BB sky130_fd_pr__pfet_01v8_lvt L=20 W=8 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
+ mult=1 m=1
XM9 DB DB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453125 nrs=0.00453125 sa=0
+ sb=0 sd=0 mult=1 m=1
XM10 GN DB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453125 nrs=0.00453125 sa=0
+ sb=0 sd=0 mult=1 m=1
XM15 X GN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=72 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32 nrd=0.00402777778
+ nrs=0.00402777778 sa=0 sb=0 sd=0 mult=1 m=1
XM16 Z GN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=72.54 nf=6 ad=10.5183 as=14.0244 pd=74.28 ps=99.04 nrd=0.00399779432
+ nrs=0.00399779432 sa=0 sb=0 sd=0 mult=1 m=1
XM17 X VGP VDD VGP sky130_fd_pr__pfet_01v8_lvt L=8 W=96 nf=8 ad=17.4 as=13.92 pd=122.9 ps=98.32 nrd=0.00302083333
+ nrs=0.00302083333 sa=0 sb=0 sd=0 mult=1 m=1
XM18 Z VGP VDD VGP sky130_fd_pr__pfet_01v8_lvt L=8 W=96.72 nf=8 ad=17.5305 as=14.0244 pd=123.8 ps=99.04 nrd=0.00299834574
+ nrs=0.00299834574 sa=0 sb=0 sd=0 mult=1 m=1
XR1 BA Y1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2000 mult=1 m=1
XC1 BA Y1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XR2 BB Y2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2000 mult=1 m=1
XC2 BB Y2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XR3 BA Y3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2000 mult=1 m=1
XC3 BA Y3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XR4 BB X VSS sky130_fd_pr__res_xhigh_po_0p35 L=2000 mult=1 m=1
XC4 BB X sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCC GN X sky130_fd_pr__cap_mim_m3_1 W=57 L=57 MF=1 m=1
XMN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0
+ sd=0 mult=1 m=1
XMA1 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XMA1C EA IB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=1 m=1
XMAE EA EA VDD EA sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
+ m=1
XMAF VG EA VDD EA sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
+ m=1
XMFP NA VGP VDD VGP sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XMAD NA IB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=1 m=1
XMNA NA NA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XMA3 VG NA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XMNP NP IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
+ mult=1 m=1
XMBP NP VGP VDD VGP sky130_fd_pr__pfet_01v8_lvt L=8 W=24 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58 nrd=0.0120833333 nrs=0.0120833333
+ sa=0 sb=0 sd=0 mult=1 m=1
XMB1 NP NP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XMB1C EB NP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=1 m=1
XMBE EB EB VDD EB sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
+ m=1
XMBF VGP EB VDD EB sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=1 m=1
XMB3 VGP IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
.ends
