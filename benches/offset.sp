* offset bench of the ddcc conveyor
* ==============================================================================
* offset.sp    Output offset of X with every y at 0.25 V
* ==============================================================================
* Generated from benches/src/offset.sp by: python3 -m mikbody emit

* A shunt of 1 Tohm from every node and 500 Newton iterations a point keep
* ngspice off most false operating points (X below VSS, VG at VDD, internal
* body nodes at tens of MV) that mismatch samples fell into after 50
* iterations failed; the follower, mirror and offset benches run a point
* again with other options where X still leaves the rails.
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
* a false state puts X outside 0.1 V to 0.4 V: run again with other options
if v(x) < 0.1 or v(x) > 0.4
  option itl1=2000 itl2=2000 rshunt=1e30
  op
end
if v(x) < 0.1 or v(x) > 0.4
  option itl1=500 itl2=500 rshunt=1e14
  op
end
let vos_mv = (v(x) - 0.25)*1000
print vos_mv
.endc
.end
