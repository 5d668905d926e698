* offset bench of the ddcc conveyor
* ==============================================================================
* offset.sp    Output offset of X with every y at 0.25 V
* ==============================================================================

VDD   vdd   0  {vdd}
VY1   y1    0  0.25
VY2   y2    0  0.25
VY3   y3    0  0.25
VZ    z     0  0.25
CL    x     0  10p
IB    ib    0  8n
IREF  0     iref  8n
XD    vdd 0 y1 y2 y3 x z iref ib ddcc

.control
op
let vos_mv = (v(x) - 0.25)*1000
print vos_mv
.endc
.end
