GEMLINE-CHOPPER model bench: block parameters of the channel model, choppers held in phase 1
.include build/xschem/core.spice
.include build/xschem/fb1.spice
.include build/xschem/chop_out.spice
.include build/xschem/lpf.spice
.include build/xschem/ota2.spice
.include build/xschem/fb2.spice
.include build/xschem/bias.spice

* The channel's blocks in held phase 1 with the bias cell, the electrodes and stage 2's load, one
* range per ngspice process (rhi and settle1 overridden by gemline.model: the low range's run holds
* stage 1 in settle mode, where its op converges at every corner). The deck measures, at the
* settled operating point:
*   one ac sweep from the electrodes' far ends, with ammeters in the lines into Cin1 and Cin2, at
*   both OTAs' gates and into the lpf: the capacitors, feedback admittances and gate admittances of
*   both stages in place, each OTA's gain with its own load, the lpf with stage 2 on it and its
*   input admittance through the demodulator's switch (gemline.model fits them);
*   the same sweep with a current into stage 1's outputs instead: its output impedance;
*   one ac point with the tone on the supply instead (supply rejection);
*   .noise at the stage-1 output at the carrier and at the stage-2 output at the signal frequency,
*   electrodes noiseless (gemline.model refers them to the input).

.param rhi=1 settle1=0 relec=10meg rser=10k celec=1.7n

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
* breakpoints every 0.25 us over the first 100 us, on a bench node alone, as in the noise bench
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

.control
set wr_singlescale
set wr_vecnames
option sparse
* SETTLED OPERATING POINT (benches/settled_op.ngs), as in the noise and pm benches: the channel
* powers up (settle switches closed for 150 and 250 us after the ramp) and settles 60 ms, then
* Newton's op from its state; gemline.model fails the run if the op lies more than DRIFT_MV
* from the transient's state at either OTA input.
source benches/settled_op.ngs

op
let temp_c = v(tk)
let range_hi = v(rng)/v(vdd)
let settle_1 = v(settle1)/v(vdd)
let drift_in1_mv = 1000*(v(g1p) - (v(o1p) + v(o1n))/2 - $tran_in1)
let drift_in2_mv = 1000*(v(g2p) - (v(o2p) + v(o2n))/2 - $tran_in2)
print temp_c range_hi settle_1 drift_in1_mv drift_in2_mv

* BLOCKS IN PLACE, SIGNAL AT THE ELECTRODES' FAR ENDS
* differential voltages (p minus n) and currents; ic: from the chopper or the lpf into fb1 or fb2,
* ig: into the OTA's gates
ac dec 20 0.1 1g
let vi1 = v(inp) - v(inn)
let vc1 = v(c1p) - v(c1n)
let vg1 = v(g1p) - v(g1n)
let vo1 = v(o1p) - v(o1n)
let ic1 = i(vc1p) - i(vc1n)
let ig1 = -(i(vg1p) - i(vg1n))
let id1 = i(vd1p) - i(vd1n)
let vl2 = v(lp) - v(ln)
let vc2 = v(c2p) - v(c2n)
let vg2 = v(g2p) - v(g2n)
let vo2 = v(o2p) - v(o2n)
let ic2 = i(vc2p) - i(vc2n)
let ig2 = -(i(vg2p) - i(vg2n))
foreach name vi1 vc1 vg1 vo1 ic1 ig1 id1 vl2 vc2 vg2 vo2 ic2 ig2
  let {$name}_re = real({$name})
  let {$name}_im = imag({$name})
end
wrdata blocks.txt vi1_re vi1_im vc1_re vc1_im vg1_re vg1_im vo1_re vo1_im ic1_re ic1_im ig1_re ig1_im id1_re id1_im vl2_re vl2_im vc2_re vc2_im vg2_re vg2_im vo2_re vo2_im ic2_re ic2_im ig2_re ig2_im

* STAGE 1'S OUTPUT IMPEDANCE: 1 A between its outputs (0.5 A into o1p, out of o1n), no signal
alter vsig acmag = 0
alter io1p acmag = 0.5
alter io1n acmag = 0.5
alter io1n acphase = 180
ac dec 20 0.1 1g
let vo1 = v(o1p) - v(o1n)
let ic1 = i(vc1p) - i(vc1n)
foreach name vo1 ic1
  let {$name}_re = real({$name})
  let {$name}_im = imag({$name})
end
wrdata output.txt vo1_re vo1_im ic1_re ic1_im
alter io1p acmag = 0
alter io1n acmag = 0
alter vsig acmag = 1

* SUPPLY TONE: 1 V on the supply, no signal
alter vsig acmag = 0
alter vsup acmag = 1
ac lin 1 2k 2k
let vi1 = v(inp) - v(inn)
let vo1 = v(o1p) - v(o1n)
let vo2 = v(o2p) - v(o2n)
foreach name vi1 vo1 vo2
  let {$name}_re = real({$name})
  let {$name}_im = imag({$name})
end
wrdata supply.txt vi1_re vi1_im vo1_re vo1_im vo2_re vo2_im
alter vsup acmag = 0
alter vsig acmag = 1

* NOISE, ELECTRODES NOISELESS: stage 1 at the carrier, the channel at the signal frequency
noise v(o1p,o1n) vsig lin 1 50k 50k 1
print all > noise_stage1.txt
noise v(o2p,o2n) vsig lin 1 1k 1k 1
print all > noise_channel.txt
rusage all
.endc
.end
