* offset bench of the ddcc conveyor
* ==============================================================================
* offset.sp    Output offset of X with every y at 0.25 V
* ==============================================================================

*@stimulus

.control
op
let vos_mv = (v(x) - {{vy}})*1000
print vos_mv
.endc
.end
