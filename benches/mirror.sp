* mirror bench of the ddcc conveyor
* ==============================================================================
* mirror.sp    Current gain from X to Z
* ==============================================================================
* Generated from benches/src/mirror.sp by: python3 -m mikbody emit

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
* Ix into X, Iz into Z
dc IX -5n 5n 5n
let iz = -i(vz)
let current_gain = (iz[2] - iz[0])/10n
let gain_error_pct = 100*abs(1 - current_gain)
let vx_span_mv = (v(x)[2] - v(x)[0])*1000
let iz_at_zero_na = iz[1]*1e9
print current_gain gain_error_pct vx_span_mv iz_at_zero_na
.endc
.end
