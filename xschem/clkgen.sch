v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=run}
C {opin.sym} -400 -220 0 0 {name=p5 lab=ph1}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ph1b}
C {opin.sym} -400 -180 0 0 {name=p7 lab=ph2}
C {opin.sym} -400 -160 0 0 {name=p8 lab=ph2b}
T {CLOCK GATE} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=GNA l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ab}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=na}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {nand2_1 size} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=GNB l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=na}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=run}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vss}
T {nand2_1 size} 400 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=GPA l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l9 lab=ab}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l12 lab=vdd}
T {nand2_1 size} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 160 0 0 {name=GPB l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 190 0 0 {name=l13 lab=ab}
C {lab_pin.sym} 320 160 0 0 {name=l14 lab=run}
C {lab_pin.sym} 360 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 360 160 0 0 {name=l16 lab=vdd}
T {nand2_1 size} 400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=GIN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=a}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=ab}
C {lab_pin.sym} 20 350 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=vss}
T {inv_1 size} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 320 0 0 {name=GIP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 350 0 0 {name=l21 lab=a}
C {lab_pin.sym} 320 320 0 0 {name=l22 lab=ab}
C {lab_pin.sym} 360 290 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 360 320 0 0 {name=l24 lab=vdd}
T {inv_1 size} 400 300 0 0 0.2 0.2 {}
T {PHASE 1} 940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=A1NA l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=a}
C {lab_pin.sym} 1020 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=vss}
T {nor2_1 size} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=A1NB l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 1320 0 0 0 {name=l30 lab=f2}
C {lab_pin.sym} 1360 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1360 0 0 0 {name=l32 lab=vss}
T {nor2_1 size} 1400 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=A1PA l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l33 lab=m1}
C {lab_pin.sym} 980 160 0 0 {name=l34 lab=a}
C {lab_pin.sym} 1020 130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=l36 lab=vdd}
T {nor2_1 size} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 160 0 0 {name=A1PB l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 190 0 0 {name=l37 lab=n1}
C {lab_pin.sym} 1320 160 0 0 {name=l38 lab=f2}
C {lab_pin.sym} 1360 130 0 0 {name=l39 lab=m1}
C {lab_pin.sym} 1360 160 0 0 {name=l40 lab=vdd}
T {nor2_1 size} 1400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=A2N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l41 lab=n1b}
C {lab_pin.sym} 980 320 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 1020 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l44 lab=vss}
T {inv_1 size} 1060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 320 0 0 {name=A2P l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 350 0 0 {name=l45 lab=n1b}
C {lab_pin.sym} 1320 320 0 0 {name=l46 lab=n1}
C {lab_pin.sym} 1360 290 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1360 320 0 0 {name=l48 lab=vdd}
T {inv_1 size} 1400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=A3N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l49 lab=n1d}
C {lab_pin.sym} 980 480 0 0 {name=l50 lab=n1b}
C {lab_pin.sym} 1020 510 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l52 lab=vss}
T {inv_1, ph1b one stage later} 1060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 480 0 0 {name=A3P l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 510 0 0 {name=l53 lab=n1d}
C {lab_pin.sym} 1320 480 0 0 {name=l54 lab=n1b}
C {lab_pin.sym} 1360 450 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1360 480 0 0 {name=l56 lab=vdd}
T {inv_1, ph1b one stage later} 1400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=A4N l=0.13u w=2.96u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 0 {name=l57 lab=ph1}
C {lab_pin.sym} 980 640 0 0 {name=l58 lab=n1b}
C {lab_pin.sym} 1020 670 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 640 0 0 {name=l60 lab=vss}
T {inv_4 size, 0.3 pF in 0.5 ns} 1060 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 640 0 0 {name=A4P l=0.13u w=4.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 670 0 0 {name=l61 lab=ph1}
C {lab_pin.sym} 1320 640 0 0 {name=l62 lab=n1b}
C {lab_pin.sym} 1360 610 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1360 640 0 0 {name=l64 lab=vdd}
T {inv_4 size, 0.3 pF in 0.5 ns} 1400 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=A5N l=0.13u w=2.96u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l65 lab=ph1b}
C {lab_pin.sym} 980 800 0 0 {name=l66 lab=n1d}
C {lab_pin.sym} 1020 830 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l68 lab=vss}
T {inv_4 size, 0.3 pF in 0.5 ns} 1060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 800 0 0 {name=A5P l=0.13u w=4.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 830 0 0 {name=l69 lab=ph1b}
C {lab_pin.sym} 1320 800 0 0 {name=l70 lab=n1d}
C {lab_pin.sym} 1360 770 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1360 800 0 0 {name=l72 lab=vdd}
T {inv_4 size, 0.3 pF in 0.5 ns} 1400 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 960 0 0 {name=A6N l=2u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l73 lab=e1}
C {lab_pin.sym} 980 960 0 0 {name=l74 lab=ph1b}
C {lab_pin.sym} 1020 990 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1020 960 0 0 {name=l76 lab=vss}
T {long L, dead time 2.5 ns} 1060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 960 0 0 {name=A6P l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 990 0 0 {name=l77 lab=e1}
C {lab_pin.sym} 1320 960 0 0 {name=l78 lab=ph1b}
C {lab_pin.sym} 1360 930 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1360 960 0 0 {name=l80 lab=vdd}
T {long L, dead time 2.5 ns} 1400 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1120 0 0 {name=A7N l=2u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1090 0 0 {name=l81 lab=g1}
C {lab_pin.sym} 980 1120 0 0 {name=l82 lab=e1}
C {lab_pin.sym} 1020 1150 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1020 1120 0 0 {name=l84 lab=vss}
T {long L, dead time 2.5 ns} 1060 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1120 0 0 {name=A7P l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1150 0 0 {name=l85 lab=g1}
C {lab_pin.sym} 1320 1120 0 0 {name=l86 lab=e1}
C {lab_pin.sym} 1360 1090 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1360 1120 0 0 {name=l88 lab=vdd}
T {long L, dead time 2.5 ns} 1400 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1280 0 0 {name=A8N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 0 {name=l89 lab=f1}
C {lab_pin.sym} 980 1280 0 0 {name=l90 lab=g1}
C {lab_pin.sym} 1020 1310 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1020 1280 0 0 {name=l92 lab=vss}
T {inv_1 size} 1060 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1280 0 0 {name=A8P l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1310 0 0 {name=l93 lab=f1}
C {lab_pin.sym} 1320 1280 0 0 {name=l94 lab=g1}
C {lab_pin.sym} 1360 1250 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1360 1280 0 0 {name=l96 lab=vdd}
T {inv_1 size} 1400 1260 0 0 0.2 0.2 {}
T {PHASE 2} 1940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=B1NA l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l97 lab=n2}
C {lab_pin.sym} 1980 0 0 0 {name=l98 lab=ab}
C {lab_pin.sym} 2020 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l100 lab=vss}
T {nor2_1 size} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 0 0 0 {name=B1NB l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l101 lab=n2}
C {lab_pin.sym} 2320 0 0 0 {name=l102 lab=f1}
C {lab_pin.sym} 2360 30 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2360 0 0 0 {name=l104 lab=vss}
T {nor2_1 size} 2400 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 160 0 0 {name=B1PA l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 0 {name=l105 lab=m2}
C {lab_pin.sym} 1980 160 0 0 {name=l106 lab=ab}
C {lab_pin.sym} 2020 130 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2020 160 0 0 {name=l108 lab=vdd}
T {nor2_1 size} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 160 0 0 {name=B1PB l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 190 0 0 {name=l109 lab=n2}
C {lab_pin.sym} 2320 160 0 0 {name=l110 lab=f1}
C {lab_pin.sym} 2360 130 0 0 {name=l111 lab=m2}
C {lab_pin.sym} 2360 160 0 0 {name=l112 lab=vdd}
T {nor2_1 size} 2400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=B2N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l113 lab=n2b}
C {lab_pin.sym} 1980 320 0 0 {name=l114 lab=n2}
C {lab_pin.sym} 2020 350 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l116 lab=vss}
T {inv_1 size} 2060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 320 0 0 {name=B2P l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 350 0 0 {name=l117 lab=n2b}
C {lab_pin.sym} 2320 320 0 0 {name=l118 lab=n2}
C {lab_pin.sym} 2360 290 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2360 320 0 0 {name=l120 lab=vdd}
T {inv_1 size} 2400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=B3N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l121 lab=n2d}
C {lab_pin.sym} 1980 480 0 0 {name=l122 lab=n2b}
C {lab_pin.sym} 2020 510 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2020 480 0 0 {name=l124 lab=vss}
T {inv_1, ph2b one stage later} 2060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 480 0 0 {name=B3P l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 510 0 0 {name=l125 lab=n2d}
C {lab_pin.sym} 2320 480 0 0 {name=l126 lab=n2b}
C {lab_pin.sym} 2360 450 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2360 480 0 0 {name=l128 lab=vdd}
T {inv_1, ph2b one stage later} 2400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=B4N l=0.13u w=2.96u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 0 {name=l129 lab=ph2}
C {lab_pin.sym} 1980 640 0 0 {name=l130 lab=n2b}
C {lab_pin.sym} 2020 670 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2020 640 0 0 {name=l132 lab=vss}
T {inv_4 size, 0.3 pF in 0.5 ns} 2060 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 640 0 0 {name=B4P l=0.13u w=4.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 670 0 0 {name=l133 lab=ph2}
C {lab_pin.sym} 2320 640 0 0 {name=l134 lab=n2b}
C {lab_pin.sym} 2360 610 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2360 640 0 0 {name=l136 lab=vdd}
T {inv_4 size, 0.3 pF in 0.5 ns} 2400 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=B5N l=0.13u w=2.96u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l137 lab=ph2b}
C {lab_pin.sym} 1980 800 0 0 {name=l138 lab=n2d}
C {lab_pin.sym} 2020 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l140 lab=vss}
T {inv_4 size, 0.3 pF in 0.5 ns} 2060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 800 0 0 {name=B5P l=0.13u w=4.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 830 0 0 {name=l141 lab=ph2b}
C {lab_pin.sym} 2320 800 0 0 {name=l142 lab=n2d}
C {lab_pin.sym} 2360 770 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2360 800 0 0 {name=l144 lab=vdd}
T {inv_4 size, 0.3 pF in 0.5 ns} 2400 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=B6N l=2u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l145 lab=e2}
C {lab_pin.sym} 1980 960 0 0 {name=l146 lab=ph2b}
C {lab_pin.sym} 2020 990 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2020 960 0 0 {name=l148 lab=vss}
T {long L, dead time 2.5 ns} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 960 0 0 {name=B6P l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 990 0 0 {name=l149 lab=e2}
C {lab_pin.sym} 2320 960 0 0 {name=l150 lab=ph2b}
C {lab_pin.sym} 2360 930 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2360 960 0 0 {name=l152 lab=vdd}
T {long L, dead time 2.5 ns} 2400 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1120 0 0 {name=B7N l=2u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1090 0 0 {name=l153 lab=g2}
C {lab_pin.sym} 1980 1120 0 0 {name=l154 lab=e2}
C {lab_pin.sym} 2020 1150 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2020 1120 0 0 {name=l156 lab=vss}
T {long L, dead time 2.5 ns} 2060 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1120 0 0 {name=B7P l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1150 0 0 {name=l157 lab=g2}
C {lab_pin.sym} 2320 1120 0 0 {name=l158 lab=e2}
C {lab_pin.sym} 2360 1090 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2360 1120 0 0 {name=l160 lab=vdd}
T {long L, dead time 2.5 ns} 2400 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1280 0 0 {name=B8N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 0 {name=l161 lab=f2}
C {lab_pin.sym} 1980 1280 0 0 {name=l162 lab=g2}
C {lab_pin.sym} 2020 1310 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2020 1280 0 0 {name=l164 lab=vss}
T {inv_1 size} 2060 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1280 0 0 {name=B8P l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1310 0 0 {name=l165 lab=f2}
C {lab_pin.sym} 2320 1280 0 0 {name=l166 lab=g2}
C {lab_pin.sym} 2360 1250 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 2360 1280 0 0 {name=l168 lab=vdd}
T {inv_1 size} 2400 1260 0 0 0.2 0.2 {}
T {WIRE LOAD} 2940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l169 lab=ph1}
C {lab_pin.sym} 3000 30 0 0 {name=l170 lab=vss}
T {route to choppers} 3040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3340 0 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3340 -30 0 0 {name=l171 lab=ph1b}
C {lab_pin.sym} 3340 30 0 0 {name=l172 lab=vss}
T {route to choppers} 3380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 160 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 130 0 0 {name=l173 lab=ph2}
C {lab_pin.sym} 3000 190 0 0 {name=l174 lab=vss}
T {route to choppers} 3040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3340 160 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3340 130 0 0 {name=l175 lab=ph2b}
C {lab_pin.sym} 3340 190 0 0 {name=l176 lab=vss}
T {route to choppers} 3380 140 0 0 0.2 0.2 {}
