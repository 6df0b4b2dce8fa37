GEMLINE-CHOPPER noise bench: input-referred density at 1 kHz, choppers held in phase 1
.include build/xschem/core.spice
.include build/xschem/fb1.spice
.include build/xschem/chop_out.spice
.include build/xschem/lpf.spice
.include build/xschem/ota2.spice
.include build/xschem/fb2.spice
.include build/xschem/bias.spice

* ngspice has no periodic noise analysis. The chopped channel is estimated from
* held-phase .noise runs: stage 1 at 50 kHz with noiseless electrodes, the
* electrode models at 1 kHz, and the demodulator, lpf and stage 2 at 1 kHz
* referred to the stage-1 output and divided by the stage-1 gain at 50 kHz.
* The kT Cin1 charge that each chopper swap samples onto the electrodes is
* outside any held-phase run; gemline.noise adds it as an estimate from Cin1,
* the TG Ron and the virtual-ground resistance measured here.

.param relec=10meg rser=10k celec=1.7n

* SUPPLY, BIAS CELL AND HELD CONTROLS
* dc values are the operating point; the pwl ramps power the channel up in the settling run
vsup vsrc 0 dc {vdd} pwl(0 0 50u {vdd})
rsup vsrc vdd 1
vss vss 0 0
vpd pd 0 0
xbias vdd vss pd ib1 ib2 vcm1 vcm2 vpr1 vprn rdy bias
vph1 ph1 0 dc {vdd} pwl(0 0 50u {vdd})
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 dc {vdd} pwl(0 0 50u {vdd})
vsettle1 settle1 0 dc 0 pwl(0 0 50u {vdd} 200u {vdd} 201u 0)
vsettle2 settle2 0 dc 0 pwl(0 0 50u {vdd} 300u {vdd} 301u 0)
vrng rng 0 dc {vdd} pwl(0 0 50u {vdd})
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
* ammeters: vc1 in the TG-to-Cin1 lines, vg1 at the input pair's gates
xcore vdd vss inp inn ph1 ph1b ph2 ph2b chp chn g1p g1n o1p o1n ib1 vcm1 core
vc1p chp c1p 0
vc1n chn c1n 0
vg1p g1p f1p 0
vg1n g1n f1n 0
xfb1 c1p c1n f1p f1n o1p o1n settle1 vpr1 vprn vdd vss vcm1 fb1

* DEMODULATOR, LPF AND STAGE 2 WITH ITS LOAD
xdemod vdd vss o1p o1n dp dn ph1 ph1b ph2 ph2b chop_out
xlpf dp dn lp ln vss lpf
xfb2 lp ln f2p f2n o2p o2n settle2 rng vdd vss vpr1 vprn vcm2 fb2
vg2p g2p f2p 0
vg2n g2n f2n 0
xota2 vdd vss g2p g2n o2p o2n ib2 vcm2 ota2
cl2p o2p vss 2p
cl2n o2n vss 2p

.control
option sparse
* SETTLED OPERATING POINT (benches/settled_op.ngs): the channel powered up (settle switches
* closed for 200 and 300 us, as after a reset) and settled 60 ms, then Newton's op from its
* state; gemline.noise fails the run if the op lies more than DRIFT_MV from the settled
* transient at either OTA input.
source benches/settled_op.ngs

op
let temp_c = v(tk)
let in1_mv = 1000*(v(g1p) - (v(o1p) + v(o1n))/2)
let in2_mv = 1000*(v(g2p) - (v(o2p) + v(o2n))/2)
let drift_in1_mv = in1_mv - 1000*$tran_in1
let drift_in2_mv = in2_mv - 1000*$tran_in2
* gate current into each input device, positive into the gate
let gate1p_pa = -1e12*i(vg1p)
let gate1n_pa = -1e12*i(vg1n)
let gate2p_pa = -1e12*i(vg2p)
let gate2n_pa = -1e12*i(vg2n)
print temp_c in1_mv in2_mv drift_in1_mv drift_in2_mv gate1p_pa gate1n_pa gate2p_pa gate2n_pa

* STAGE 1 AT 50 KHZ: GAIN, CIN1, TG RON, VIRTUAL-GROUND RESISTANCE
ac lin 1 50k 50k
let stage1_gain = mag(v(o1p,o1n)/v(sig))
let cin1_pf = 1e12*imag(i(vc1p)/(v(c1p) - v(f1p)))/(2*pi*50e3)
let tg_ron_ohm = real((v(inp) - v(chp))/i(vc1p))
let r_vg_ohm = mag(v(f1p,f1n)/(i(vc1p) - i(vc1n)))
print stage1_gain cin1_pf tg_ron_ohm r_vg_ohm

* OTA1 GAIN IN PLACE: A0 TIMES THE -3 DB FREQUENCY
ac dec 40 1 1g
let aol = mag(v(o1p,o1n)/v(g1p,g1n))
let a0 = aol[0]
let a3 = a0/sqrt(2)
meas ac ota1_f3db_hz when aol=$&a3 fall=1
let ota1_a0_db = 20*log10(a0)
let ota1_gbw_mhz = a0*ota1_f3db_hz/1e6
print ota1_a0_db ota1_gbw_mhz

* STAGE 2 TRANSFER FROM THE STAGE-1 OUTPUT AT 1 KHZ
ac lin 1 1k 1k
let stage2_gain = mag(v(o2p,o2n)/v(o1p,o1n))
print stage2_gain

* (1) STAGE 1 AT 50 KHZ, ELECTRODES NOISELESS
noise v(o1p,o1n) vsig lin 1 50k 50k 1
print all > noise_stage1_50k.txt

* (2) ELECTRODE MODELS AT 1 KHZ, REFERRED TO THE SOURCE
alter rep noisy=1
alter rsp noisy=1
alter ren noisy=1
alter rsn noisy=1
noise v(o1p,o1n) vsig lin 1 1k 1k 1
let electrode_nv = 1e9*sqrt(onoise_rep^2+onoise_rsp^2+onoise_ren^2+onoise_rsn^2)*inoise_spectrum/onoise_spectrum
print electrode_nv

* (3) WHOLE CHANNEL AT 1 KHZ AT THE STAGE-2 OUTPUT, ELECTRODES NOISELESS
alter rep noisy=0
alter rsp noisy=0
alter ren noisy=0
alter rsn noisy=0
noise v(o2p,o2n) vsig lin 1 1k 1k 1
print all > noise_channel_1k.txt
rusage all
.endc
.end
