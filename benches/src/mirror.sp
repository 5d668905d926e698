* mirror bench of the ddcc conveyor
* ==============================================================================
* mirror.sp    Current gain from X to Z
* ==============================================================================

*@stimulus drive_x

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
