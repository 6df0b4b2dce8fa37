GEMLINE-CHOPPER pr bench: pseudo-resistors of fb1 and fb2 on the bias cell, current bound and high-pass corners

* SUPPLY AND BIAS CELL
vsup vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbias vdd vss pd ib1 ib2 vcm1 vcm2 vpr1 vprn rdy bias
* the OTAs' diode loads on ib1 and ib2
xmb1 ib1 ib1 vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=1
xmb2 ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* FB1 UNDER TEST: input end at vcm1, output end at vcm1 + vx, the other side idle
.param vx=0
egp1 gp1x 0 vcm1 0 1
vgp1 gp1x gp1 0
eon1 on1x 0 vcm1 0 1
von1 on1 on1x dc {vx} ac 1
egn1 gn1 0 vcm1 0 1
eop1 op1 0 vcm1 0 1
xfb1 cp1 cn1 gp1 gn1 op1 on1 vss vpr1 vprn vdd vss vcm1 fb1
rcp1 cp1 vss 1g
rcn1 cn1 vss 1g

* FB2 UNDER TEST, HIGH AND LOW RANGE: the same, around vcm2
egp2 gp2x 0 vcm2 0 1
vgp2 gp2x gp2 0
eon2 on2x 0 vcm2 0 1
von2 on2 on2x dc {vx} ac 1
egn2 gn2 0 vcm2 0 1
* the other output moves opposite, as a differential swing does
eop2 op2 0 poly(2) vcm2 0 on2 0 0 2 -1
xfb2 ip2 in2 gp2 gn2 op2 on2 vss vdd vdd vss vpr1 vprn vcm2 fb2
egp3 gp3x 0 vcm2 0 1
vgp3 gp3x gp3 0
eon3 on3x 0 vcm2 0 1
von3 on3 on3x dc {vx} ac 1
egn3 gn3 0 vcm2 0 1
eop3 op3 0 poly(2) vcm2 0 on3 0 0 2 -1
xfb3 ip3 in3 gp3 gn3 op3 on3 vss vss vdd vss vpr1 vprn vcm2 fb2
rip2 ip2 vss 1g
rin2 in2 vss 1g
rip3 ip3 vss 1g
rin3 in3 vss 1g

* FEEDBACK CAPACITORS ALONE, FOR THE CORNERS
vcf cf 0 dc 0 ac 1
xcf1 cf cfr1 cap_cmim w=6.6u l=6.6u m=1
vcf1 cfr1 0 0
xcf2 cf cfr2 cap_cmim w=11u l=11u m=1
vcf2 cfr2 0 0
xcf3 cf cfr3 cap_cmim w=11u l=11u m=10
vcf3 cfr3 0 0

.control
op
print v(vcm1) v(vcm2) v(vpr1) v(vprn) v(rdy)

* conductance near zero from +/-5 mV, capacitance from 1 kHz; fHP = G / (2 pi C)
dc von1 -5m 5m 5m
let g1 = (i(vgp1)[0]-i(vgp1)[2])/10m
dc von2 -5m 5m 5m
let g2 = (i(vgp2)[0]-i(vgp2)[2])/10m
dc von3 -5m 5m 5m
let g3 = (i(vgp3)[0]-i(vgp3)[2])/10m
ac lin 1 1k 1k
let c1 = abs(i(vcf1))/(2*pi*1k)
let c2 = abs(i(vcf2))/(2*pi*1k)
let c3 = abs(i(vcf3))/(2*pi*1k)
let fhp1_hz = dc1.g1/(2*pi*c1)
let fhp2_hi_hz = dc2.g2/(2*pi*c2)
let fhp2_lo_hz = dc3.g3/(2*pi*(c2+c3))
print fhp1_hz fhp2_hi_hz fhp2_lo_hz

* current bound: +/-0.35 V across fb1's element
dc von1 -0.35 0.35 0.35
let ipr = -i(vgp1)*1e12
let fb1_neg_pa = ipr[0]
let fb1_pos_pa = ipr[2]
let fb1_ratio = abs(ipr[2]/ipr[0])
print fb1_pos_pa fb1_neg_pa fb1_ratio
.endc
.end
