v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT CHOPPER} 0 -260 0 0 0.4 0.4 {}
T {OTA1} 0 340 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=ph1}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ph1b}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=ph2}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=ph2b}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=chp}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=chn}
C {ipin.sym} -400 0 0 0 {name=p11 lab=gp}
C {ipin.sym} -400 20 0 0 {name=p12 lab=gn}
C {opin.sym} -400 40 0 0 {name=p13 lab=o1p}
C {opin.sym} -400 60 0 0 {name=p14 lab=o1n}
C {iopin.sym} -400 80 0 0 {name=p15 lab=ib1}
C {ipin.sym} -400 100 0 0 {name=p16 lab=vcm1}
T {TG: Ron <= 600 Ohm at slow, L 0.3u n for lower Vth} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC1N l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=chp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MC1P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=inp}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ph1b}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=chp}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MC2N l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=ph1}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=chn}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MC2P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=ph1b}
C {lab_pin.sym} 220 170 0 0 {name=l15 lab=chn}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MC3N l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=ph2}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=chn}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MC3P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=ph2b}
C {lab_pin.sym} 420 170 0 0 {name=l23 lab=chn}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MC4N l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=ph2}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=chp}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MC4P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=ph2b}
C {lab_pin.sym} 620 170 0 0 {name=l31 lab=chp}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vdd}
T {reference diode, 5 uA from ib1} 0 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MBD l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=ib1}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=ib1}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {tail 20x, 100 uA} 200 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MT l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=ib1}
C {lab_pin.sym} 220 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=vdd}
T {input pair in halves for ABBA; thick oxide for no gate current, 2000u x 0.5u per side for 1/f at 50 kHz, 50 uA each, body on the tail} 400 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M1A l=0.5u w=1000u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 420 370 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=M1B l=0.5u w=1000u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l45 lab=d1}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 620 370 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=M2A l=0.5u w=1000u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l49 lab=d2}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=gn}
C {lab_pin.sym} 820 370 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=M2B l=0.5u w=1000u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l53 lab=d2}
C {lab_pin.sym} 980 400 0 0 {name=l54 lab=gn}
C {lab_pin.sym} 1020 370 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 1020 400 0 0 {name=l56 lab=tail}
T {loads 50 uA at L 2u, so M5 M6 saturate at the 0.3 V output common mode; RL makes them a diode for CM only} 400 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=ML1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l57 lab=d1}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=dcm}
C {lab_pin.sym} 420 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=ML2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l61 lab=d2}
C {lab_pin.sym} 780 600 0 0 {name=l62 lab=dcm}
C {lab_pin.sym} 820 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RL1 w=0.5u l=1923u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l65 lab=d1}
C {lab_pin.sym} 600 630 0 0 {name=l66 lab=dcm}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RL2 w=0.5u l=1923u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l67 lab=d2}
C {lab_pin.sym} 1000 630 0 0 {name=l68 lab=dcm}
T {second stage 15 uA: the same L as the loads, so the 5/16 ratio holds over corners} 0 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M5 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l69 lab=o1p}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=d1}
C {lab_pin.sym} 20 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M6 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l73 lab=o1n}
C {lab_pin.sym} 180 800 0 0 {name=l74 lab=d2}
C {lab_pin.sym} 220 830 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l76 lab=vss}
T {CMFB-driven sources} 400 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M7 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l77 lab=o1p}
C {lab_pin.sym} 380 800 0 0 {name=l78 lab=vcp}
C {lab_pin.sym} 420 770 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M8 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l81 lab=o1n}
C {lab_pin.sym} 580 800 0 0 {name=l82 lab=vcp}
C {lab_pin.sym} 620 770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l84 lab=vdd}
T {1 uA pull-downs: with the pair starved the outputs still fall once CMFB cuts M7 M8} 800 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MW1 l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l85 lab=o1p}
C {lab_pin.sym} 780 800 0 0 {name=l86 lab=vbw}
C {lab_pin.sym} 820 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MW2 l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l89 lab=o1n}
C {lab_pin.sym} 980 800 0 0 {name=l90 lab=vbw}
C {lab_pin.sym} 1020 830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MBW1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l93 lab=vbw}
C {lab_pin.sym} 1180 800 0 0 {name=l94 lab=ib1}
C {lab_pin.sym} 1220 770 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MBW2 l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l97 lab=vbw}
C {lab_pin.sym} 1380 800 0 0 {name=l98 lab=vbw}
C {lab_pin.sym} 1420 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l100 lab=vss}
T {Miller: GBW = gm1 / 2 pi Cc about 90 MHz; Rz about 1/gm5} 0 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RZ1 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l101 lab=o1p}
C {lab_pin.sym} 0 1030 0 0 {name=l102 lab=z1}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=CC1 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l103 lab=d1}
C {lab_pin.sym} 200 1030 0 0 {name=l104 lab=z1}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RZ2 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=l105 lab=o1n}
C {lab_pin.sym} 400 1030 0 0 {name=l106 lab=z2}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CC2 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l107 lab=d2}
C {lab_pin.sym} 600 1030 0 0 {name=l108 lab=z2}
T {CM sense: 2 MOhm keeps A0, Cs adds a lead in the CM loop} 800 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RS1 w=0.5u l=3850u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=l109 lab=o1p}
C {lab_pin.sym} 800 1030 0 0 {name=l110 lab=vcms}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RS2 w=0.5u l=3850u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l111 lab=o1n}
C {lab_pin.sym} 1000 1030 0 0 {name=l112 lab=vcms}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CS1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l113 lab=vcms}
C {lab_pin.sym} 1200 1030 0 0 {name=l114 lab=o1p}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=CS2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l115 lab=vcms}
C {lab_pin.sym} 1400 1030 0 0 {name=l116 lab=o1n}
T {CMFB amplifier: 5 uA tails, 30 kOhm degeneration: enough DC gain to hold the output common mode within 45 mV of vcm1 at slow} 0 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MTA l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l117 lab=tcma}
C {lab_pin.sym} -20 1200 0 0 {name=l118 lab=ib1}
C {lab_pin.sym} 20 1170 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MTB l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l121 lab=tcmb}
C {lab_pin.sym} 180 1200 0 0 {name=l122 lab=ib1}
C {lab_pin.sym} 220 1170 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RDEG w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l125 lab=tcma}
C {lab_pin.sym} 400 1230 0 0 {name=l126 lab=tcmb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MA l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l127 lab=cma}
C {lab_pin.sym} 580 1200 0 0 {name=l128 lab=vcms}
C {lab_pin.sym} 620 1170 0 0 {name=l129 lab=tcma}
C {lab_pin.sym} 620 1200 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MB l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l131 lab=cmb}
C {lab_pin.sym} 780 1200 0 0 {name=l132 lab=vcm1}
C {lab_pin.sym} 820 1170 0 0 {name=l133 lab=tcmb}
C {lab_pin.sym} 820 1200 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MC l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l135 lab=cma}
C {lab_pin.sym} 580 1400 0 0 {name=l136 lab=cma}
C {lab_pin.sym} 620 1430 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MD l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l139 lab=cmb}
C {lab_pin.sym} 780 1400 0 0 {name=l140 lab=cmb}
C {lab_pin.sym} 820 1430 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MN l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l143 lab=vcp}
C {lab_pin.sym} 980 1400 0 0 {name=l144 lab=cma}
C {lab_pin.sym} 1020 1430 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l146 lab=vss}
T {M7 M8 at 3.3x} 1200 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPD l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l147 lab=vcp}
C {lab_pin.sym} 1180 1200 0 0 {name=l148 lab=vcp}
C {lab_pin.sym} 1220 1170 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l150 lab=vdd}
T {start-up pull-downs: off near the output common mode, they win over M7 M8 once the sensed common mode nears vdd, so the state with a starved pair cannot hold} 1400 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MSU1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l301 lab=o1p}
C {lab_pin.sym} 1380 1200 0 0 {name=l302 lab=vcms}
C {lab_pin.sym} 1420 1230 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MSU2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l305 lab=o1n}
C {lab_pin.sym} 1580 1200 0 0 {name=l306 lab=vcms}
C {lab_pin.sym} 1620 1230 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l308 lab=vss}
