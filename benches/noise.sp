GEMLINE-CHOPPER noise bench: input-referred density at 1 kHz, choppers held in phase 1
.include spice/stage1.spice
.include spice/stage2.spice

* ngspice has no periodic noise analysis. The chopped channel is estimated from
* held-phase .noise runs: stage 1 at 50 kHz with noiseless electrodes, the
* electrode models at 1 kHz, and the demodulator, lpf and stage 2 at 1 kHz
* divided by the stage-1 gain at 50 kHz. The kT Cin1 charge that each chopper
* swap samples onto the electrodes is outside any held-phase run; it is added
* below as an estimate from Cin1, the TG Ron and GBW1 of this corner.

.param fchop=50k
.param relec=10meg rser=10k celec=1.7n

* SUPPLY AND BIAS
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vss vss 0 0
vcm cm 0 {vdd/2}
vcm1 vcm1 0 {vdd*5/12}
vcm2 vcm2 0 {vdd*4/12}
btemp tk 0 v=temper

* CHOPPERS HELD IN PHASE 1, SETTLE LOW, HIGH RANGE
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vsettle1 settle1 0 0
vsettle2 settle2 0 0
vrng rng 0 {vdd}

* CHANNEL: ELECTRODES, STAGE 1, DEMODULATOR, LPF, STAGE-2 INPUT
vsig sig 0 dc 0 ac 1
esp sp cm sig 0 0.5
esn sn cm sig 0 -0.5
rep sp inp {relec} noisy=0
rsp sp ep {rser} noisy=0
cep ep inp {celec}
ren sn inn {relec} noisy=0
rsn sn en {rser} noisy=0
cen en inn {celec}
iib1 ib1 vss 5u
* PR gate bias replica
xmpr vpr1 vpr1 vcm1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
ipr vpr1 vss 10n
xstage1 vdd vss inp inn ph1 ph1b ph2 ph2b settle1 o1p o1n ib1 vcm1 vpr1 stage1
xdemod vdd vss o1p o1n dp dn ph1 ph1b ph2 ph2b chop_out
xlpf dp dn lp ln vss lpf
* stage 2 as a load: its input network with the OTA2 virtual grounds ideal
xload lp ln vcm2 vcm2 vcm2 vcm2 settle2 rng vdd vss fb2

* DEMODULATOR, LPF AND STAGE 2 FROM AN IDEAL SOURCE AT VCM1
vback back 0 dc 0 ac 1
ebp bp vcm1 back 0 0.5
ebn bn vcm1 back 0 -0.5
iib2 ib2 vss 2u
xdemodb vdd vss bp bn dpb dnb ph1 ph1b ph2 ph2b chop_out
xlpfb dpb dnb lpb lnb vss lpf
xstage2b vdd vss lpb lnb outpb outnb settle2 rng ib2 vcm2 stage2
clpb outpb vss 2p
clnb outnb vss 2p
* OTA2 gate current through a PR of over 170 GOhm (fHP2 <= 5 Hz) settles in
* seconds; 10 GOhm across each PR brings that to 20 ms and moves the 1 kHz
* feedback across Cf2 (0.86 GOhm) by 0.4%
rhold2p xstage2b.gp outnb 10g noisy=0
rhold2n xstage2b.gn outpb 10g noisy=0

* TG RON: 10 UA THROUGH THE HELD TG OF A SPARE CORE INTO ITS PIN
iib1t ib1t vss 5u
xcoret vdd vss cm cm ph1 ph1b ph2 ph2b chpt chnt vcm1 vcm1 o1pt o1nt ib1t vcm1 core
iron vss chpt 10u

* CIN1 WITH ITS BOTTOM PLATE: CHP DRIVEN, GP AND O1N AT AC GROUND
vcinp cinp cm dc 0 ac 1
vcinn cinn cm 0
xmprc vpr1c vpr1c vcm1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
iprc vpr1c vss 10n
xfb1c cinp cinn vcm1 vcm1 vcm1 vcm1 settle1 vpr1c vdd vss vcm1 fb1

* CF1 WITH THE PR AND S1 PARASITICS: O1N DRIVEN, GP AT AC GROUND
vcfn cfn vcm1 dc 0 ac 1
vcfgp cfgp vcm1 0
xmprf vpr1f vpr1f vcm1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
iprf vpr1f vss 10n
xfb1f cm cm cfgp vcm1 vcm1 cfn settle1 vpr1f vdd vss vcm1 fb1

