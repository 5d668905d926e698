* mirror bench of the ddcc conveyor
* ==============================================================================
* mirror.sp    Current gain from X to Z
* ==============================================================================

*@stimulus drive_x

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
