* GEMLINE-CHOPPER: the channel's blocks in held phase 1 with the bias cell, the electrode models
* and stage 2's load, for the noise and model benches (.include benches/held.spice). The deck
* sets rhi (range) and settle1 (stage 1 held in settle mode after the power-up, 0 or 1); the dc
* values are the operating point, the pwl ramps power the channel up in the settling run
* (benches/settled_op.ngs). Zero-volt ammeters: vc1 and vc2 in the lines into Cin1 and Cin2
* (with fb1's and fb2's wiring capacitance), vg1 and vg2 at the OTAs' gates, vd1 from the
* demodulator into the lpf; io1 injects a current into stage 1's outputs (ac 0 unless a deck
* alters it), vsup and vsig carry ac 0 or 1 as the deck alters them.

.param relec=10meg rser=10k celec=1.7n

* SUPPLY, BIAS CELL AND HELD CONTROLS
* dc values are the operating point; the pwl ramps power the channel up in the settling run
vsup vsrc 0 dc {vdd} ac 0 pwl(0 0 50u {vdd})
rsup vsrc vdd 1
vss vss 0 0
vpd pd 0 0
xbias vdd vss pd ib1 ib2 vcm1 vcm2 vpr1 vprn rdy bias
vph1 ph1 0 dc {vdd} pwl(0 0 50u {vdd})
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 dc {vdd} pwl(0 0 50u {vdd})
vsettle1 settle1 0 dc {settle1*vdd} pwl(0 0 50u {vdd} 200u {vdd} 201u {settle1*vdd})
vsettle2 settle2 0 dc 0 pwl(0 0 50u {vdd} 300u {vdd} 301u 0)
vrng rng 0 dc {rhi*vdd} pwl(0 0 50u {rhi*vdd})
btemp tk 0 v=temper

* TIME-STEP AID
* Breakpoints every 0.25 us over the first 100 us, on a bench node alone: with longer steps the
* supply check's pnp stops the slow-corner power-up with 'timestep too small' at 97% of the ramp.
vtick tick 0 pulse(0 1 0 0.1u 0.1u 0.05u 0.25u 400)
rtick tick 0 1k

* ELECTRODE MODELS, SIGNAL BETWEEN THEIR FAR ENDS
* benches/electrode.spice written out, so that its resistors' noise can be switched
vcm cm 0 dc {vdd/2} pwl(0 0 50u {vdd/2})
vsig sig 0 dc 0 ac 1
esp sp cm sig 0 0.5
esn sn cm sig 0 -0.5
rep sp inp {relec} noisy=0
rsp sp ep {rser} noisy=0
cep ep inp {celec}
ren sn inn {relec} noisy=0
rsn sn en {rser} noisy=0
cen en inn {celec}

* STAGE 1
* vc1: ammeters in the lines from the chopper to fb1 (Cin1 and fb1's wiring capacitance at chp);
* vg1: ammeters at the input pair's gates
xcore vdd vss inp inn ph1 ph1b ph2 ph2b chp chn g1p g1n o1p o1n ib1 vcm1 core
vc1p chp c1p 0
vc1n chn c1n 0
vg1p g1p f1p 0
vg1n g1n f1n 0
xfb1 c1p c1n f1p f1n o1p o1n settle1 vpr1 vprn vdd vss vcm1 fb1

* DEMODULATOR, LPF AND STAGE 2 WITH ITS LOAD
* vd1: ammeters from the demodulator into the lpf; vc2: from the lpf to fb2 (Cin2 and fb2's wiring
* capacitance at ip); vg2: OTA2's gates; io1: current into stage 1's outputs, in antiphase
xdemod vdd vss o1p o1n dp dn ph1 ph1b ph2 ph2b chop_out
vd1p dp q1p 0
vd1n dn q1n 0
xlpf q1p q1n lp ln vss lpf
vc2p lp c2p 0
vc2n ln c2n 0
xfb2 c2p c2n f2p f2n o2p o2n settle2 rng vdd vss vpr1 vprn vcm2 fb2
vg2p g2p f2p 0
vg2n g2n f2n 0
xota2 vdd vss g2p g2n o2p o2n ib2 vcm2 ota2
cl2p o2p vss 2p
cl2n o2n vss 2p
io1p 0 o1p dc 0 ac 0
io1n 0 o1n dc 0 ac 0
