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

* TIME-STEP AID
* Breakpoints every 0.25 us over the first 100 us, on a bench node alone: at reltol 5e-4 the
* supply check's pnp stopped the slow-corner power-up with 'timestep too small' at 23.9 us (tone
* bench, high range); with these breakpoints it runs through, as in the noise and pm benches.
vtick tick 0 pulse(0 1 0 0.1u 0.1u 0.05u 0.25u 400)
rtick tick 0 1k

* CHANNEL AND LOAD
xdut vdd vss inp inn outp outn clk pd range_hi channel
clp outp vss 2p
cln outn vss 2p

* TOLERANCE: reltol 5e-4 for this whole-channel transient, over the configuration's 1e-4. The
* tone bench at tt with 5e-4 and a 0.5 us step, against the CI run at 2622b9d (1e-4, 0.2 us):
* gain_hi 60.6183 against 60.6192 dB, dc_shift 2.7127 against 2.7111 dB, gain_lo 40.6338 against
* 40.6345 dB, thd_lo -44.971 against -45.006 dB, pins_drift_dc -200.1 against -200.9 uV, in 215
* against 310 s of CPU (1e-4 with the 0.5 us step). The psr figure, some 0.1 uV against a 10 uV
* limit, moves by 0.03 uV with the step or the tolerance (sample 1).
.options reltol=5e-4
* maximum step 0.5 us: the tone bench's high-range case at tt gave 60.6192 dB with 0.2 us and with 0.5 us
* (under 0.0001 dB apart), in 13% less CPU (310 against 355 s); the chopper edges set most steps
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
