* op bench of the ddcc conveyor
* ==============================================================================
* op.sp    Operating point of the conveyor at nominal conditions
* ==============================================================================
* Generated from benches/src/op.sp by: python3 -m mikbody emit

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
IREFV vdd   iref  0
XD    vdd 0 y1 y2 y3 x z iref ib ddcc

* thermal voltage at the corner's temperature
BUT   ut    0  V={8.617333e-5*(temper+273.15)}

.control
op
let ut4 = 4*v(ut)
let idd_na = -i(vdd)*1e9

* source-drain voltage of every device whose current is a copy or a signal;
* the diodes sit at VSD = VSG, and the loops set the currents of MAF, MA3 and MBF
let vsd_in_a  = v(vdd) - v(xd.gn)
let vsd_in_b  = v(vdd) - v(xd.db)
let vsd_rep   = v(vdd) - v(ib)
let vds_load  = v(xd.db)
let vds_gain  = v(xd.gn)
let vds_x     = v(x)
let vsd_xsrc  = v(vdd) - v(x)
let vds_z     = v(z)
let vsd_zsrc  = v(vdd) - v(z)
let vds_ref   = v(iref)
let vds_ib    = v(ib)
let vds_ea    = v(xd.ea)
let vds_na    = v(xd.na)
let vsd_na    = v(vdd) - v(xd.na)
let vds_np    = v(xd.np)
let vsd_np    = v(vdd) - v(xd.np)
let vds_eb    = v(xd.eb)
let vds_vgp   = v(xd.vgp)

let margin = vsd_in_a
foreach name vsd_in_b vsd_rep vds_load vds_gain vds_x vsd_xsrc vds_z vsd_zsrc vds_ref vds_ib vds_ea vds_na vsd_na vds_np vsd_np vds_eb vds_vgp
  if $name < margin
    let margin = $name
  end
end
let sat_margin_mv = (margin - ut4)*1000

let bulk_shift_a_mv = (v(xd.ba) - (v(y1) + v(y3))/2)*1000
let bulk_shift_b_mv = (v(xd.bb) - (v(y2) + v(x))/2)*1000

* balance of the fold: the gain node against the diode of the mirror load
let mirror_balance_mv = (v(xd.gn) - v(xd.db))*1000

print idd_na sat_margin_mv bulk_shift_a_mv bulk_shift_b_mv mirror_balance_mv

* drain voltages, in UT, of the diodes and of the devices the loops set,
* which the margin leaves out
let mae_vds_ut = (v(vdd) - v(xd.ea))/v(ut)
let mbe_vds_ut = (v(vdd) - v(xd.eb))/v(ut)
let maf_vds_ut = (v(vdd) - v(xd.vg))/v(ut)
let ma3_vds_ut = v(xd.vg)/v(ut)
let mbf_vds_ut = (v(vdd) - v(xd.vgp))/v(ut)
print mae_vds_ut mbe_vds_ut maf_vds_ut ma3_vds_ut mbf_vds_ut

* the same with IREF drawn from VDD, as a reference on the same supply would
alter iref dc = 0
alter irefv dc = 8n
op
let idd_ref_na = -i(vdd)*1e9
print idd_ref_na
.endc
.end
