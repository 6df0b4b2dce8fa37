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

* STAGE 1, LOOP BROKEN AT THE CORE'S OUTPUT PINS
* va: ammeters on the OTA side; ii: shunt current injection; vi: series voltage injection
xcore vdd vss inp inn ph1 ph1b ph2 ph2b chp chn g1p g1n a1p a1n ib1 vcm1 core
va1p a1p x1p 0
va1n a1n x1n 0
ii1p 0 x1p dc 0 ac 0
ii1n 0 x1n dc 0 ac 0
vi1p o1p x1p dc 0 ac 0
vi1n o1n x1n dc 0 ac 0
xfb1 chp chn g1p g1n o1p o1n settle1 vpr1 vprn vdd vss vcm1 fb1
* OTA1's common-mode feedback: a current into its sense node vcms through the ammeter vs1, and a
* break at the gates of its output PMOS (node vcp): the deck moves those gates to vcpg in the
* settled netlist, vp1 joins the two and injects in series, ip1 (ammeter vq1) in shunt
is1 0 s1 dc 0 ac 0
vs1 s1 xcore.vcms 0
vp1 xcore.vcpg xcore.vcp dc 0 ac 0
ip1 0 q1 dc 0 ac 0
vq1 q1 xcore.vcp 0

* LOAD OF STAGE 1
xdemod vdd vss o1p o1n dp dn ph1 ph1b ph2 ph2b chop_out
xlpf dp dn lp ln vss lpf

* STAGE 2, LOOP BROKEN AT THE OTA'S OUTPUT PINS
xfb2 lp ln g2p g2n o2p o2n settle2 rng vdd vss vpr1 vprn vcm2 fb2
xota2 vdd vss g2p g2n a2p a2n ib2 vcm2 ota2
va2p a2p x2p 0
va2n a2n x2n 0
ii2p 0 x2p dc 0 ac 0
ii2n 0 x2n dc 0 ac 0
vi2p o2p x2p dc 0 ac 0
vi2n o2n x2n dc 0 ac 0
is2 0 s2 dc 0 ac 0
vs2 s2 xota2.vcms 0
vp2 xota2.vcpg xota2.vcp dc 0 ac 0
ip2 0 q2 dc 0 ac 0
vq2 q2 xota2.vcp 0
cl2p o2p vss 2p
cl2n o2n vss 2p

.control
set wr_singlescale
set wr_vecnames

* SETTLED OPERATING POINT
* The plain op of this circuit needs gmin stepping and fails at some corners, and ngspice's
* transient fallback leaves the pseudo-resistor nodes where 10 us left them. The channel is
* powered up instead, and its node voltages after 60 ms (five times the slowest pseudo-resistor
* time constant) become .nodeset lines of the expanded deck, which is loaded again: the op is
* then Newton's exact dc solution from a settled state. The nodesets hold every node while the
* devices take their first iteration, which a plain op after the transient does not, and that
* one moves the nodes far enough for Newton to fail.
tran 1m 60m 0 2m uic
let last = length(time) - 1
let tran_in1 = v(g1p)[last] - (v(o1p)[last] + v(o1n)[last])/2
let tran_in2 = v(g2p)[last] - (v(o2p)[last] + v(o2n)[last])/2
let celsius = v(tk)[last]
set tran_in1 = "$&tran_in1"
set tran_in2 = "$&tran_in2"
set celsius = "$&celsius"
listing r > expanded.sp
wrnodev settled.ic
* The gates of each OTA's output PMOS (gate on vcp, and neither drain nor source, so not the
* diode) move to vcpg, behind vp1 and vp2, and vcpg starts where vcp settled; the log states how
* many gates moved in each OTA, which gemline.pm checks.
shell 'grep -v -F -x .end expanded.sp | sed -e "/^n[.][^ ]* [^ ]* \([a-z0-9_]*[.]vcp\) \1 /b" -e "/^n[.][^ ]* \([a-z0-9_]*[.]vcp\) \1 /b" -e "s/^\(n[.]\(xcore\|xota2\)[.][^ ]* [^ ]*\) \([a-z0-9_]*[.]vcp\) /\1 \3g /" > settled.sp'
shell 'grep -c "^n[.]xcore[.][^ ]* [^ ]* xcore[.]vcpg " settled.sp | sed -e "s/^/gates_moved_1 = /"'
shell 'grep -c "^n[.]xota2[.][^ ]* [^ ]* xota2[.]vcpg " settled.sp | sed -e "s/^/gates_moved_2 = /"'
shell 'sed -e s/^.ic/.nodeset/ settled.ic >> settled.sp'
shell 'sed -n -e "s/^[.]ic v(\(xcore\|xota2\)[.]vcp) =/.nodeset v(\1.vcpg) =/p" settled.ic >> settled.sp'
echo .option copynodesets >> settled.sp
echo .temp $celsius >> settled.sp
echo .end >> settled.sp
remcirc
source settled.sp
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

