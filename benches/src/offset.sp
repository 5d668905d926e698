* offset bench of the ddcc conveyor
* ==============================================================================
* offset.sp    Output offset of X with every y at 0.25 V
* ==============================================================================

*@stimulus

.control
op
* a false state puts X outside 0.1 V to 0.4 V: run again with other options
if v(x) < 0.1 or v(x) > 0.4
  option itl1=2000 itl2=2000 rshunt=1e30
  op
end
if v(x) < 0.1 or v(x) > 0.4
  option itl1=500 itl2=500 rshunt=1e14
  op
end
let vos_mv = (v(x) - {{vy}})*1000
print vos_mv
.endc
.end
