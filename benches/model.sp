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

.param rhi=1 settle1=0

.include benches/held.spice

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
