* ac bench of the ddcc conveyor
* ==============================================================================
* ac.sp    Follower bandwidth and peaking from Y1 into 10 pF
* ==============================================================================
* Generated from benches/src/ac.sp by: python3 -m mikbody emit

* A shunt of 1 Tohm from every node and 500 Newton iterations a point keep
* ngspice off most false operating points (X below VSS, VG at VDD, internal
* body nodes at tens of MV) that mismatch samples fell into after 50
* iterations failed; the follower, mirror and offset benches run a point
* again with other options where X still leaves the rails.
.option rshunt=1e12 itl1=500 itl2=500

* bias code, IB = (16 + code) x IREF / 32 as the DAC will give it
.param code=16

VDD   vdd   0  {vdd}
VY1   y1    0  dc 0.25 ac 1
VY2   y2    0  0.25
VY3   y3    0  0.25
VZ    z     0  0.25
CL    x     0  10p
IB    ib    0  {(16+code)*8n/32}
IREF  0     iref  8n
XD    vdd 0 y1 y2 y3 x z iref ib ddcc

.control
ac dec 100 1 1meg
let gain_db = db(v(x))
let low_db = gain_db[0]
meas ac f3db_hz when gain_db=low_db-3.0103 fall=1
let peaking_db = vecmax(gain_db) - low_db
print low_db peaking_db
.endc
.end
