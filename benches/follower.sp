* follower bench of the ddcc conveyor
* ==============================================================================
* follower.sp    Signed voltage gain from each y input to X
* ==============================================================================
* Generated from benches/src/follower.sp by: python3 -m mikbody emit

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
* each input alone from 0.20 V to 0.30 V, signs +1, -1, +1; Iz and every Iy
* are read on the same sweeps, with Ix = 0. Each sweep starts at the nominal
* inputs and runs outwards in steps of 5 mV: from 0.20 V, or in steps of
* 25 mV, Newton failed at a point of a few mismatch samples and ngspice's
* fallback landed in a false state with VG at VDD and X below VSS.
set iz_max = 0
set iy_max = 0
foreach input VY1 VY2 VY3
  foreach direction 1 -1
    let stop = 0.25 + 0.05*$direction
    let step = 0.005*$direction
    dc $input 0.25 $&stop $&step
    * a false state puts X outside 0.1 V to 0.4 V: run again with other options
    if vecmin(v(x)) < 0.1 or vecmax(v(x)) > 0.4
      option itl1=2000 itl2=2000 rshunt=1e30
      dc $input 0.25 $&stop $&step
    end
    if vecmin(v(x)) < 0.1 or vecmax(v(x)) > 0.4
      option itl1=500 itl2=500 rshunt=1e14
      dc $input 0.25 $&stop $&step
    end
    option itl1=500 itl2=500 rshunt=1e12
    let reached = v(x)[length(v(x)) - 1]
    set x_$direction = "$&reached"
    let iz = vecmax(abs(i(vz)))
    let iy = vecmax(abs(i(vy1)))
    if vecmax(abs(i(vy2))) > iy
      let iy = vecmax(abs(i(vy2)))
    end
    if vecmax(abs(i(vy3))) > iy
      let iy = vecmax(abs(i(vy3)))
    end
    if iz > $iz_max
      set iz_max = "$&iz"
    end
    if iy > $iy_max
      set iy_max = "$&iy"
    end
  end
  let slope = ($x_1 - $x_-1)/0.1
  set slope_$input = "$&slope"
end

* shell variables carry the figures across the three plots
let gain_y1 = $slope_VY1
let gain_y2 = $slope_VY2
let gain_y3 = $slope_VY3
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
let iz_max_na = $iz_max*1e9
let iy_max_na = $iy_max*1e9
print gain_y1 gain_y2 gain_y3 gain_error_pct iz_max_na iy_max_na
.endc
.end
