GEMLINE-CHOPPER recovery bench: high-range tone after a long power-down with 50 mV of electrode DC
* Outside CI (make recovery), at tt. The whole channel as in the tone bench: bias cell, clock
* generator and chop_ctrl's gate netlist in Icarus. The core is its schematic (build/xschem/core.spice):
* the configuration that runs this deck names no layout for it.
* During pd the chopper stops and the pins hold the source's DC through the 10 MOhm leak, so after a
* long pd (many times 1.7 nF x 10 MOhm = 17 ms) the interface capacitors are uncharged and the pins
* hold all of vdc. settled = 0 starts there, holds pd high until tpd and runs to tstop; settled = 1
* starts the electrodes at the chopped equilibrium and releases pd at 2 us, as the tone bench's dc
* case does, for the equilibrium gain. While the supply ramps from zero, the input switches' PMOS
* gates start at 0 V and short the pins for about a microsecond, so the pins hold somewhat less than
* vdc when pd falls; the post-processor prints that level (pins_dc_at_pd_mv).
.include build/xschem/core.spice
.include build/xschem/fb1.spice
.include build/xschem/chop_out.spice
.include build/xschem/lpf.spice
.include build/xschem/ota2.spice
.include build/xschem/fb2.spice
.include build/xschem/bias.spice
.include build/xschem/clkgen.spice
.include spice/channel.spice
.include benches/electrode.spice

.param fsig=1k fchop=50k
.param amp=100u vdc=50m rhi=1
* pd falls 2 ms after the 1 us supply ramp; the run stops 28 whole tone periods later
.param settled=0 tpd=2.001m tstop=30.001m
* chopped input resistance between the pins, the plain formula: only the settled start uses it
.param rin={1/(2*fchop*10.6p)}
.param vcap={settled*vdc*10meg/(20meg+rin)}

* SUPPLY AND CONTROL PINS
* the channel powers up from zero: a DC operating point of the powered-down channel is ill-posed
vsup vbat 0 pwl(0 0 1u {vdd})
rsup vbat vdd 1
vss vss 0 0
.include benches/clock.spice
.include benches/transient.spice
vpd pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd+5n} 0)
rpd pds pd 50
vrange ranges 0 {rhi*vdd}
rrange ranges range_hi 50

* ELECTRODES
* vcap is the voltage on each interface capacitor: 0 after a long pd, so the pins hold vdc
vcm cm 0 {vdd/2}
vsigp sp0 cm sin(0 {amp/2} {fsig})
vdcp sp sp0 {vdc}
vsign sn cm sin(0 {-amp/2} {fsig})
xelp sp inp electrode
xeln sn inn electrode
.ic v(xelp.e)={vdd/2+vdc} v(inp)={vdd/2+vdc-vcap} v(xeln.e)={vdd/2} v(inn)={vdd/2+vcap}

* CHANNEL AND LOAD
xdut vdd vss inp inn outp outn clk pd range_hi channel
clp outp vss 2p
cln outn vss 2p

.tran 0.2u {tstop} 0 0.5u uic
.control
set wr_singlescale
set wr_vecnames
* XSPICE sets trtol to 1 for the whole circuit; the logic bridges do not need it (as in the tone bench)
set xtrtol=7
* a 30 ms run keeps only what the record needs: every node over 30 ms would not fit in memory
save v(outp) v(outn) v(sp0) v(sn) v(inp) v(inn) v(xdut.o1p) v(xdut.o1n) v(xdut.lp) v(xdut.ln) v(xdut.run) v(pd)
run
let vout = v(outp)-v(outn)
let vsrc = v(sp0)-v(sn)
let vpin = v(inp)-v(inn)
let vo1 = v(xdut.o1p)-v(xdut.o1n)
let vlp = v(xdut.lp)-v(xdut.ln)
let pdpin = v(pd)
meas tran run_at when v(xdut.run)=0.5 rise=1
linearize vout vsrc vpin vo1 vlp pdpin
wrdata recovery.txt vout vsrc vpin vo1 vlp pdpin
rusage all
.endc
.end
