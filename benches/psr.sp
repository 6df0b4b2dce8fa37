GEMLINE-CHOPPER supply rejection bench: 10 mVpk at 2 kHz on the supply, 100 uVpk at 1 kHz at the input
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

.param fsig=1k fsup=2k fchop=50k amp=100u

* SUPPLY WITH ITS TONE, AND CONTROL PINS
* the channel powers up from zero: a DC operating point of the powered-down channel is ill-posed
vsup vramp 0 pwl(0 0 1u {vdd})
vtone vbat vramp sin(0 10m {fsup})
rsup vbat vdd 1
vss vss 0 0
.include benches/clock.spice
.include benches/transient.spice
vpd pds 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rpd pds pd 50
vrange ranges 0 {vdd}
rrange ranges range_hi 50

* ELECTRODES
vcm cm 0 {vdd/2}
vsigp sp cm sin(0 {amp/2} {fsig})
vsign sn cm sin(0 {-amp/2} {fsig})
xelp sp inp electrode
xeln sn inn electrode
.ic v(xelp.e)={vdd/2} v(inp)={vdd/2} v(xeln.e)={vdd/2} v(inn)={vdd/2}

* CHANNEL AND LOAD
xdut vdd vss inp inn outp outn clk pd range_hi channel
clp outp vss 2p
cln outn vss 2p

.control
set wr_singlescale
set wr_vecnames
* XSPICE sets trtol to 1 for the whole circuit; the logic bridges do not need it, and 7 gave the same gain to 0.001 dB at half the CPU
set xtrtol=7
tran 0.2u 1.2m 0 0.5u uic
let vout = v(outp)-v(outn)
let vsrc = v(sp)-v(sn)
meas tran run_at when v(xdut.run)=0.5 rise=1
linearize vout vsrc
wrdata psr.txt vout vsrc
rusage all
.endc
.end
