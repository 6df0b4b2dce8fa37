v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=chp}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=chn}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=gp}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=gn}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=o1p}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=o1n}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=settle1}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=vpr1}
C {ipin.sym} -400 -50 0 0 {name=p12 lab=vprn}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p11 lab=vcm1}
T {Cin1 10.4 pF: 107 units of 8u x 8u, top plate on the virtual ground} 0 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN1 model=cap_cmim w=8u l=8u m=107 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=chp}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CIN2 model=cap_cmim w=8u l=8u m=107 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=gn}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=chn}
T {Cf1 6.6u square (about 67 fF) against 107 units: the ratio is trimmed so that tt lands on 60 dB with settling, the loop gain of the thick-oxide pair and the T-network counted} 400 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CF1 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=o1n}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CF2 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=o1p}
T {pseudo-resistors: a PMOS on gp and an NMOS on the output in series, gates from the replicas in bias; whichever way the output swings, the device whose source sits at the input common mode caps the current near 80 pA, so the element is symmetric and bounded; about 0.7 GOhm near zero for fHP1 near 3 kHz} 0 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPA1 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=gp}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=vpr1}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=pm1}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vcm1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNB1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l13 lab=o1n}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=vprn}
C {lab_pin.sym} 220 170 0 0 {name=l15 lab=pm1}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPA2 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=vpr1}
C {lab_pin.sym} 420 170 0 0 {name=l19 lab=pm2}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=vcm1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNB2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l21 lab=o1p}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=vprn}
C {lab_pin.sym} 620 170 0 0 {name=l23 lab=pm2}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
T {settle1 inverter} 0 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=settle1b}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=settle1}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l29 lab=settle1b}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=settle1}
C {lab_pin.sym} 20 570 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=vdd}
T {S1: small TG for little charge injection on gp; its Ron is far below the 300 kOhm} 200 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l33 lab=gp}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=settle1}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=r1}
C {lab_pin.sym} 220 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MS1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l37 lab=gp}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=settle1b}
C {lab_pin.sym} 220 570 0 0 {name=l39 lab=r1}
C {lab_pin.sym} 220 600 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=gn}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=settle1}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=r2}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MS2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l45 lab=gn}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=settle1b}
C {lab_pin.sym} 420 570 0 0 {name=l47 lab=r2}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=vdd}
T {settle T-network: 15.6 MOhm from o1 to gp puts the Cf1 zero below the loop crossover, while gp sees 306 kOhm to vcm1} 600 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RT1 w=0.5u l=577u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l49 lab=o1n}
C {lab_pin.sym} 600 430 0 0 {name=l50 lab=t1}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RT2 w=0.5u l=577u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l61 lab=t1}
C {lab_pin.sym} 700 430 0 0 {name=l62 lab=r1}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RT3 w=0.5u l=8.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l63 lab=t1}
C {lab_pin.sym} 800 430 0 0 {name=l64 lab=c1}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RT4 w=0.5u l=577u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l51 lab=o1p}
C {lab_pin.sym} 900 430 0 0 {name=l52 lab=t2}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RT5 w=0.5u l=577u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l65 lab=t2}
C {lab_pin.sym} 1000 430 0 0 {name=l66 lab=r2}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=RT6 w=0.5u l=8.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l67 lab=t2}
C {lab_pin.sym} 1100 430 0 0 {name=l68 lab=c2}
T {S1c: the T-networks' shunt ends to vcm1; open, they hang from o1 with no DC load} 600 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS3N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l69 lab=c1}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=settle1}
C {lab_pin.sym} 620 630 0 0 {name=l71 lab=vcm1}
C {lab_pin.sym} 620 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MS3P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l73 lab=c1}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=settle1b}
C {lab_pin.sym} 820 570 0 0 {name=l75 lab=vcm1}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MS4N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l77 lab=c2}
C {lab_pin.sym} 980 600 0 0 {name=l78 lab=settle1}
C {lab_pin.sym} 1020 630 0 0 {name=l79 lab=vcm1}
C {lab_pin.sym} 1020 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MS4P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l81 lab=c2}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=settle1b}
C {lab_pin.sym} 1220 570 0 0 {name=l83 lab=vcm1}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
T {MIM BOTTOM PLATES} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW1 model=cparasitic C=190f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l53 lab=chp}
C {lab_pin.sym} 0 830 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 800 0 0 {name=CW2 model=cparasitic C=190f spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l55 lab=chn}
C {lab_pin.sym} 100 830 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l57 lab=t1}
C {lab_pin.sym} 200 830 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l59 lab=t2}
C {lab_pin.sym} 300 830 0 0 {name=l60 lab=vss}
