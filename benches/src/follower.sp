* follower bench of the ddcc conveyor
* ==============================================================================
* follower.sp    Signed voltage gain from each y input to X
* ==============================================================================

*@stimulus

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
    let stop = {{vy}} + 0.05*$direction
    let step = 0.005*$direction
    dc $input {{vy}} $&stop $&step
    * a false state puts X outside 0.1 V to 0.4 V: run again with other options
    if vecmin(v(x)) < 0.1 or vecmax(v(x)) > 0.4
      option itl1=2000 itl2=2000 rshunt=1e30
      dc $input {{vy}} $&stop $&step
    end
    if vecmin(v(x)) < 0.1 or vecmax(v(x)) > 0.4
      option itl1=500 itl2=500 rshunt=1e14
      dc $input {{vy}} $&stop $&step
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
