* mirror bench of the ddcc conveyor
* ==============================================================================
* mirror.sp    Current gain from X to Z
* ==============================================================================

*@stimulus drive_x

.control
* Ix into X, Iz into Z, from Ix = 0 outwards: started at -5 nA, the first
* point of one mismatch sample at tt converged to a false state. Shell
* variables carry the first sweep's values into the second plot.
dc IX 0 5n 5n
let iz_upper = -i(vz)[1]
let iz_zero = -i(vz)[0]
let vx_upper = v(x)[1]
set iz_upper = "$&iz_upper"
set iz_zero = "$&iz_zero"
set vx_upper = "$&vx_upper"
dc IX 0 -5n -5n
let current_gain = ($iz_upper + i(vz)[1])/10n
let gain_error_pct = 100*abs(1 - current_gain)
let vx_span_mv = ($vx_upper - v(x)[1])*1000
let iz_at_zero_na = $iz_zero*1e9
print current_gain gain_error_pct vx_span_mv iz_at_zero_na
.endc
.end
