GEMLINE-CHOPPER start-up bench: bias with its OTA loads after a pd release and two supply ramps, logic following rdy
.include build/xschem/core.spice
.include build/xschem/ota2.spice
.include build/xschem/bias.spice
.include spice/chop_ctrl.spice
.include benches/electrode.spice

.param fchop=50k
.param tramp=10u pdhigh=1 tstop=120u
* pd release at 2 us with a steady supply; ramps start at 1 us with pd held low
.param tpd={2u*pdhigh}

* SUPPLY AND CONTROL PINS
vsup vsrc 0 pwl(0 {vdd*pdhigh} 1u {vdd*pdhigh} {1u+tramp} {vdd})
rsup vsrc vdd 1
vss vss 0 0
vpd pds 0 pwl(0 {vdd*pdhigh} {tpd} {vdd*pdhigh} {tpd+5n} 0)
rpd pds pd 50
vclk clks 0 pulse(0 {vdd} 5u 5n 5n {0.5/fchop-5n} {1/fchop})
rclk clks clk 50
vrange ranges 0 {vdd}
rrange ranges range_hi 50

* BIAS, LOGIC AND THE OTA LOADS
xbias vdd vss pd ib1b ib2b vcm1 vcm2 vpr1 vprn rdy bias
vi1 ib1 ib1b 0
vi2 ib2 ib2b 0
xlogic vdd vss clk pd rdy range_hi run settle1 settle2 rng chop_ctrl_logic
* choppers held in phase 1, OTA inputs on their common-mode references, loops open
xelp cm inp electrode
xeln cm inn electrode
xcore vdd vss inp inn vdd vss vss vdd chp chn vcm1 vcm1 o1p o1n ib1 vcm1 core
xota2 vdd vss vcm2 vcm2 o2p o2n ib2 vcm2 ota2
vcm cm 0 {vdd/2}
cl1 o1p vss 1p
cl2 o1n vss 1p
cl3 o2p vss 2p
cl4 o2n vss 2p
cw1 chp vss 10p
cw2 chn vss 10p

.tran 0.1u {tstop} 0 0.2u
.control
set wr_singlescale
set wr_vecnames
* XSPICE sets trtol to 1 for the whole circuit; the logic bridges do not need it, and 7 gave the same gain to 0.001 dB at half the CPU
set xtrtol=7
run
let i1 = i(vi1)
let i2 = i(vi2)
let vrdy = v(rdy)
let vrun = v(run)
let vs1 = v(settle1)
let vs2 = v(settle2)
let vsupply = v(vdd)
linearize i1 i2 vrdy vrun vs1 vs2 vsupply
wrdata startup.txt i1 i2 vrdy vrun vs1 vs2 vsupply
rusage all
.endc
.end
