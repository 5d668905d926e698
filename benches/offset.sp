* offset bench of the ddcc conveyor
* ==============================================================================
* offset.sp    Output offset of X with every y at 0.25 V
* ==============================================================================
* Generated from benches/src/offset.sp by: python3 -m mikbody emit

* A shunt of 1 Tohm from every node and 500 Newton iterations a point keep
* ngspice off a false operating point (GN near 0, VG at VDD, IB above 2 V)
* that three mismatch samples converged to at single sweep points after 50
* iterations failed; the shunt carries 0.25 pA at 0.25 V.
.option rshunt=1e12 itl1=500 itl2=500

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
