v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=ip}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=in}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=gp}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=gn}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=op}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=on}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=settle2}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=rng}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p11 lab=vpr1}
C {ipin.sym} -400 20 0 0 {name=p12 lab=vprn}
C {ipin.sym} -400 40 0 0 {name=p13 lab=vcm2}
T {unit 11u x 11u, 183 fF; Cin2 10 units} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN1 model=cap_cmim w=11u l=11u m=10 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ip}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CIN2 model=cap_cmim w=11u l=11u m=10 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=gn}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=in}
T {Cf2: one unit always (high range, 20 dB), nine more in the low range (0 dB)} 400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CF1 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=on}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CF2 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=op}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CL1 model=cap_cmim w=11u l=11u m=9 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=on}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CL2 model=cap_cmim w=11u l=11u m=9 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=x2}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=op}
T {range switches: NMOS alone on gp, so no p+ junction to an n-well at vdd leaks into gp, and thick-oxide, as on in the low range a thin-oxide one pours its gate current into gp (13 pA at tt; OTA2's input then sat 22 mV above its output common mode at tt and 57 mV at fast); 4u for about 8 kOhm at slow, a zero with the nine units above 10 MHz; idle units shorted to the output when rng = 1, so no off switch sees a DC drop from gp} 0 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=rngb}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=rng}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=rngb}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=rng}
C {lab_pin.sym} 20 370 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MR1N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=rngb}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=gp}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MR2N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=rngb}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=gn}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MG1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=rng}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=on}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MG1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l97 lab=x1}
C {lab_pin.sym} 580 400 0 0 {name=l98 lab=rngb}
C {lab_pin.sym} 620 370 0 0 {name=l99 lab=on}
C {lab_pin.sym} 620 400 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MG2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=rng}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=op}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MG2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l101 lab=x2}
C {lab_pin.sym} 780 400 0 0 {name=l102 lab=rngb}
C {lab_pin.sym} 820 370 0 0 {name=l103 lab=op}
C {lab_pin.sym} 820 400 0 0 {name=l104 lab=vdd}
T {pseudo-resistors: fb1's bounded PMOS-NMOS element, longer, at a quarter of its current, from gp to a 1/101 tap of the output, so the feedback resistance is 101 times its 3 GOhm for fHP2 near 6 Hz, while gp's own leakage sees only the 3 GOhm} 0 570 0 0 0.2 0.2 {}
T {S2 straight across Cf2, NMOS alone for the same reason: OTA2 is stable as a follower} 0 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MS1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l69 lab=gp}
C {lab_pin.sym} 180 800 0 0 {name=l70 lab=settle2}
C {lab_pin.sym} 220 830 0 0 {name=l71 lab=on}
C {lab_pin.sym} 220 800 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MS2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l77 lab=gn}
C {lab_pin.sym} 380 800 0 0 {name=l78 lab=settle2}
C {lab_pin.sym} 420 830 0 0 {name=l79 lab=op}
C {lab_pin.sym} 420 800 0 0 {name=l80 lab=vss}
T {MIM BOTTOM PLATES} 0 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=36f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l89 lab=ip}
C {lab_pin.sym} 0 1230 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1200 0 0 {name=CW2 model=cparasitic C=36f spiceprefix=X}
C {lab_pin.sym} 100 1170 0 0 {name=l91 lab=in}
C {lab_pin.sym} 100 1230 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW3 model=cparasitic C=33f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l93 lab=on}
C {lab_pin.sym} 200 1230 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW4 model=cparasitic C=33f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l95 lab=op}
C {lab_pin.sym} 300 1230 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPA1 l=8u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l500 lab=gp}
C {lab_pin.sym} -20 600 0 0 {name=l501 lab=vpr1}
C {lab_pin.sym} 20 570 0 0 {name=l502 lab=pm1}
C {lab_pin.sym} 20 600 0 0 {name=l503 lab=vcm2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNB1 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l504 lab=t1}
C {lab_pin.sym} 180 600 0 0 {name=l505 lab=vprn}
C {lab_pin.sym} 220 570 0 0 {name=l506 lab=pm1}
C {lab_pin.sym} 220 600 0 0 {name=l507 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPA2 l=8u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l508 lab=gn}
C {lab_pin.sym} 380 600 0 0 {name=l509 lab=vpr1}
C {lab_pin.sym} 420 570 0 0 {name=l510 lab=pm2}
C {lab_pin.sym} 420 600 0 0 {name=l511 lab=vcm2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNB2 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l512 lab=t2}
C {lab_pin.sym} 580 600 0 0 {name=l513 lab=vprn}
C {lab_pin.sym} 620 570 0 0 {name=l514 lab=pm2}
C {lab_pin.sym} 620 600 0 0 {name=l515 lab=vss}
T {output taps: 1 MOhm from each output and 10 kOhm to the chain middle, so each tap sits 1/101 of its output's swing from the output common mode and no current flows into vcm2} 800 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RT1 w=0.5u l=1923u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l520 lab=on}
C {lab_pin.sym} 800 630 0 0 {name=l521 lab=t1}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RB1 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l522 lab=t1}
C {lab_pin.sym} 1000 630 0 0 {name=l523 lab=tc}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RT2 w=0.5u l=1923u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l524 lab=op}
C {lab_pin.sym} 1200 630 0 0 {name=l525 lab=t2}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RB2 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l526 lab=t2}
C {lab_pin.sym} 1400 630 0 0 {name=l527 lab=tc}
