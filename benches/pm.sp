GEMLINE-CHOPPER pm bench: loop gain of each OTA loop in its own network and load, choppers held, normal and settle modes
.include build/xschem/core.spice
.include build/xschem/fb1.spice
.include build/xschem/chop_out.spice
.include build/xschem/lpf.spice
.include build/xschem/ota2.spice
.include build/xschem/fb2.spice
.include build/xschem/bias.spice
.include benches/electrode.spice

* CONFIGURATION
* each stage in normal (settle1, settle2 = 0) or settle mode (= 1), high (rhi = 1) or low range
* (rhi = 0); gemline.pm runs each configuration in its own ngspice process with these overridden
.param settle1=0 settle2=0 rhi=1 tramp=50u

* SUPPLY, BIAS CELL AND HELD CONTROLS
* The supply ramps from zero and the settle switches close for 150 and 250 us after it, as
* after a reset, before they take the configuration's level; the dc values are the same final
* levels for the operating point.
vsup vsrc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vsrc vdd 1
vss vss 0 0
vpd pd 0 0
xbias vdd vss pd ib1 ib2 vcm1 vcm2 vpr1 vprn rdy bias
vph1 ph1 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vsettle1 settle1 0 dc {settle1*vdd} pwl(0 0 {tramp} {vdd} {tramp+150u} {vdd} {tramp+151u} {settle1*vdd})
vsettle2 settle2 0 dc {settle2*vdd} pwl(0 0 {tramp} {vdd} {tramp+250u} {vdd} {tramp+251u} {settle2*vdd})
vrng rng 0 dc {rhi*vdd} pwl(0 0 {tramp} {rhi*vdd})
btemp tk 0 v=temper

* TIME-STEP AID
* Breakpoints every 0.25 us over the first 100 us, on a bench node alone: with longer steps a
* slow-corner power-up once stopped with 'timestep too small' at 97% of the ramp.
vtick tick 0 pulse(0 1 0 0.1u 0.1u 0.05u 0.25u 400)
rtick tick 0 1k

* ELECTRODES
vcm cm 0 dc {vdd/2} pwl(0 0 {tramp} {vdd/2})
xelp cm inp electrode
xeln cm inn electrode

* STAGE 1, DIFFERENTIAL LOOP BROKEN AT THE CORE'S OUTPUT PINS, COMMON-MODE LOOP AT THE DRAINS
* va: ammeters on the OTA side; ii: shunt current injection; vi: series voltage injection.
* The common-mode sense network (RS, CS) and the start-up pull-downs sit on the output node inside
* the OTA, so that a break at the pins leaves the CMFB loop closed. Every common-mode loop does
* end at a drain on that node (output PMOS, second-stage NMOS, bleed NMOS, start-up pull-down),
* and every one leaves the node through something that is no drain (sense network, Miller
* network, pins, and through fb1 the input and vcm1): once settled, the deck moves every MOS
* terminal on a1p or a1n to a1pd or a1nd, the drivers' side of a second break. vb: ammeters on
* the drivers' side; id: shunt current injection; vd: series voltage injection.
xcore vdd vss inp inn ph1 ph1b ph2 ph2b chp chn g1p g1n a1p a1n ib1 vcm1 core
va1p a1p x1p 0
va1n a1n x1n 0
ii1p 0 x1p dc 0 ac 0
ii1n 0 x1n dc 0 ac 0
vi1p o1p x1p dc 0 ac 0
vi1n o1n x1n dc 0 ac 0
vb1p a1pd y1p 0
vb1n a1nd y1n 0
id1p 0 y1p dc 0 ac 0
id1n 0 y1n dc 0 ac 0
vd1p a1p y1p dc 0 ac 0
vd1n a1n y1n dc 0 ac 0
xfb1 chp chn g1p g1n o1p o1n settle1 vpr1 vprn vdd vss vcm1 fb1

* LOAD OF STAGE 1
xdemod vdd vss o1p o1n dp dn ph1 ph1b ph2 ph2b chop_out
xlpf dp dn lp ln vss lpf

