* follower bench of the ddcc conveyor
* ==============================================================================
* follower.sp    Signed voltage gain from each y input to X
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
* each input alone from 0.20 V to 0.30 V, signs +1, -1, +1
dc VY1 0.20 0.30 0.05
let slope = (v(x)[2] - v(x)[0])/0.1
set slope_y1 = "$&slope"
dc VY2 0.20 0.30 0.05
let slope = (v(x)[2] - v(x)[0])/0.1
set slope_y2 = "$&slope"
dc VY3 0.20 0.30 0.05
let slope = (v(x)[2] - v(x)[0])/0.1
set slope_y3 = "$&slope"

* shell variables carry the slopes across the three plots
let gain_y1 = $slope_y1
let gain_y2 = $slope_y2
let gain_y3 = $slope_y3
let error_y1_pct = 100*abs(1 - gain_y1)
let error_y2_pct = 100*abs(1 + gain_y2)
let error_y3_pct = 100*abs(1 - gain_y3)
let gain_error_pct = error_y1_pct
if error_y2_pct > gain_error_pct
  let gain_error_pct = error_y2_pct
end
if error_y3_pct > gain_error_pct
  let gain_error_pct = error_y3_pct
end
print gain_y1 gain_y2 gain_y3 gain_error_pct
.endc
.end
