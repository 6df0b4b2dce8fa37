v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=gp}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=gn}
C {opin.sym} -400 -120 0 0 {name=p5 lab=op}
C {opin.sym} -400 -100 0 0 {name=p6 lab=on}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=ib2}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=vcm2}
T {reference diode, 2 uA from ib2} 0 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MBD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib2}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {tail 10 uA} 200 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MT l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib2}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {pair in thick oxide, 80u x 0.5u: no gate current for fb2's pseudo-resistors to carry; body on the tail} 400 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M2 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=tail}
T {loads 5 uA, diode for CM through RL} 0 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=ML1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=dcm}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=ML2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=dcm}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RL1 w=0.5u l=3850u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 400 230 0 0 {name=l26 lab=dcm}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RL2 w=0.5u l=3850u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 600 230 0 0 {name=l28 lab=dcm}
T {second stage 10 uA into 2 pF} 0 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l29 lab=op}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 20 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M6 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l33 lab=on}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M7 l=2u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l37 lab=op}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 420 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M8 l=2u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l41 lab=on}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=vcp}
C {lab_pin.sym} 620 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=vdd}
T {1 uA pull-downs for start from a starved pair} 800 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MW1 l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l45 lab=op}
C {lab_pin.sym} 780 400 0 0 {name=l46 lab=vbw}
C {lab_pin.sym} 820 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MW2 l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l49 lab=on}
C {lab_pin.sym} 980 400 0 0 {name=l50 lab=vbw}
C {lab_pin.sym} 1020 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MBW1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l53 lab=vbw}
C {lab_pin.sym} 1180 400 0 0 {name=l54 lab=ib2}
C {lab_pin.sym} 1220 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MBW2 l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l57 lab=vbw}
C {lab_pin.sym} 1380 400 0 0 {name=l58 lab=vbw}
C {lab_pin.sym} 1420 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l60 lab=vss}
T {Miller: unity-gain stable into 2 pF, Rz gives a left-half-plane zero} 0 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RZ1 w=0.5u l=45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l61 lab=op}
C {lab_pin.sym} 0 630 0 0 {name=l62 lab=z1}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CC1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l63 lab=d1}
C {lab_pin.sym} 200 630 0 0 {name=l64 lab=z1}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RZ2 w=0.5u l=45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l65 lab=on}
C {lab_pin.sym} 400 630 0 0 {name=l66 lab=z2}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CC2 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l67 lab=d2}
C {lab_pin.sym} 600 630 0 0 {name=l68 lab=z2}
T {CM sense 2 MOhm with lead caps} 800 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RS1 w=0.5u l=3850u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l69 lab=op}
C {lab_pin.sym} 800 630 0 0 {name=l70 lab=vcms}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RS2 w=0.5u l=3850u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l71 lab=on}
C {lab_pin.sym} 1000 630 0 0 {name=l72 lab=vcms}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CS1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l73 lab=vcms}
C {lab_pin.sym} 1200 630 0 0 {name=l74 lab=op}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CS2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l75 lab=vcms}
C {lab_pin.sym} 1400 630 0 0 {name=l76 lab=on}
T {CMFB amplifier: 2 uA tails, 60 kOhm degeneration} 0 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MTA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l77 lab=tcma}
C {lab_pin.sym} -20 800 0 0 {name=l78 lab=ib2}
C {lab_pin.sym} 20 770 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MTB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l81 lab=tcmb}
C {lab_pin.sym} 180 800 0 0 {name=l82 lab=ib2}
C {lab_pin.sym} 220 770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RDEG w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l85 lab=tcma}
C {lab_pin.sym} 400 830 0 0 {name=l86 lab=tcmb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l87 lab=cma}
C {lab_pin.sym} 580 800 0 0 {name=l88 lab=vcms}
C {lab_pin.sym} 620 770 0 0 {name=l89 lab=tcma}
C {lab_pin.sym} 620 800 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l91 lab=cmb}
C {lab_pin.sym} 780 800 0 0 {name=l92 lab=vcm2}
C {lab_pin.sym} 820 770 0 0 {name=l93 lab=tcmb}
C {lab_pin.sym} 820 800 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l95 lab=cma}
C {lab_pin.sym} 580 1000 0 0 {name=l96 lab=cma}
C {lab_pin.sym} 620 1030 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MD l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l99 lab=cmb}
C {lab_pin.sym} 780 1000 0 0 {name=l100 lab=cmb}
C {lab_pin.sym} 820 1030 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l103 lab=vcp}
C {lab_pin.sym} 980 1000 0 0 {name=l104 lab=cma}
C {lab_pin.sym} 1020 1030 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l106 lab=vss}
T {M7 M8 at 5.5x: 11 uA at balance} 1200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l107 lab=vcp}
C {lab_pin.sym} 1180 800 0 0 {name=l108 lab=vcp}
C {lab_pin.sym} 1220 770 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l110 lab=vdd}
T {start-up pull-downs: off near the output common mode, they win over M7 M8 once the sensed common mode nears vdd, so the state with a starved pair cannot hold} 1400 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MSU1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l301 lab=op}
C {lab_pin.sym} 1380 1200 0 0 {name=l302 lab=vcms}
C {lab_pin.sym} 1420 1230 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MSU2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l305 lab=on}
C {lab_pin.sym} 1580 1200 0 0 {name=l306 lab=vcms}
C {lab_pin.sym} 1620 1230 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l308 lab=vss}
T {ESTIMATED WIRE LOADS AND MIM BOTTOM PLATES} 0 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l111 lab=gp}
C {lab_pin.sym} 0 1230 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 1170 0 0 {name=l113 lab=gn}
C {lab_pin.sym} 100 1230 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW3 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l115 lab=z1}
C {lab_pin.sym} 200 1230 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW4 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l117 lab=z2}
C {lab_pin.sym} 300 1230 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l119 lab=op}
C {lab_pin.sym} 400 1230 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1200 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l121 lab=on}
C {lab_pin.sym} 500 1230 0 0 {name=l122 lab=vss}