* STAGE 2, BROKEN AS STAGE 1
xfb2 lp ln g2p g2n o2p o2n settle2 rng vdd vss vpr1 vprn vcm2 fb2
xota2 vdd vss g2p g2n a2p a2n ib2 vcm2 ota2
va2p a2p x2p 0
va2n a2n x2n 0
ii2p 0 x2p dc 0 ac 0
ii2n 0 x2n dc 0 ac 0
vi2p o2p x2p dc 0 ac 0
vi2n o2n x2n dc 0 ac 0
vb2p a2pd y2p 0
vb2n a2nd y2n 0
id2p 0 y2p dc 0 ac 0
id2n 0 y2n dc 0 ac 0
vd2p a2p y2p dc 0 ac 0
vd2n a2n y2n dc 0 ac 0
cl2p o2p vss 2p
cl2n o2n vss 2p

.control
set wr_singlescale
set wr_vecnames

* SETTLED OPERATING POINT (benches/settled_op.ngs): the channel powered up and settled 60 ms,
* then Newton's op from its state; gemline.pm fails a configuration whose op lies more than
* DRIFT_MV from the settled transient at either OTA input.
source benches/settled_op.ngs
op
let in1 = v(g1p) - (v(o1p) + v(o1n))/2
let in2 = v(g2p) - (v(o2p) + v(o2n))/2
let op_in1_mv = 1000*in1
let op_in2_mv = 1000*in2
let op_cm1_mv = 1000*((v(o1p) + v(o1n))/2 - v(vcm1))
let op_cm2_mv = 1000*((v(o2p) + v(o2n))/2 - v(vcm2))
let drift_in1_mv = 1000*(in1 - $tran_in1)
let drift_in2_mv = 1000*(in2 - $tran_in2)
print op_in1_mv op_in2_mv op_cm1_mv op_cm2_mv drift_in1_mv drift_in2_mv

* COMMON-MODE BREAK AT THE DRAINS
* Every MOS drain or source of either OTA on an output node moves to the drivers' side (a1pd ...),
* behind vb and vd; drains.txt states how many moved on each output, which gemline.pm checks. The
* nodesets of the broken netlist are this operating point, so that each ac run's operating point
* starts from its solution, but for the nodes between the new sources (a1pd, y1p ...): with
* nodesets on both sides of vb and vd, the op of the broken netlist at slow in normal mode fell
* back on a transient, and without them it converged.
wrnodev solved.ic
shell 'grep -v -F -x .end expanded.sp | sed -e "/^n[.]\(xcore\|xota2\)[.][^ ]*_[np]mos /s/^\([^ ]*\) \(a[12][pn]\) /\1 \2d /" -e "/^n[.]\(xcore\|xota2\)[.][^ ]*_[np]mos /s/^\([^ ]* [^ ]* [^ ]*\) \(a[12][pn]\) /\1 \2d /" > broken.sp'
shell 'grep -c -e "^n[.][^ ]*_[np]mos a1pd " -e "^n[.][^ ]*_[np]mos [^ ]* [^ ]* a1pd " broken.sp | sed -e "s/^/drains_moved_a1p = /" > drains.txt'
shell 'grep -c -e "^n[.][^ ]*_[np]mos a1nd " -e "^n[.][^ ]*_[np]mos [^ ]* [^ ]* a1nd " broken.sp | sed -e "s/^/drains_moved_a1n = /" >> drains.txt'
shell 'grep -c -e "^n[.][^ ]*_[np]mos a2pd " -e "^n[.][^ ]*_[np]mos [^ ]* [^ ]* a2pd " broken.sp | sed -e "s/^/drains_moved_a2p = /" >> drains.txt'
shell 'grep -c -e "^n[.][^ ]*_[np]mos a2nd " -e "^n[.][^ ]*_[np]mos [^ ]* [^ ]* a2nd " broken.sp | sed -e "s/^/drains_moved_a2n = /" >> drains.txt'
shell 'grep -v -e "^[.]ic v(y[12][pn])" -e "^[.]ic v(a[12][pn]d)" solved.ic | sed -e s/^.ic/.nodeset/ >> broken.sp'
echo .option copynodesets abstol=1e-10 >> broken.sp
echo .temp $celsius >> broken.sp
echo .end >> broken.sp
remcirc
source broken.sp