* AC INJECTIONS
* One ac run per injection, and no other injection in that run: an injection into one stage
* reaches the other through the load and the layout's asymmetry, and 1 A into a sense node
* swamps a 1 V differential injection there. Each stage has six: dmv and dmi are Middlebrook's
* voltage and current injections at the OTA outputs, cms a current into the common-mode sense
* node, cmo a common-mode current into the outputs, cpv and cpi Middlebrook's injections at the
* gates of the output PMOS. Runs 1 to 6 are stage 1's in that order, 7 to 12 stage 2's. Each
* record holds every injection as measured (dv, dj, cj, sj, pv, pj), so that gemline.pm can
* check that its run made its own injection alone.
foreach run 1 2 3 4 5 6 7 8 9 10 11 12
  foreach source vi1p vi1n ii1p ii1n is1 vp1 ip1 vi2p vi2n ii2p ii2n is2 vp2 ip2
    alter $source acmag = 0
    alter $source acphase = 0
  end
  let which = 1 + floor(($run - 1)/6)
  let kind = $run - 6*(which - 1)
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
    alter is{$s} acmag = 1
  end
  if kind = 4
    alter ii{$s}p acmag = 1
    alter ii{$s}n acmag = 1
  end
  if kind = 5
    alter vp{$s} acmag = 1
  end
  if kind = 6
    alter ip{$s} acmag = 1
  end
  ac dec 20 1 10g
  let po1 = v(xcore.vcpg)
  let po2 = v(xota2.vcpg)
  foreach stage 1 2
    let vx{$stage} = v(x{$stage}p) - v(x{$stage}n)
    let vo{$stage} = v(o{$stage}p) - v(o{$stage}n)
    let vg{$stage} = v(g{$stage}p) - v(g{$stage}n)
    let ia{$stage} = i(va{$stage}p) - i(va{$stage}n)
    let ii{$stage} = i(vi{$stage}p) - i(vi{$stage}n)
    let oc{$stage} = (v(x{$stage}p) + v(x{$stage}n))/2
    let sc{$stage} = v(s{$stage})
    let px{$stage} = v(q{$stage})
    let pi{$stage} = i(vp{$stage})
    let rf{$stage} = v(vcm{$stage})
    let dv{$stage} = vo{$stage} - vx{$stage}
    let jp = -(i(va{$stage}p) + i(vi{$stage}p))
    let jn = -(i(va{$stage}n) + i(vi{$stage}n))
    let dj{$stage} = jp - jn
    let cj{$stage} = jp + jn
    let sj{$stage} = i(vs{$stage})
    let pv{$stage} = po{$stage} - px{$stage}
    let pj{$stage} = i(vq{$stage})
  end
  foreach name vx1 vo1 vg1 ia1 ii1 oc1 sc1 px1 po1 pi1 rf1 dv1 dj1 cj1 sj1 pv1 pj1 vx2 vo2 vg2 ia2 ii2 oc2 sc2 px2 po2 pi2 rf2 dv2 dj2 cj2 sj2 pv2 pj2
    let {$name}_re = real({$name})
    let {$name}_im = imag({$name})
  end
  wrdata pm_{$run}.txt vx1_re vx1_im vo1_re vo1_im vg1_re vg1_im ia1_re ia1_im ii1_re ii1_im oc1_re oc1_im sc1_re sc1_im px1_re px1_im po1_re po1_im pi1_re pi1_im rf1_re rf1_im dv1_re dv1_im dj1_re dj1_im cj1_re cj1_im sj1_re sj1_im pv1_re pv1_im pj1_re pj1_im vx2_re vx2_im vo2_re vo2_im vg2_re vg2_im ia2_re ia2_im ii2_re ii2_im oc2_re oc2_im sc2_re sc2_im px2_re px2_im po2_re po2_im pi2_re pi2_im rf2_re rf2_im dv2_re dv2_im dj2_re dj2_im cj2_re cj2_im sj2_re sj2_im pv2_re pv2_im pj2_re pj2_im
end
rusage all
.endc
.end
