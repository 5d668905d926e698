* psrr bench of the ddcc conveyor
* ==============================================================================
* psrr.sp    Supply ripple rejection at 100 Hz beside a digital aggressor
* ==============================================================================
* Generated from benches/src/psrr.sp by: python3 -m mikbody emit

* supply with 10 mV of 100 Hz ripple; IB, IREF and the conveyor's VSS on
* vss, which returns to ground through RGA and LGA
* A shunt of 1 Tohm from every node and 500 Newton iterations a point keep
* ngspice off most false operating points (X below VSS, VG at VDD, internal
* body nodes at tens of MV) that mismatch samples fell into after 50
* iterations failed; the follower, mirror and offset benches run a point
* again with other options where X still leaves the rails.
.option rshunt=1e12 itl1=500 itl2=500

* bias code, IB = (16 + code) x IREF / 32 as the DAC will give it
.param code=16

VDD   vdd   0  sin({vdd} 10m 100)
VY1   y1    0  0.25
VY2   y2    0  0.25
VY3   y3    0  0.25
VZ    z     0  0.25
CL    x     0  10p
IB    ib    vss  {(16+code)*8n/32}
IREF  vss   iref  8n
XD    vdd vss y1 y2 y3 x z iref ib ddcc

* ground returns of the conveyor and the aggressor
RGA   vss   gnda  0.5
LGA   gnda  0     2n
RGD   vgnd  gndd  0.5
LGD   gndd  0     2n

* aggressor: eight inverters on 1.8 V, body on the shared substrate
VDIG  vpwr  vgnd  1.8
RSUB  vnb   vss   50
VCLK  a0    vgnd  pulse(0 1.8 0 1n 1n 4.999u 10u)
XA1   a0 vgnd vnb vpwr vpwr a1 sky130_fd_sc_hd__inv_2
XA2   a1 vgnd vnb vpwr vpwr a2 sky130_fd_sc_hd__inv_2
XA3   a2 vgnd vnb vpwr vpwr a3 sky130_fd_sc_hd__inv_2
XA4   a3 vgnd vnb vpwr vpwr a4 sky130_fd_sc_hd__inv_2
XA5   a4 vgnd vnb vpwr vpwr a5 sky130_fd_sc_hd__inv_2
XA6   a5 vgnd vnb vpwr vpwr a6 sky130_fd_sc_hd__inv_2
XA7   a6 vgnd vnb vpwr vpwr a7 sky130_fd_sc_hd__inv_2
XA8   a7 vgnd vnb vpwr vpwr a8 sky130_fd_sc_hd__inv_2

* 100 Hz parts of Vx, for a single-bin Fourier sum
BSIN  xsin  0     V={v(x)*sin(2*3.14159265358979*100*time)}
BCOS  xcos  0     V={v(x)*cos(2*3.14159265358979*100*time)}

* Gear integration halves the run time against trapezoidal at the same figure
.option method=gear

.control
tran 1u 15m
meas tran sum_sin integ v(xsin) from=5m to=15m
meas tran sum_cos integ v(xcos) from=5m to=15m
let ripple_x_uv = 1e6*2/10m*sqrt(sum_sin^2 + sum_cos^2)
let psrr_db = 20*log10(10m/(ripple_x_uv*1e-6))
print ripple_x_uv psrr_db
.endc
.end
