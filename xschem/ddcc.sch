v {xschem version=3.4.5 file_version=1.2
* Generated from the ddcc device list by: python3 -m mikbody emit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1
lab=VDD}
C {iopin.sym} 0 40 0 0 {name=p2
lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3
lab=Y1}
C {ipin.sym} 0 120 0 0 {name=p4
lab=Y2}
C {ipin.sym} 0 160 0 0 {name=p5
lab=Y3}
C {iopin.sym} 0 200 0 0 {name=p6
lab=X}
C {opin.sym} 0 240 0 0 {name=p7
lab=Z}
C {ipin.sym} 0 280 0 0 {name=p8
lab=IREF}
C {ipin.sym} 0 320 0 0 {name=p9
lab=IB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1
W=16
L=20
nf=2
mult=1
ad=4.64
pd=33.16
as=2.32
ps=16.58
nrd=0.018125
nrs=0.018125
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1
sig_type=std_logic
lab=GN}
C {lab_pin.sym} 180 0 0 0 {name=l2
sig_type=std_logic
lab=VG}
C {lab_pin.sym} 220 -30 0 1 {name=l3
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4
sig_type=std_logic
lab=BA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=M2
W=16
L=20
nf=2
mult=1
ad=4.64
pd=33.16
as=2.32
ps=16.58
nrd=0.018125
nrs=0.018125
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l5
sig_type=std_logic
lab=GN}
C {lab_pin.sym} 420 0 0 0 {name=l6
sig_type=std_logic
lab=VG}
C {lab_pin.sym} 460 -30 0 1 {name=l7
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 460 0 0 1 {name=l8
sig_type=std_logic
lab=BA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 0 0 0 {name=M3
W=16
L=20
nf=2
mult=1
ad=4.64
pd=33.16
as=2.32
ps=16.58
nrd=0.018125
nrs=0.018125
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 700 30 0 1 {name=l9
sig_type=std_logic
lab=DB}
C {lab_pin.sym} 660 0 0 0 {name=l10
sig_type=std_logic
lab=VG}
C {lab_pin.sym} 700 -30 0 1 {name=l11
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 700 0 0 1 {name=l12
sig_type=std_logic
lab=BB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 0 0 0 {name=M4
W=16
L=20
nf=2
mult=1
ad=4.64
pd=33.16
as=2.32
ps=16.58
nrd=0.018125
nrs=0.018125
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 940 30 0 1 {name=l13
sig_type=std_logic
lab=DB}
C {lab_pin.sym} 900 0 0 0 {name=l14
sig_type=std_logic
lab=VG}
C {lab_pin.sym} 940 -30 0 1 {name=l15
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 940 0 0 1 {name=l16
sig_type=std_logic
lab=BB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 160 0 0 {name=M5
W=8
L=20
nf=2
mult=1
ad=2.32
pd=17.16
as=1.16
ps=8.58
nrd=0.03625
nrs=0.03625
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l17
sig_type=std_logic
lab=IB}
C {lab_pin.sym} 180 160 0 0 {name=l18
sig_type=std_logic
lab=VG}
C {lab_pin.sym} 220 130 0 1 {name=l19
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 220 160 0 1 {name=l20
sig_type=std_logic
lab=BA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 160 0 0 {name=M6
W=8
L=20
nf=2
mult=1
ad=2.32
pd=17.16
as=1.16
ps=8.58
nrd=0.03625
nrs=0.03625
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 460 190 0 1 {name=l21
sig_type=std_logic
lab=IB}
C {lab_pin.sym} 420 160 0 0 {name=l22
sig_type=std_logic
lab=VG}
C {lab_pin.sym} 460 130 0 1 {name=l23
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 460 160 0 1 {name=l24
sig_type=std_logic
lab=BB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 160 0 0 {name=M9
W=64
L=20
nf=8
mult=1
ad=9.28
pd=66.32
as=11.6
ps=82.9
nrd=0.00453125
nrs=0.00453125
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 700 130 0 1 {name=l25
sig_type=std_logic
lab=DB}
C {lab_pin.sym} 660 160 0 0 {name=l26
sig_type=std_logic
lab=DB}
C {lab_pin.sym} 700 190 0 1 {name=l27
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 700 160 0 1 {name=l28
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 160 0 0 {name=M10
W=64
L=20
nf=8
mult=1
ad=9.28
pd=66.32
as=11.6
ps=82.9
nrd=0.00453125
nrs=0.00453125
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 940 130 0 1 {name=l29
sig_type=std_logic
lab=GN}
C {lab_pin.sym} 900 160 0 0 {name=l30
sig_type=std_logic
lab=DB}
C {lab_pin.sym} 940 190 0 1 {name=l31
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 940 160 0 1 {name=l32
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 320 0 0 {name=M15
W=72
L=16
nf=6
mult=1
ad=10.44
pd=73.74
as=13.92
ps=98.32
nrd=0.00402777778
nrs=0.00402777778
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l33
sig_type=std_logic
lab=X}
C {lab_pin.sym} 180 320 0 0 {name=l34
sig_type=std_logic
lab=GN}
C {lab_pin.sym} 220 350 0 1 {name=l35
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 220 320 0 1 {name=l36
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 320 0 0 {name=M16
W=72.54
L=16
nf=6
mult=1
ad=10.5183
pd=74.28
as=14.0244
ps=99.04
nrd=0.00399779432
nrs=0.00399779432
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 460 290 0 1 {name=l37
sig_type=std_logic
lab=Z}
C {lab_pin.sym} 420 320 0 0 {name=l38
sig_type=std_logic
lab=GN}
C {lab_pin.sym} 460 350 0 1 {name=l39
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 460 320 0 1 {name=l40
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 320 0 0 {name=M17
W=96
L=8
nf=8
mult=1
ad=17.4
pd=122.9
as=13.92
ps=98.32
nrd=0.00302083333
nrs=0.00302083333
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 700 350 0 1 {name=l41
sig_type=std_logic
lab=X}
C {lab_pin.sym} 660 320 0 0 {name=l42
sig_type=std_logic
lab=VGP}
C {lab_pin.sym} 700 290 0 1 {name=l43
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 700 320 0 1 {name=l44
sig_type=std_logic
lab=VGP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 320 0 0 {name=M18
W=96.72
L=8
nf=8
mult=1
ad=17.5305
pd=123.8
as=14.0244
ps=99.04
nrd=0.00299834574
nrs=0.00299834574
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 940 350 0 1 {name=l45
sig_type=std_logic
lab=Z}
C {lab_pin.sym} 900 320 0 0 {name=l46
sig_type=std_logic
lab=VGP}
C {lab_pin.sym} 940 290 0 1 {name=l47
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 940 320 0 1 {name=l48
sig_type=std_logic
lab=VGP}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 480 0 0 {name=R1
L=2000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 510 0 0 {name=l49
sig_type=std_logic
lab=BA}
C {lab_pin.sym} 200 450 0 0 {name=l50
sig_type=std_logic
lab=Y1}
C {lab_pin.sym} 180 480 0 0 {name=l51
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 480 0 0 {name=C1
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l52
sig_type=std_logic
lab=BA}
C {lab_pin.sym} 440 510 0 0 {name=l53
sig_type=std_logic
lab=Y1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 480 0 0 {name=R2
L=2000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 680 510 0 0 {name=l54
sig_type=std_logic
lab=BB}
C {lab_pin.sym} 680 450 0 0 {name=l55
sig_type=std_logic
lab=Y2}
C {lab_pin.sym} 660 480 0 0 {name=l56
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 480 0 0 {name=C2
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X}
C {lab_pin.sym} 920 450 0 0 {name=l57
sig_type=std_logic
lab=BB}
C {lab_pin.sym} 920 510 0 0 {name=l58
sig_type=std_logic
lab=Y2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 640 0 0 {name=R3
L=2000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 670 0 0 {name=l59
sig_type=std_logic
lab=BA}
C {lab_pin.sym} 200 610 0 0 {name=l60
sig_type=std_logic
lab=Y3}
C {lab_pin.sym} 180 640 0 0 {name=l61
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 640 0 0 {name=C3
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l62
sig_type=std_logic
lab=BA}
C {lab_pin.sym} 440 670 0 0 {name=l63
sig_type=std_logic
lab=Y3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 640 0 0 {name=R4
L=2000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 680 670 0 0 {name=l64
sig_type=std_logic
lab=BB}
C {lab_pin.sym} 680 610 0 0 {name=l65
sig_type=std_logic
lab=X}
C {lab_pin.sym} 660 640 0 0 {name=l66
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 640 0 0 {name=C4
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X}
C {lab_pin.sym} 920 610 0 0 {name=l67
sig_type=std_logic
lab=BB}
C {lab_pin.sym} 920 670 0 0 {name=l68
sig_type=std_logic
lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CC
model=cap_mim_m3_1
W=57
L=57
MF=1
spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l69
sig_type=std_logic
lab=GN}
C {lab_pin.sym} 200 830 0 0 {name=l70
sig_type=std_logic
lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 800 0 0 {name=MN0
W=8
L=4
nf=4
mult=1
ad=1.16
pd=9.16
as=1.74
ps=13.74
nrd=0.03625
nrs=0.03625
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 460 770 0 1 {name=l71
sig_type=std_logic
lab=IREF}
C {lab_pin.sym} 420 800 0 0 {name=l72
sig_type=std_logic
lab=IREF}
C {lab_pin.sym} 460 830 0 1 {name=l73
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 460 800 0 1 {name=l74
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 800 0 0 {name=MA1
W=2
L=8
nf=2
mult=1
ad=0.29
pd=2.58
as=0.58
ps=5.16
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l75
sig_type=std_logic
lab=IB}
C {lab_pin.sym} 660 800 0 0 {name=l76
sig_type=std_logic
lab=IB}
C {lab_pin.sym} 700 830 0 1 {name=l77
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 700 800 0 1 {name=l78
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 800 0 0 {name=MA1C
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 940 770 0 1 {name=l79
sig_type=std_logic
lab=EA}
C {lab_pin.sym} 900 800 0 0 {name=l80
sig_type=std_logic
lab=IB}
C {lab_pin.sym} 940 830 0 1 {name=l81
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 940 800 0 1 {name=l82
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 960 0 0 {name=MAE
W=1
L=4
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 990 0 1 {name=l83
sig_type=std_logic
lab=EA}
C {lab_pin.sym} 180 960 0 0 {name=l84
sig_type=std_logic
lab=EA}
C {lab_pin.sym} 220 930 0 1 {name=l85
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 220 960 0 1 {name=l86
sig_type=std_logic
lab=EA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 960 0 0 {name=MAF
W=1
L=4
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 460 990 0 1 {name=l87
sig_type=std_logic
lab=VG}
C {lab_pin.sym} 420 960 0 0 {name=l88
sig_type=std_logic
lab=EA}
C {lab_pin.sym} 460 930 0 1 {name=l89
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 460 960 0 1 {name=l90
sig_type=std_logic
lab=EA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 960 0 0 {name=MFP
W=2
L=8
nf=2
mult=1
ad=0.58
pd=5.16
as=0.29
ps=2.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 700 990 0 1 {name=l91
sig_type=std_logic
lab=NA}
C {lab_pin.sym} 660 960 0 0 {name=l92
sig_type=std_logic
lab=VGP}
C {lab_pin.sym} 700 930 0 1 {name=l93
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 700 960 0 1 {name=l94
sig_type=std_logic
lab=VGP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 960 0 0 {name=MAD
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 940 930 0 1 {name=l95
sig_type=std_logic
lab=NA}
C {lab_pin.sym} 900 960 0 0 {name=l96
sig_type=std_logic
lab=IB}
C {lab_pin.sym} 940 990 0 1 {name=l97
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 940 960 0 1 {name=l98
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1120 0 0 {name=MNA
W=2
L=20
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l99
sig_type=std_logic
lab=NA}
C {lab_pin.sym} 180 1120 0 0 {name=l100
sig_type=std_logic
lab=NA}
C {lab_pin.sym} 220 1150 0 1 {name=l101
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 220 1120 0 1 {name=l102
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1120 0 0 {name=MA3
W=2
L=20
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 460 1090 0 1 {name=l103
sig_type=std_logic
lab=VG}
C {lab_pin.sym} 420 1120 0 0 {name=l104
sig_type=std_logic
lab=NA}
C {lab_pin.sym} 460 1150 0 1 {name=l105
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 460 1120 0 1 {name=l106
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1120 0 0 {name=MNP
W=4
L=4
nf=2
mult=1
ad=0.58
pd=4.58
as=1.16
ps=9.16
nrd=0.0725
nrs=0.0725
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 700 1090 0 1 {name=l107
sig_type=std_logic
lab=NP}
C {lab_pin.sym} 660 1120 0 0 {name=l108
sig_type=std_logic
lab=IREF}
C {lab_pin.sym} 700 1150 0 1 {name=l109
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 700 1120 0 1 {name=l110
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1120 0 0 {name=MBP
W=24
L=8
nf=2
mult=1
ad=6.96
pd=49.16
as=3.48
ps=24.58
nrd=0.0120833333
nrs=0.0120833333
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 940 1150 0 1 {name=l111
sig_type=std_logic
lab=NP}
C {lab_pin.sym} 900 1120 0 0 {name=l112
sig_type=std_logic
lab=VGP}
C {lab_pin.sym} 940 1090 0 1 {name=l113
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 940 1120 0 1 {name=l114
sig_type=std_logic
lab=VGP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1280 0 0 {name=MB1
W=2
L=8
nf=2
mult=1
ad=0.29
pd=2.58
as=0.58
ps=5.16
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 1250 0 1 {name=l115
sig_type=std_logic
lab=NP}
C {lab_pin.sym} 180 1280 0 0 {name=l116
sig_type=std_logic
lab=NP}
C {lab_pin.sym} 220 1310 0 1 {name=l117
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 220 1280 0 1 {name=l118
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1280 0 0 {name=MB1C
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 460 1250 0 1 {name=l119
sig_type=std_logic
lab=EB}
C {lab_pin.sym} 420 1280 0 0 {name=l120
sig_type=std_logic
lab=NP}
C {lab_pin.sym} 460 1310 0 1 {name=l121
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 460 1280 0 1 {name=l122
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1280 0 0 {name=MBE
W=1
L=4
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 700 1310 0 1 {name=l123
sig_type=std_logic
lab=EB}
C {lab_pin.sym} 660 1280 0 0 {name=l124
sig_type=std_logic
lab=EB}
C {lab_pin.sym} 700 1250 0 1 {name=l125
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 700 1280 0 1 {name=l126
sig_type=std_logic
lab=EB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1280 0 0 {name=MBF
W=1
L=4
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 940 1310 0 1 {name=l127
sig_type=std_logic
lab=VGP}
C {lab_pin.sym} 900 1280 0 0 {name=l128
sig_type=std_logic
lab=EB}
C {lab_pin.sym} 940 1250 0 1 {name=l129
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 940 1280 0 1 {name=l130
sig_type=std_logic
lab=EB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1440 0 0 {name=MB3
W=2
L=20
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 1410 0 1 {name=l131
sig_type=std_logic
lab=VGP}
C {lab_pin.sym} 180 1440 0 0 {name=l132
sig_type=std_logic
lab=IREF}
C {lab_pin.sym} 220 1470 0 1 {name=l133
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 220 1440 0 1 {name=l134
sig_type=std_logic
lab=VSS}
