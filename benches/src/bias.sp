* bias bench of the ddcc conveyor
* ==============================================================================
* bias.sp    Pair current against the bias code, codes 1 to 31
* ==============================================================================

*@stimulus

* a code step moves the supply by about 1 nA in 85 nA
.option reltol=1e-6 abstol=1e-16

.control
* IB = (16 + code) x IREF / 32, one step of IREF / 32 a code
dc IB {{ib_lowest}} {{ib_highest}} {{ib_step}}
let idd = -i(vdd)

* The six halves share VG, so while the VG loop holds the replica's excess
* each code step adds IB's step times the halves' current over the replica's.
* mikbody emit writes that share from the sizes file, where the sizing gives
* it at tt and code 16; the widths alone miss it where the fingers differ
let share = {{bias_share}}
let rise = (idd[1,30] - idd[0,29])/(share*{{ib_step}})
let tracking_pct = 100*vecmin(rise)

* lowest code above which every step tracks to 90 %
let track_from_code = 1
let step = 0
while step < 30
  if rise[step] < 0.9
    let track_from_code = step + 2
  end
  let step = step + 1
end

let vg_code1 = v(xd.vg)[0]
let vg_code31 = v(xd.vg)[30]
print tracking_pct track_from_code vg_code1 vg_code31
.endc
.end
