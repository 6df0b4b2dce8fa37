GEMLINE-CHOPPER tone bench: one case of gain, electrode DC tolerance or low-range THD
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
.param amp=100u vdc=0 rhi=1 probe=0 tstop=1.2m
* chopped input resistance between the pins: the plain formula here, the corner's own
* value from the probe case in a tone run
.param rin={1/(2*fchop*10.6p)}
.param vcap={vdc*10meg/(20meg+rin)}

* SUPPLY AND CONTROL PINS
* the channel powers up from zero: a DC operating point of the powered-down channel is ill-posed
vsup vbat 0 pwl(0 0 1u {vdd})
rsup vbat vdd 1
vss vss 0 0
.include benches/clock.spice
vpd pds 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rpd pds pd 50
vrange ranges 0 {rhi*vdd}
rrange ranges range_hi 50

* ELECTRODES
vcm cm 0 {vdd/2}
vsigp sp0 cm sin(0 {amp/2} {fsig})
vdcp sp sp0 {vdc}
vsign sn cm sin(0 {-amp/2} {fsig})
xelp sp inp electrode
xeln sn inn electrode
.ic v(xelp.e)={vdd/2+vdc} v(inp)={vdd/2+vdc-vcap} v(xeln.e)={vdd/2} v(inn)={vdd/2+vcap}

* INPUT-RESISTANCE PROBE
* 5 mV across the pins through 1 Ohm with probe = 1, through 1 POhm otherwise
vprobe pr inn 5m
rprobe pr inp {1+(1-probe)*1e15}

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
* XSPICE sets trtol to 1 for the whole circuit; the logic bridges do not need it, and 7 gave the same gain to 0.001 dB at half the CPU
set xtrtol=7
run
let vout = v(outp)-v(outn)
let vsrc = v(sp0)-v(sn)
let vpin = v(inp)-v(inn)
* the probe's charge, integrated on the simulator's own time points: its current is a train of
* nanosecond spikes that the linearised record would miss
let qprobe = integ(-i(vprobe))
meas tran run_at when v(xdut.run)=0.5 rise=1
linearize vout vsrc vpin qprobe
wrdata tone.txt vout vsrc vpin qprobe
rusage all
.endc
.end
