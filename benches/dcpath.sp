GEMLINE-CHOPPER dcpath bench: DC paths of both OTA inputs, stage 2 in both ranges, settled from power-up
.include spice/stage1.spice
.include spice/stage2.spice
.include benches/electrode.spice

* The supply rises from zero (uic) with pd high, pd falls at 5 us as in the tone bench, and the
* choppers stay in phase 1. The settle switches stay closed until 250 us and 350 us, as after a
* reset, and then every OTA input holds its
* DC level through its pseudo-resistors alone for 60 ms, about five times the slowest of their
* time constants (gp of stage 1: about 13 pF on 0.8 GOhm at tt). Figures at 60 ms, drift
* against 30 ms.

* SUPPLY, BIAS CELL, CONTROL
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
vss vss 0 0
vpd pd 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
xbias vdd vss pd ib1 ib2 vcm1 vcm2 vpr1 vprn rdy bias
vph1 ph1 0 pwl(0 0 1u {vdd})
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 pwl(0 0 1u {vdd})
vsettle1 settle1 0 pwl(0 0 1u {vdd} 250u {vdd} 251u 0)
vsettle2 settle2 0 pwl(0 0 1u {vdd} 350u {vdd} 351u 0)
vrng rng 0 pwl(0 0 1u {vdd})

* CHANNEL SIGNAL PATH
vcm cm 0 pwl(0 0 1u {vdd/2})
xelp cm inp electrode
xeln cm inn electrode
xstage1 vdd vss inp inn ph1 ph1b ph2 ph2b settle1 o1p o1n ib1 vcm1 vpr1 vprn stage1
xdemod vdd vss o1p o1n dp dn ph1 ph1b ph2 ph2b chop_out
xlpf dp dn lp ln vss lpf
xstage2 vdd vss lp ln o2p o2n settle2 rng ib2 vcm2 vpr1 vprn stage2
clp o2p vss 2p
cln o2n vss 2p

* STAGE 2 IN THE LOW RANGE
* a second stage 2 on the same lpf outputs with rng low, on a bias cell of its own (ib2 feeds one
* OTA's diode); in the low range the range switches are on and sit on gp
vrngl rngl 0 0
xbiasl vdd vss pd ib1l ib2l vcm1l vcm2l vpr1l vprnl rdyl bias
vib1l ib1l ib1ls 0
* the second bias cell's ib1 sinks from a copy of OTA1's bias diode, as in the core
xdiode1l ib1ls ib1ls vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=1
xstage2l vdd vss lp ln o3p o3n settle2 rngl ib2l vcm2l vpr1l vprnl stage2
clpl o3p vss 2p
clnl o3n vss 2p

.tran 1m 60m 0 2m uic

.control
run
* node arithmetic here rather than in .meas: par() expressions in .meas slowed this run twentyfold
let in1 = v(xstage1.gp) - (v(o1p)+v(o1n))/2
let in2 = v(xstage2.gp) - (v(o2p)+v(o2n))/2
meas tran in1_v find in1 at=60m
meas tran in2_v find in2 at=60m
meas tran half1_v find in1 at=30m
meas tran half2_v find in2 at=30m
meas tran o1p_v find v(o1p) at=60m
meas tran o1n_v find v(o1n) at=60m
meas tran o2p_v find v(o2p) at=60m
meas tran o2n_v find v(o2n) at=60m
meas tran vcm1_v find v(vcm1) at=60m
meas tran vcm2_v find v(vcm2) at=60m
let in2l = v(xstage2l.gp) - (v(o3p)+v(o3n))/2
meas tran in2l_v find in2l at=60m
meas tran half2l_v find in2l at=30m
meas tran o3p_v find v(o3p) at=60m
meas tran o3n_v find v(o3n) at=60m
meas tran vcm2l_v find v(vcm2l) at=60m
let in1_mv = 1000*in1_v
let in2_mv = 1000*in2_v
let drift1_mv = 1000*(in1_v - half1_v)
let drift2_mv = 1000*(in2_v - half2_v)
let cm1_mv = 1000*((o1p_v + o1n_v)/2 - vcm1_v)
let cm2_mv = 1000*((o2p_v + o2n_v)/2 - vcm2_v)
let out1_mv = 1000*(o1p_v - o1n_v)
let out2_mv = 1000*(o2p_v - o2n_v)
let in2lo_mv = 1000*in2l_v
let drift2lo_mv = 1000*(in2l_v - half2l_v)
let cm2lo_mv = 1000*((o3p_v + o3n_v)/2 - vcm2l_v)
print in1_mv in2_mv drift1_mv drift2_mv cm1_mv cm2_mv out1_mv out2_mv in2lo_mv drift2lo_mv cm2lo_mv
rusage all
.endc
.end
