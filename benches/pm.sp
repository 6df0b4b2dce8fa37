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
* current into OTA1's common-mode sense node
is1 0 xcore.vcms dc 0 ac 0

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
is2 0 xota2.vcms dc 0 ac 0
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
shell 'grep -v -F -x .end expanded.sp > settled.sp'
shell 'sed -e s/^.ic/.nodeset/ settled.ic >> settled.sp'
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
* One ac run per injection. Differential and common-mode injections do not mix in
* the symmetrical circuit, so each run drives one of each, on different stages:
* dmv and dmi are Middlebrook's voltage and current injections at the OTA outputs,
* cms a current into the common-mode sense node, cmo a common-mode current into
* the outputs.
foreach run 1 2 3 4
  alter vi1p acmag = 0
  alter vi1n acmag = 0
  alter ii1p acmag = 0
  alter ii1n acmag = 0
  alter is1 acmag = 0
  alter vi2p acmag = 0
  alter vi2n acmag = 0
  alter ii2p acmag = 0
  alter ii2n acmag = 0
  alter is2 acmag = 0
  if $run = 1
    alter vi1p acmag = 0.5
    alter vi1p acphase = 0
    alter vi1n acmag = 0.5
    alter vi1n acphase = 180
    alter is2 acmag = 1
  end
  if $run = 2
    alter ii1p acmag = 0.5
    alter ii1p acphase = 0
    alter ii1n acmag = 0.5
    alter ii1n acphase = 180
    alter ii2p acmag = 1
    alter ii2p acphase = 0
    alter ii2n acmag = 1
    alter ii2n acphase = 0
  end
  if $run = 3
    alter is1 acmag = 1
    alter vi2p acmag = 0.5
    alter vi2p acphase = 0
    alter vi2n acmag = 0.5
    alter vi2n acphase = 180
  end
  if $run = 4
    alter ii1p acmag = 1
    alter ii1p acphase = 0
    alter ii1n acmag = 1
    alter ii1n acphase = 0
    alter ii2p acmag = 0.5
    alter ii2p acphase = 0
    alter ii2n acmag = 0.5
    alter ii2n acphase = 180
  end
  ac dec 20 1 10g
  foreach stage 1 2
    let vx = v(x{$stage}p) - v(x{$stage}n)
    let vo = v(o{$stage}p) - v(o{$stage}n)
    let vg = v(g{$stage}p) - v(g{$stage}n)
    let ia = i(va{$stage}p) - i(va{$stage}n)
    let ii = i(vi{$stage}p) - i(vi{$stage}n)
    let oc = (v(x{$stage}p) + v(x{$stage}n))/2
    let vx{$stage}_re = real(vx)
    let vx{$stage}_im = imag(vx)
    let vo{$stage}_re = real(vo)
    let vo{$stage}_im = imag(vo)
    let vg{$stage}_re = real(vg)
    let vg{$stage}_im = imag(vg)
    let ia{$stage}_re = real(ia)
    let ia{$stage}_im = imag(ia)
    let ii{$stage}_re = real(ii)
    let ii{$stage}_im = imag(ii)
    let oc{$stage}_re = real(oc)
    let oc{$stage}_im = imag(oc)
  end
  let sense1 = v(xcore.vcms)
  let sense2 = v(xota2.vcms)
  let sc1_re = real(sense1)
  let sc1_im = imag(sense1)
  let sc2_re = real(sense2)
  let sc2_im = imag(sense2)
  wrdata pm_{$run}.txt vx1_re vx1_im vo1_re vo1_im vg1_re vg1_im ia1_re ia1_im ii1_re ii1_im oc1_re oc1_im sc1_re sc1_im vx2_re vx2_im vo2_re vo2_im vg2_re vg2_im ia2_re ia2_im ii2_re ii2_im oc2_re oc2_im sc2_re sc2_im
end
rusage all
.endc
.end
