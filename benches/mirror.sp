* mirror bench of the ddcc conveyor
* ==============================================================================
* mirror.sp    Current gain from X to Z
* ==============================================================================
* Generated from benches/src/mirror.sp by: python3 -m mikbody emit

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
IX    0     x  0
XD    vdd 0 y1 y2 y3 x z iref ib ddcc

.control
* Ix into X, Iz into Z, from Ix = 0 outwards in steps of 0.5 nA: in one step
* of 5 nA, Newton failed for a mismatch sample at tt and ngspice's fallback
* landed in a false state. Shell variables carry the first sweep's values
* into the second plot.
dc IX 0 5n 0.5n
let last = length(v(x)) - 1
let iz_upper = -i(vz)[last]
let iz_zero = -i(vz)[0]
let vx_upper = v(x)[last]
set iz_upper = "$&iz_upper"
set iz_zero = "$&iz_zero"
set vx_upper = "$&vx_upper"
dc IX 0 -5n -0.5n
let last = length(v(x)) - 1
let current_gain = ($iz_upper + i(vz)[last])/10n
let gain_error_pct = 100*abs(1 - current_gain)
let vx_span_mv = ($vx_upper - v(x)[last])*1000
let iz_at_zero_na = $iz_zero*1e9
print current_gain gain_error_pct vx_span_mv iz_at_zero_na
.endc
.end