* AC INJECTIONS
* One ac run per injection, and no other injection in that run: an injection into one stage
* reaches the other through the load and the layout's asymmetry, and a common-mode injection
* reaches the differential break as a differential signal. Each stage has four: dmv and dmi are
* Middlebrook's voltage and current injections in antiphase at the pins (0.5 V or 0.5 A on each
* side), cmv and cmi the same in phase at the drains (1 V on each side, 0.5 A into each). Runs 1
* to 4 are stage 1's in that order, 5 to 8 stage 2's. Each record holds every injection as
* measured (dv, dj at the pins, cv, cj at the drains), so that gemline.pm can check that its run
* made its own injection alone.
foreach run 1 2 3 4 5 6 7 8
  foreach source vi1p vi1n ii1p ii1n vd1p vd1n id1p id1n vi2p vi2n ii2p ii2n vd2p vd2n id2p id2n
    alter $source acmag = 0
    alter $source acphase = 0
  end
  let which = 1 + floor(($run - 1)/4)
  let kind = $run - 4*(which - 1)
  set s = "$&which"
  if kind = 1
    alter vi{$s}p acmag = 0.5
    alter vi{$s}n acmag = 0.5
    alter vi{$s}n acphase = 180
  end
  if kind = 2
    alter ii{$s}p acmag = 0.5
    alter ii{$s}n acmag = 0.5
    alter ii{$s}n acphase = 180
  end
  if kind = 3
    alter vd{$s}p acmag = 1
    alter vd{$s}n acmag = 1
  end
  if kind = 4
    alter id{$s}p acmag = 0.5
    alter id{$s}n acmag = 0.5
  end
  ac dec 20 1 10g
  foreach stage 1 2
    let vx{$stage} = v(x{$stage}p) - v(x{$stage}n)
    let vo{$stage} = v(o{$stage}p) - v(o{$stage}n)
    let vg{$stage} = v(g{$stage}p) - v(g{$stage}n)
    let ia{$stage} = i(va{$stage}p) - i(va{$stage}n)
    let ii{$stage} = i(vi{$stage}p) - i(vi{$stage}n)
    let xc{$stage} = (v(y{$stage}p) + v(y{$stage}n))/2
    let oc{$stage} = (v(a{$stage}p) + v(a{$stage}n))/2
    let ac{$stage} = i(vb{$stage}p) + i(vb{$stage}n)
    let ic{$stage} = i(vd{$stage}p) + i(vd{$stage}n)
    let dv{$stage} = vo{$stage} - vx{$stage}
    let cv{$stage} = oc{$stage} - xc{$stage}
    let jp = -(i(va{$stage}p) + i(vi{$stage}p))
    let jn = -(i(va{$stage}n) + i(vi{$stage}n))
    let dj{$stage} = jp - jn
    let cj{$stage} = -(ac{$stage} + ic{$stage})
  end
  foreach name vx1 vo1 vg1 ia1 ii1 xc1 oc1 ac1 ic1 dv1 dj1 cv1 cj1 vx2 vo2 vg2 ia2 ii2 xc2 oc2 ac2 ic2 dv2 dj2 cv2 cj2
    let {$name}_re = real({$name})
    let {$name}_im = imag({$name})
  end
  wrdata pm_{$run}.txt vx1_re vx1_im vo1_re vo1_im vg1_re vg1_im ia1_re ia1_im ii1_re ii1_im xc1_re xc1_im oc1_re oc1_im ac1_re ac1_im ic1_re ic1_im dv1_re dv1_im dj1_re dj1_im cv1_re cv1_im cj1_re cj1_im vx2_re vx2_im vo2_re vo2_im vg2_re vg2_im ia2_re ia2_im ii2_re ii2_im xc2_re xc2_im oc2_re oc2_im ac2_re ac2_im ic2_re ic2_im dv2_re dv2_im dj2_re dj2_im cv2_re cv2_im cj2_re cj2_im
end
rusage all
.endc
.end
