* bias bench of the ddcc conveyor
* ==============================================================================
* bias.sp    Pair current against the bias code, codes 1 to 31
* ==============================================================================
* Generated from benches/src/bias.sp by: python3 -m mikbody emit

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

* a code step moves the supply by about 1 nA in 85 nA
.option reltol=1e-6 abstol=1e-16

.control
* IB = (16 + code) x IREF / 32, one step of IREF / 32 a code
dc IB 4.25n 11.75n 0.25n
let idd = -i(vdd)

* The six halves share VG, so while the VG loop holds the replica's excess
* each code step adds IB's step times the halves' current over the replica's.
* mikbody emit writes that share from the sizes file, where the sizing gives
* it at tt and code 16; the widths alone miss it where the fingers differ
let share = 4.13604
let rise = (idd[1,30] - idd[0,29])/(share*0.25n)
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
