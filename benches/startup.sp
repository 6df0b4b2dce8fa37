GEMLINE-CHOPPER start-up bench: bias, both stages closed and the logic after a pd release and two supply ramps
.include build/xschem/bias.spice
.include build/xschem/clkgen.spice
.include spice/stage1.spice
.include spice/stage2.spice
.include spice/chop_ctrl.spice
.include benches/electrode.spice

* The supply ramps from zero (uic). In the pd case it rises in 0.5 us with pd high, and pd falls
* at 2 us; in the ramp cases it rises from 1 us with pd held low. The clock generator's run pin
* is held low, so both choppers stay in phase 1 and the stages show their DC start-up; the logic
* runs on the clock and follows rdy.
.param fchop=50k
.param tramp=0.5u pdhigh=1 tstop=300u tmax=0.5u
.param tpd={2u*pdhigh}
.param tstart={1u-pdhigh*1u}

* SUPPLY AND CONTROL PINS
vsup vsrc 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rsup vsrc vdd 1
vss vss 0 0
vpd pds 0 pwl(0 {vdd*pdhigh} {tpd} {vdd*pdhigh} {tpd+5n} 0)
rpd pds pd 50
.include benches/clock.spice
vrange ranges 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rrange ranges range_hi 50
vhold holds 0 0
rhold holds hold 50
vcm cm 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd/2})

* BIAS, LOGIC AND CLOCK GENERATOR
xbias vdd vss pd ib1b ib2b vcm1 vcm2 vpr1 vprn rdy bias
vi1 ib1 ib1b 0
vi2 ib2 ib2b 0
xlogic vdd vss clk pd rdy range_hi run settle1 settle2 rng chop_ctrl_logic
xclk vdd vss clk hold ph1 ph1b ph2 ph2b clkgen

* SIGNAL PATH
xelp cm inp electrode
xeln cm inn electrode
xstage1 vdd vss inp inn ph1 ph1b ph2 ph2b settle1 o1p o1n ib1 vcm1 vpr1 vprn stage1
xdemod vdd vss o1p o1n dp dn ph1 ph1b ph2 ph2b chop_out
xlpf dp dn lp ln vss lpf
xstage2 vdd vss lp ln o2p o2n settle2 rng ib2 vcm2 vpr1 vprn stage2
clp o2p vss 2p
cln o2n vss 2p

.tran 0.1u {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
* XSPICE sets trtol to 1 for the whole circuit; the logic bridges do not need it, and 7 gave the same gain to 0.001 dB at half the CPU
set xtrtol=7
run
* node arithmetic here rather than in .meas: par() expressions in .meas add B sources and slow the run
let i1 = i(vi1)
let i2 = i(vi2)
let vrdy = v(rdy)
let vrun = v(run)
let vs1 = v(settle1)
let vs2 = v(settle2)
let vsupply = v(vdd)
let ocm1 = (v(o1p) + v(o1n))/2
let ocm2 = (v(o2p) + v(o2n))/2
let cm1 = ocm1 - v(vcm1)
let cm2 = ocm2 - v(vcm2)
let in1p = v(xstage1.gp) - ocm1
let in1n = v(xstage1.gn) - ocm1
let in2p = v(xstage2.gp) - ocm2
let in2n = v(xstage2.gn) - ocm2
linearize i1 i2 vrdy vrun vs1 vs2 vsupply cm1 cm2 in1p in1n in2p in2n
wrdata startup.txt i1 i2 vrdy vrun vs1 vs2 vsupply cm1 cm2 in1p in1n in2p in2n
rusage all
.endc
.end
