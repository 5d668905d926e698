* offset bench of the ddcc conveyor
* ==============================================================================
* offset.sp    Output offset of X with every y at 0.25 V
* ==============================================================================
* Generated from benches/src/offset.sp by: python3 -m mikbody emit

* 2000 Newton iterations a point: after 50, or 500, ngspice fell back on
* source and gmin stepping at single points of a few mismatch samples and
* landed in a false state (VG at VDD, GN near VSS, internal body nodes at
* tens of MV)
.option itl1=2000 itl2=2000

* bias code, IB = (16 + code) x IREF / 32 as the DAC will give it
.param code=16

VDD   vdd   0  {vdd}
VY1   y1    0  0.25
VY2   y2    0  0.25
VY3   y3    0  0.25
VZ    z     0  0.25
CL    x     0  10p
IB    ib    0  {(16+code)*8n/32}
IREF  0     iref  8n
XD    vdd 0 y1 y2 y3 x z iref ib ddcc

.control
op
let vos_mv = (v(x) - 0.25)*1000
print vos_mv
.endc
.end
