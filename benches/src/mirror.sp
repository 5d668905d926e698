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
