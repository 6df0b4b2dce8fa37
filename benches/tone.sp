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
.include benches/transient.spice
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

* CHANNEL AND LOAD
xdut vdd vss inp inn outp outn clk pd range_hi channel
clp outp vss 2p
cln outn vss 2p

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