.control
set num_threads=1
option sparse
* The PR nodes carry only gate currents of pA to nA, and Newton does not
* converge there at every corner; its fallback, a 10 us transient, leaves
* gp and gn 100 mV off. Every operating point is therefore a 200 ms
* transient, over ten times the slowest time constant (Cin1 with the PR,
* the electrode capacitors with 10 MOhm).
optran 0 1 1 20u 200m 0
let fchop = 50e3

op
let temp_c = v(tk)
let ron = (v(chpt)-v(cm))/10u
set temp_c = "$&temp_c"
set ron_tg = "$&ron"

* STAGE-1 GAIN AND CAPACITORS AT 50 KHZ
ac lin 1 50k 50k
let stage1_gain = mag(v(o1p,o1n)/v(sig))
let cin1 = imag(-i(vcinp))/(2*pi*50e3)
let cf1 = abs(imag(i(vcfgp)))/(2*pi*50e3)
set stage1_gain = "$&stage1_gain"
set cin1 = "$&cin1"
set cf1 = "$&cf1"

* OTA1 LOOP GAIN IN PLACE: A0 TIMES THE -3 DB FREQUENCY
ac dec 40 1 1g
let aol = mag(v(o1p,o1n)/v(xstage1.gp,xstage1.gn))
let a0 = aol[0]
let a3 = a0/sqrt(2)
meas ac ota1_f3db_hz when aol=$&a3 fall=1
meas ac ota1_funity_hz when aol=1 fall=1
let gbw1 = a0*ota1_f3db_hz
let ota1_a0_db = 20*log10(a0)
let ota1_gbw_mhz = gbw1/1e6
set gbw1 = "$&gbw1"
set ota1_a0_db = "$&ota1_a0_db"
set ota1_gbw_mhz = "$&ota1_gbw_mhz"

* (1) STAGE 1 AT 50 KHZ, ELECTRODES NOISELESS
noise v(o1p,o1n) vsig lin 1 50k 50k 1
let ota1 = inoise_spectrum
set ota1 = "$&ota1"
print all > noise_stage1_50k.txt

* (2) ELECTRODE MODELS AT 1 KHZ, REFERRED TO THE SOURCE
alter rep noisy=1
alter rsp noisy=1
alter ren noisy=1
alter rsn noisy=1
noise v(o1p,o1n) vsig lin 1 1k 1k 1
let electrode = sqrt(onoise_rep^2+onoise_rsp^2+onoise_ren^2+onoise_rsn^2)*inoise_spectrum/onoise_spectrum
set electrode = "$&electrode"
print all > noise_electrode_1k.txt

* (3) DEMODULATOR, LPF AND STAGE 2 AT 1 KHZ, THROUGH THE STAGE-1 GAIN
noise v(outpb,outnb) vback lin 1 1k 1k 1
let stage2 = inoise_spectrum
set stage2 = "$&stage2"
print all > noise_stage2_1k.txt

* ESTIMATE
let ota1_50k_nv = $ota1*1e9
let electrode_nv = $electrode*1e9
let stage2_nv = $stage2*1e9/$stage1_gain
let stage1_gain = $stage1_gain
let in_nv = sqrt(ota1_50k_nv^2+electrode_nv^2+stage2_nv^2)

* SAMPLED KT CIN1 TERM
let kt = 1.380649e-23*($temp_c+273.15)
let r_in = 1/(2*fchop*$cin1)
let r_th = 10e3+$ron_tg
let r_vg = 1/(2*pi*$gbw1*$cf1)
let kappa = r_th/(r_th+r_vg)
let xc = 1/(2*pi*1e3*1.7e-9)
let z_electrode = 10e6*sqrt(10e3^2+xc^2)/sqrt((10e6+10e3)^2+xc^2)
let sampled_nv = sqrt(kappa*4*kt/r_in)*2*z_electrode*1e9
let with_sampling_nv = sqrt(in_nv^2+sampled_nv^2)

* FIGURES
let cin1_pf = $cin1*1e12
let cf1_ff = $cf1*1e15
let tg_ron_ohm = $ron_tg
let ota1_a0_db = $ota1_a0_db
let ota1_gbw_mhz = $ota1_gbw_mhz
print cin1_pf cf1_ff tg_ron_ohm ota1_a0_db ota1_gbw_mhz kappa
print ota1_50k_nv electrode_nv stage2_nv stage1_gain
print in_nv sampled_nv with_sampling_nv
rusage totanalysistime
rusage totiter
.endc
.end
