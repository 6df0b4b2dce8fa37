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

* SUPPLY, BIAS CELL, HELD CONTROLS, ELECTRODES, STAGE 1, DEMODULATOR, LPF AND STAGE 2 WITH ITS LOAD
.param rhi=1 settle1=0
.include benches/held.spice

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
