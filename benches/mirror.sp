* mirror bench of the ddcc conveyor
* ==============================================================================
* mirror.sp    Current gain from X to Z
* ==============================================================================
* Generated from benches/src/mirror.sp by: python3 -m mikbody emit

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
IX    0     x  0
XD    vdd 0 y1 y2 y3 x z iref ib ddcc

.control
* Ix into X, Iz into Z, from Ix = 0 outwards in steps of 0.5 nA: in one step
* of 5 nA, Newton failed for a mismatch sample at tt and ngspice's fallback
* landed in a false state. Shell variables carry the first sweep's values
* into the second plot.
dc IX 0 5n 0.5n
* a false state puts X outside 0.1 V to 0.4 V: run again with other options
if vecmin(v(x)) < 0.1 or vecmax(v(x)) > 0.4
  option itl1=2000 itl2=2000 rshunt=1e30
  dc IX 0 5n 0.5n
end
if vecmin(v(x)) < 0.1 or vecmax(v(x)) > 0.4
  option itl1=500 itl2=500 rshunt=1e14
  dc IX 0 5n 0.5n
end
option itl1=500 itl2=500 rshunt=1e12
let last = length(v(x)) - 1
let iz_upper = -i(vz)[last]
let iz_zero = -i(vz)[0]
let vx_upper = v(x)[last]
set iz_upper = "$&iz_upper"
set iz_zero = "$&iz_zero"
set vx_upper = "$&vx_upper"
dc IX 0 -5n -0.5n
* a false state puts X outside 0.1 V to 0.4 V: run again with other options
if vecmin(v(x)) < 0.1 or vecmax(v(x)) > 0.4
  option itl1=2000 itl2=2000 rshunt=1e30
  dc IX 0 -5n -0.5n
end
if vecmin(v(x)) < 0.1 or vecmax(v(x)) > 0.4
  option itl1=500 itl2=500 rshunt=1e14
  dc IX 0 -5n -0.5n
end
option itl1=500 itl2=500 rshunt=1e12
let last = length(v(x)) - 1
let current_gain = ($iz_upper + i(vz)[last])/10n
let gain_error_pct = 100*abs(1 - current_gain)
let vx_span_mv = ($vx_upper - v(x)[last])*1000
let iz_at_zero_na = $iz_zero*1e9
print current_gain gain_error_pct vx_span_mv iz_at_zero_na
.endc
.end
