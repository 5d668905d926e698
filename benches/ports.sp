* ports bench of the ddcc conveyor
* ==============================================================================
* ports.sp    Z compliance, X drive, Rx and the y input resistance
* ==============================================================================
* Generated from benches/src/ports.sp by: python3 -m mikbody emit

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
IX    0     x  0
XD    vdd 0 y1 y2 y3 x z iref ib ddcc

.control
* Each analysis makes a plot of its own, so shell variables carry the figures.

* current gain for Ix from -5 nA to +5 nA with Z held at 0.15 V and 0.35 V
alter vz dc = 0.15
dc IX -5n 5n 5n
let error = 100*abs(1 - (i(vz)[0] - i(vz)[2])/10n)
set z_low = "$&error"
alter vz dc = 0.35
dc IX -5n 5n 5n
let error = 100*abs(1 - (i(vz)[0] - i(vz)[2])/10n)
set z_high = "$&error"

* the same at the ends of a filter's swing, 0.13 V and 0.37 V
alter vz dc = 0.13
dc IX -5n 5n 5n
let error = 100*abs(1 - (i(vz)[0] - i(vz)[2])/10n)
set z_low_wide = "$&error"
alter vz dc = 0.37
dc IX -5n 5n 5n
let error = 100*abs(1 - (i(vz)[0] - i(vz)[2])/10n)
set z_high_wide = "$&error"

* X and Z at opposite ends of the swing, X set through Y1
alter vy1 dc = 0.13
alter vz dc = 0.37
dc IX -5n 5n 5n
let error = 100*abs(1 - (i(vz)[0] - i(vz)[2])/10n)
set z_cross_up = "$&error"
alter vy1 dc = 0.37
alter vz dc = 0.13
dc IX -5n 5n 5n
let error = 100*abs(1 - (i(vz)[0] - i(vz)[2])/10n)
set z_cross_down = "$&error"
alter vy1 dc = 0.25

* output resistance of Z from Vz of 0.15 V to 0.35 V with Ix = 0
dc VZ 0.15 0.35 0.1
let rz = 0.2/abs(i(vz)[2] - i(vz)[0])/1e6
set rz_mohm = "$&rz"

* X driven from -10 nA to +10 nA with Z back at its nominal, the worst step of 2.5 nA
alter vz dc = 0.25
dc IX -10n 10n 2.5n
let iz = -i(vz)
let step_gain = (iz[1,8] - iz[0,7])/2.5n
let error = 100*vecmax(abs(1 - step_gain))
set x_drive = "$&error"
let vx = v(x)[0]
set vx_low = "$&vx"
let vx = v(x)[8]
set vx_high = "$&vx"

* Ix range: the span about Ix = 0 over which each 1 nA step keeps its
* current gain within 3 %; sourcing ends where M15 runs out of current
dc IX -40n 80n 1n
let iz = -i(vz)
let step_error = abs(1 - (iz[1,120] - iz[0,119])/1n)
let low = 40
while low > 0
  if step_error[low - 1] > 0.03
    break
  end
  let low = low - 1
end
let high = 40
while high < 120
  if step_error[high] > 0.03
    break
  end
  let high = high + 1
end
let ix_low = (low - 40)*1
let ix_high = (high - 40)*1
set ix_low = "$&ix_low"
set ix_high = "$&ix_high"

* Rx from Ix of -1 nA to +1 nA
dc IX -1n 1n 1n
let rx = (v(x)[2] - v(x)[0])/2n/1000
set rx_kohm = "$&rx"

* y input resistance from a step of Y1 with Ix = 0
alter ix dc = 0
dc VY1 0.20 0.30 0.05
let ry_mohm = 0.1/abs(i(vy1)[2] - i(vy1)[0])/1e6

let z_low_pct = $z_low
let z_high_pct = $z_high
let z_compliance_pct = z_low_pct
if z_high_pct > z_compliance_pct
  let z_compliance_pct = z_high_pct
end
let x_drive_pct = $x_drive
let vx_low = $vx_low
let vx_high = $vx_high
let rx_kohm = $rx_kohm
let ix_low_na = $ix_low
let ix_high_na = $ix_high
let z_low_wide_pct = $z_low_wide
let z_high_wide_pct = $z_high_wide
let z_cross_up_pct = $z_cross_up
let z_cross_down_pct = $z_cross_down
let rz_mohm = $rz_mohm
print z_low_pct z_high_pct z_compliance_pct x_drive_pct vx_low vx_high rx_kohm ry_mohm ix_low_na ix_high_na
print z_low_wide_pct z_high_wide_pct z_cross_up_pct z_cross_down_pct rz_mohm
.endc
.end
