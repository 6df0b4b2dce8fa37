v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -240 0 0 {name=p4 lab=ib1}
C {opin.sym} -400 -220 0 0 {name=p5 lab=ib2}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vcm1}
C {opin.sym} -400 -180 0 0 {name=p7 lab=vcm2}
C {opin.sym} -400 -160 0 0 {name=p8 lab=vpr1}
C {opin.sym} -400 -150 0 0 {name=p10 lab=vprn}
C {opin.sym} -400 -140 0 0 {name=p9 lab=rdy}
T {POWER-DOWN} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPDN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {inv_1 size} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MPDP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vdd}
T {inv_1 size} 400 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MOFFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 700 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=vss}
T {core off} 740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MOFFP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1040 0 0 0 {name=l16 lab=vdd}
T {core off} 1080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MOFFC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l17 lab=vc}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vss}
T {cascode bias off} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 160 0 0 {name=MOFFR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l21 lab=nr}
C {lab_pin.sym} 320 160 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 360 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 360 160 0 0 {name=l24 lab=vss}
T {sinks off} 400 140 0 0 0.2 0.2 {}
T {CORE} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=8u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
T {unit W/L 1, 2u fingers} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 400 0 0 {name=M1C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 320 400 0 0 {name=l30 lab=vc}
C {lab_pin.sym} 360 430 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 360 400 0 0 {name=l32 lab=vss}
T {cascode, Vds as leg A} 400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 400 0 0 {name=M2 l=8u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l33 lab=n2}
C {lab_pin.sym} 660 400 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 700 430 0 0 {name=l35 lab=ns}
C {lab_pin.sym} 700 400 0 0 {name=l36 lab=vss}
T {K = 4} 740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 400 0 0 {name=M2C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 1000 400 0 0 {name=l38 lab=vc}
C {lab_pin.sym} 1040 430 0 0 {name=l39 lab=n2}
C {lab_pin.sym} 1040 400 0 0 {name=l40 lab=vss}
T {cascode, supply rejection} 1080 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=M3 l=8u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l41 lab=pb}
C {lab_pin.sym} -20 560 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 560 0 0 {name=l44 lab=vdd}
T {mirror 1:1, 1 uA} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 560 0 0 {name=M4 l=8u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 590 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 320 560 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 360 530 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 360 560 0 0 {name=l48 lab=vdd}
T {mirror 1:1} 400 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 560 0 0 {name=R1 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 530 0 0 {name=l49 lab=ns}
C {lab_pin.sym} 680 590 0 0 {name=l50 lab=r1}
T {8 units 58k, 1 uA} 720 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 560 0 0 {name=R2 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 530 0 0 {name=l51 lab=r1}
C {lab_pin.sym} 1020 590 0 0 {name=l52 lab=r2}
T {8 units 58k, 1 uA} 1060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R3 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l53 lab=r2}
C {lab_pin.sym} 0 750 0 0 {name=l54 lab=r3}
T {8 units 58k, 1 uA} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 720 0 0 {name=R4 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 690 0 0 {name=l55 lab=r3}
C {lab_pin.sym} 340 750 0 0 {name=l56 lab=r4}
T {8 units 58k, 1 uA} 380 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 720 0 0 {name=R5 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 690 0 0 {name=l57 lab=r4}
C {lab_pin.sym} 680 750 0 0 {name=l58 lab=r5}
T {8 units 58k, 1 uA} 720 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 720 0 0 {name=R6 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 690 0 0 {name=l59 lab=r5}
C {lab_pin.sym} 1020 750 0 0 {name=l60 lab=r6}
T {8 units 58k, 1 uA} 1060 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R7 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=l61 lab=r6}
C {lab_pin.sym} 0 910 0 0 {name=l62 lab=r7}
T {8 units 58k, 1 uA} 40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 880 0 0 {name=R8 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 850 0 0 {name=l63 lab=r7}
C {lab_pin.sym} 340 910 0 0 {name=l64 lab=vss}
T {8 units 58k, 1 uA} 380 860 0 0 0.2 0.2 {}
T {START-UP} -60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MT1 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l65 lab=x}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 20 970 0 0 {name=l67 lab=s1}
C {lab_pin.sym} 20 1000 0 0 {name=l68 lab=vdd}
T {trickle 40 nA, restart} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1000 0 0 {name=MT2 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1030 0 0 {name=l69 lab=s1}
C {lab_pin.sym} 320 1000 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 360 970 0 0 {name=l71 lab=s2}
C {lab_pin.sym} 360 1000 0 0 {name=l72 lab=vdd}
T {trickle 40 nA, restart} 400 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1000 0 0 {name=MT3 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1030 0 0 {name=l73 lab=s2}
C {lab_pin.sym} 660 1000 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 700 970 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 700 1000 0 0 {name=l76 lab=vdd}
T {trickle 40 nA, restart} 740 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 1000 0 0 {name=CX model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1020 1030 0 0 {name=l78 lab=x}
T {ramp lifts x, 0.2 pF} 1060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MSENSE l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l79 lab=x}
C {lab_pin.sym} -20 1160 0 0 {name=l80 lab=nb}
C {lab_pin.sym} 20 1190 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 20 1160 0 0 {name=l82 lab=vss}
T {core copy 1:1 clears x} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1160 0 0 {name=MPRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1190 0 0 {name=l83 lab=x}
C {lab_pin.sym} 320 1160 0 0 {name=l84 lab=pdb}
C {lab_pin.sym} 360 1130 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 360 1160 0 0 {name=l86 lab=vdd}
T {x high in pd} 400 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1160 0 0 {name=MKICK l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1130 0 0 {name=l87 lab=pb}
C {lab_pin.sym} 660 1160 0 0 {name=l88 lab=x}
C {lab_pin.sym} 700 1190 0 0 {name=l89 lab=ks}
C {lab_pin.sym} 700 1160 0 0 {name=l90 lab=vss}
T {kick, 1 uA at most} 740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1160 0 0 {name=MHOLD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1130 0 0 {name=l91 lab=pr}
C {lab_pin.sym} 1000 1160 0 0 {name=l92 lab=x}
C {lab_pin.sym} 1040 1190 0 0 {name=l93 lab=ks}
C {lab_pin.sym} 1040 1160 0 0 {name=l94 lab=vss}
T {rdy low while x high} 1080 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l95 lab=ks}
C {lab_pin.sym} -20 1320 0 0 {name=l96 lab=pdb}
C {lab_pin.sym} 20 1350 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 1320 0 0 {name=l98 lab=vss}
T {kick off in pd} 60 1300 0 0 0.2 0.2 {}
T {CASCODE BIAS AND OUTPUTS} -60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M5 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l99 lab=vc}
C {lab_pin.sym} -20 1500 0 0 {name=l100 lab=pb}
C {lab_pin.sym} 20 1470 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l102 lab=vdd}
T {mirror 1:0.5} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1500 0 0 {name=MVC l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1470 0 0 {name=l103 lab=vc}
C {lab_pin.sym} 320 1500 0 0 {name=l104 lab=vc}
C {lab_pin.sym} 360 1530 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 360 1500 0 0 {name=l106 lab=vss}
T {vc = Vgs + 0.25 V} 400 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1500 0 0 {name=M6 l=8u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1530 0 0 {name=l107 lab=nr}
C {lab_pin.sym} 660 1500 0 0 {name=l108 lab=pb}
C {lab_pin.sym} 700 1470 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 700 1500 0 0 {name=l110 lab=vdd}
T {mirror 1:1} 740 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1500 0 0 {name=MRC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1470 0 0 {name=l111 lab=nr}
C {lab_pin.sym} 1000 1500 0 0 {name=l112 lab=vc}
C {lab_pin.sym} 1040 1530 0 0 {name=l113 lab=dr}
C {lab_pin.sym} 1040 1500 0 0 {name=l114 lab=vss}
T {cascode as MC1} 1080 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MR l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l115 lab=dr}
C {lab_pin.sym} -20 1660 0 0 {name=l116 lab=nr}
C {lab_pin.sym} 20 1690 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 20 1660 0 0 {name=l118 lab=vss}
T {output reference, 1 uA} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1660 0 0 {name=MO1 l=4u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1630 0 0 {name=l119 lab=d1}
C {lab_pin.sym} 320 1660 0 0 {name=l120 lab=nr}
C {lab_pin.sym} 360 1690 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 360 1660 0 0 {name=l122 lab=vss}
T {mirror 1:5, 5 uA} 400 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1660 0 0 {name=MC1 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1630 0 0 {name=l123 lab=ib1}
C {lab_pin.sym} 660 1660 0 0 {name=l124 lab=vc}
C {lab_pin.sym} 700 1690 0 0 {name=l125 lab=d1}
C {lab_pin.sym} 700 1660 0 0 {name=l126 lab=vss}
T {cascode, flat from 0.4 V} 740 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1660 0 0 {name=MO2 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1630 0 0 {name=l127 lab=d2}
C {lab_pin.sym} 1000 1660 0 0 {name=l128 lab=nr}
C {lab_pin.sym} 1040 1690 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1040 1660 0 0 {name=l130 lab=vss}
T {mirror 1:2, 2 uA} 1080 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MC2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l131 lab=ib2}
C {lab_pin.sym} -20 1820 0 0 {name=l132 lab=vc}
C {lab_pin.sym} 20 1850 0 0 {name=l133 lab=d2}
C {lab_pin.sym} 20 1820 0 0 {name=l134 lab=vss}
T {cascode, flat from 0.4 V} 60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 1820 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 340 1790 0 0 {name=l135 lab=ib1}
C {lab_pin.sym} 340 1850 0 0 {name=l136 lab=vss}
T {route to OTA1} 380 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 1820 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 680 1790 0 0 {name=l137 lab=ib2}
C {lab_pin.sym} 680 1850 0 0 {name=l138 lab=vss}
T {route to OTA2} 720 1800 0 0 0.2 0.2 {}
T {COMMON-MODE DIVIDER} -60 1990 0 0 0.2 0.2 {}
T {vcm1 and vcm2 at 3/12 of vdd (0.27 V at 1.08 V): the thick-oxide pairs need 0.64 V of Vsg at slow above their inputs} -60 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MSW l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l139 lab=top}
C {lab_pin.sym} -20 2100 0 0 {name=l140 lab=pd}
C {lab_pin.sym} 20 2070 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l142 lab=vdd}
T {switch, Ron 0.3% of R} 60 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 2100 0 0 {name=RD12 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 2070 0 0 {name=l143 lab=top}
C {lab_pin.sym} 340 2130 0 0 {name=l144 lab=t11}
T {unit 100k, 1 uA} 380 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 2100 0 0 {name=RD11 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 2070 0 0 {name=l145 lab=t11}
C {lab_pin.sym} 680 2130 0 0 {name=l146 lab=t10}
T {unit 100k, 1 uA} 720 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 2100 0 0 {name=RD10 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 2070 0 0 {name=l147 lab=t10}
C {lab_pin.sym} 1020 2130 0 0 {name=l148 lab=t9}
T {unit 100k, 1 uA} 1060 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2260 0 0 {name=RD9 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2230 0 0 {name=l149 lab=t9}
C {lab_pin.sym} 0 2290 0 0 {name=l150 lab=t8}
T {unit 100k, 1 uA} 40 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 2260 0 0 {name=RD8 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 2230 0 0 {name=l151 lab=t8}
C {lab_pin.sym} 340 2290 0 0 {name=l152 lab=t7}
T {unit 100k, 1 uA} 380 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 2260 0 0 {name=RD7 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 2230 0 0 {name=l153 lab=t7}
C {lab_pin.sym} 680 2290 0 0 {name=l154 lab=t6}
T {unit 100k, 1 uA} 720 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 2260 0 0 {name=RD6 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 2230 0 0 {name=l155 lab=t6}
C {lab_pin.sym} 1020 2290 0 0 {name=l156 lab=t5}
T {unit 100k, 1 uA} 1060 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2420 0 0 {name=RD5 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2390 0 0 {name=l157 lab=t5}
C {lab_pin.sym} 0 2450 0 0 {name=l158 lab=t4}
T {unit 100k, 1 uA} 40 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 2420 0 0 {name=RD4 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 2390 0 0 {name=l159 lab=t4}
C {lab_pin.sym} 340 2450 0 0 {name=l160 lab=vcm1}
T {unit 100k, 1 uA} 380 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 2420 0 0 {name=RD3 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 2390 0 0 {name=l161 lab=vcm1}
C {lab_pin.sym} 680 2450 0 0 {name=l162 lab=t2}
T {unit 100k, 1 uA} 720 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 2420 0 0 {name=RD2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 2390 0 0 {name=l163 lab=t2}
C {lab_pin.sym} 1020 2450 0 0 {name=l164 lab=t1}
T {unit 100k, 1 uA} 1060 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2580 0 0 {name=RD1 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2550 0 0 {name=l165 lab=t1}
C {lab_pin.sym} 0 2610 0 0 {name=l166 lab=vss}
T {unit 100k, 1 uA} 40 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 2580 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 340 2550 0 0 {name=l167 lab=vcm1}
C {lab_pin.sym} 340 2610 0 0 {name=l168 lab=vss}
T {route to core} 380 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 2580 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 680 2550 0 0 {name=l169 lab=vcm2}
C {lab_pin.sym} 680 2610 0 0 {name=l170 lab=vss}
T {route to OTA2} 720 2560 0 0 0.2 0.2 {}
T {PSEUDO-RESISTOR REPLICA} -60 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MQ1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l171 lab=vpr1}
C {lab_pin.sym} -20 2800 0 0 {name=l172 lab=nr}
C {lab_pin.sym} 20 2830 0 0 {name=l173 lab=q1}
C {lab_pin.sym} 20 2800 0 0 {name=l174 lab=vss}
T {stack 1:100, 10 nA} 60 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2800 0 0 {name=MQ2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2770 0 0 {name=l175 lab=q1}
C {lab_pin.sym} 320 2800 0 0 {name=l176 lab=nr}
C {lab_pin.sym} 360 2830 0 0 {name=l177 lab=q2}
C {lab_pin.sym} 360 2800 0 0 {name=l178 lab=vss}
T {stack 1:100, 10 nA} 400 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2800 0 0 {name=MQ3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2770 0 0 {name=l179 lab=q2}
C {lab_pin.sym} 660 2800 0 0 {name=l180 lab=nr}
C {lab_pin.sym} 700 2830 0 0 {name=l181 lab=q3}
C {lab_pin.sym} 700 2800 0 0 {name=l182 lab=vss}
T {stack 1:100, 10 nA} 740 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2800 0 0 {name=MQ4 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2770 0 0 {name=l183 lab=q3}
C {lab_pin.sym} 1000 2800 0 0 {name=l184 lab=nr}
C {lab_pin.sym} 1040 2830 0 0 {name=l185 lab=q4}
C {lab_pin.sym} 1040 2800 0 0 {name=l186 lab=vss}
T {stack 1:100, 10 nA} 1080 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2960 0 0 {name=MQ5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 0 {name=l187 lab=q4}
C {lab_pin.sym} -20 2960 0 0 {name=l188 lab=nr}
C {lab_pin.sym} 20 2990 0 0 {name=l189 lab=q5}
C {lab_pin.sym} 20 2960 0 0 {name=l190 lab=vss}
T {stack 1:100, 10 nA} 60 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2960 0 0 {name=MQ6 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2930 0 0 {name=l191 lab=q5}
C {lab_pin.sym} 320 2960 0 0 {name=l192 lab=nr}
C {lab_pin.sym} 360 2990 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 360 2960 0 0 {name=l194 lab=vss}
T {stack 1:100, 10 nA} 400 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2960 0 0 {name=MREP l=2u w=0.6u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2990 0 0 {name=l195 lab=vpr1}
C {lab_pin.sym} 660 2960 0 0 {name=l196 lab=vpr1}
C {lab_pin.sym} 700 2930 0 0 {name=l197 lab=vcm1}
C {lab_pin.sym} 700 2960 0 0 {name=l198 lab=vcm1}
T {PMOS PR replica: 100 copies of fb1's device, body at vcm1 as there, so the PR carries 1/100 of 8 nA} 740 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 2960 0 0 {name=CPR model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2930 0 0 {name=l199 lab=vpr1}
C {lab_pin.sym} 1020 2990 0 0 {name=l200 lab=vss}
T {holds vpr1, 0.2 pF} 1060 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3120 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 3090 0 0 {name=l201 lab=vpr1}
C {lab_pin.sym} 0 3150 0 0 {name=l202 lab=vss}
T {route to fb1} 40 3100 0 0 0.2 0.2 {}
T {READY} -60 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MA l=8u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l203 lab=ca}
C {lab_pin.sym} -20 3300 0 0 {name=l204 lab=nb}
C {lab_pin.sym} 20 3330 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 20 3300 0 0 {name=l206 lab=vss}
T {leg A, copy of M1} 60 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 3300 0 0 {name=MAC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 3270 0 0 {name=l207 lab=cs}
C {lab_pin.sym} 320 3300 0 0 {name=l208 lab=vc}
C {lab_pin.sym} 360 3330 0 0 {name=l209 lab=ca}
C {lab_pin.sym} 360 3300 0 0 {name=l210 lab=vss}
T {cascode, Vds as M1} 400 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3300 0 0 {name=MAS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3270 0 0 {name=l211 lab=c}
C {lab_pin.sym} 660 3300 0 0 {name=l212 lab=t8}
C {lab_pin.sym} 700 3330 0 0 {name=l213 lab=cs}
C {lab_pin.sym} 700 3300 0 0 {name=l214 lab=vss}
T {open below 2/3 vdd: c stays high at a low supply} 740 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 3300 0 0 {name=MB l=8u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 3270 0 0 {name=l215 lab=cb}
C {lab_pin.sym} 1000 3300 0 0 {name=l216 lab=nb}
C {lab_pin.sym} 1040 3330 0 0 {name=l217 lab=rs}
C {lab_pin.sym} 1040 3300 0 0 {name=l218 lab=vss}
T {leg B, K = 2} 1080 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3460 0 0 {name=MBC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3430 0 0 {name=l219 lab=pr}
C {lab_pin.sym} -20 3460 0 0 {name=l220 lab=vc}
C {lab_pin.sym} 20 3490 0 0 {name=l221 lab=cb}
C {lab_pin.sym} 20 3460 0 0 {name=l222 lab=vss}
T {cascode, Vds as M2} 60 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 3460 0 0 {name=MPR l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 3490 0 0 {name=l223 lab=pr}
C {lab_pin.sym} 320 3460 0 0 {name=l224 lab=pr}
C {lab_pin.sym} 360 3430 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 360 3460 0 0 {name=l226 lab=vdd}
T {mirror 1:1, low Vsg} 400 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3460 0 0 {name=MPC l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3490 0 0 {name=l227 lab=c}
C {lab_pin.sym} 660 3460 0 0 {name=l228 lab=pr}
C {lab_pin.sym} 700 3430 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 700 3460 0 0 {name=l230 lab=vdd}
T {mirror 1:1} 740 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 3460 0 0 {name=RB1 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 3430 0 0 {name=l231 lab=rs}
C {lab_pin.sym} 1020 3490 0 0 {name=l232 lab=u1}
T {5 units = R / 1.6, trip 80%} 1060 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3620 0 0 {name=RB2 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3590 0 0 {name=l233 lab=u1}
C {lab_pin.sym} 0 3650 0 0 {name=l234 lab=u2}
T {5 units = R / 1.6, trip 80%} 40 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 3620 0 0 {name=RB3 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 3590 0 0 {name=l235 lab=u2}
C {lab_pin.sym} 340 3650 0 0 {name=l236 lab=u3}
T {5 units = R / 1.6, trip 80%} 380 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 3620 0 0 {name=RB4 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 3590 0 0 {name=l237 lab=u3}
C {lab_pin.sym} 680 3650 0 0 {name=l238 lab=u4}
T {5 units = R / 1.6, trip 80%} 720 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 3620 0 0 {name=RB5 w=1e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 3590 0 0 {name=l239 lab=u4}
C {lab_pin.sym} 1020 3650 0 0 {name=l240 lab=vss}
T {5 units = R / 1.6, trip 80%} 1060 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3780 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 0 {name=l241 lab=c}
C {lab_pin.sym} -20 3780 0 0 {name=l242 lab=pdb}
C {lab_pin.sym} 20 3750 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 20 3780 0 0 {name=l244 lab=vdd}
T {rdy low in pd} 60 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 3780 0 0 {name=CC model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 3750 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 340 3810 0 0 {name=l246 lab=c}
T {no rdy glitch at release} 380 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3780 0 0 {name=MRDYN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3750 0 0 {name=l247 lab=rdy}
C {lab_pin.sym} 660 3780 0 0 {name=l248 lab=c}
C {lab_pin.sym} 700 3810 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 700 3780 0 0 {name=l250 lab=vss}
T {rdy = NOR(c, kn), nor2_1 sizes} 740 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 3780 0 0 {name=MRDYP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 3810 0 0 {name=l251 lab=rm}
C {lab_pin.sym} 1000 3780 0 0 {name=l252 lab=c}
C {lab_pin.sym} 1040 3750 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 1040 3780 0 0 {name=l254 lab=vdd}
T {series pair with MRDYQ} 1080 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3940 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3910 0 0 {name=l255 lab=rdy}
C {lab_pin.sym} 0 3970 0 0 {name=l256 lab=vss}
T {route to logic} 40 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 3940 0 0 {name=MRDYK l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 3910 0 0 {name=l801 lab=rdy}
C {lab_pin.sym} 320 3940 0 0 {name=l802 lab=kn}
C {lab_pin.sym} 360 3970 0 0 {name=l803 lab=vss}
C {lab_pin.sym} 360 3940 0 0 {name=l804 lab=vss}
T {rdy low while the supply check says low; a gate input, so kn's edge reaches no current leg} 400 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3940 0 0 {name=MRDYQ l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3910 0 0 {name=l805 lab=rm}
C {lab_pin.sym} 660 3940 0 0 {name=l806 lab=kn}
C {lab_pin.sym} 700 3970 0 0 {name=l807 lab=rdy}
C {lab_pin.sym} 700 3940 0 0 {name=l808 lab=vdd}
T {series pair with MRDYP} 740 3920 0 0 0.2 0.2 {}
T {vcm2 filtered from vcm1; holds while settle1 loads vcm1} 1400 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2100 0 0 {name=RVC2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2070 0 0 {name=l401 lab=vcm1}
C {lab_pin.sym} 1400 2130 0 0 {name=l402 lab=vcm2}
T {decoupling 1 pF: the settle T-network's 4.5 kOhm shunts load vcm1} 1400 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2260 0 0 {name=CD1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2230 0 0 {name=l403 lab=vcm1}
C {lab_pin.sym} 1400 2290 0 0 {name=l404 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 2260 0 0 {name=CD2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 2230 0 0 {name=l405 lab=vcm2}
C {lab_pin.sym} 1700 2290 0 0 {name=l406 lab=vss}
T {NMOS PR REPLICA} 1400 2690 0 0 0.2 0.2 {}
T {PMOS stack 1:120 from pb, 8 nA} 1400 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2800 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2770 0 0 {name=l410 lab=vdd}
C {lab_pin.sym} 1380 2800 0 0 {name=l411 lab=pb}
C {lab_pin.sym} 1420 2830 0 0 {name=l412 lab=s1n}
C {lab_pin.sym} 1420 2800 0 0 {name=l413 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2800 0 0 {name=MS2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2770 0 0 {name=l414 lab=s1n}
C {lab_pin.sym} 1680 2800 0 0 {name=l415 lab=pb}
C {lab_pin.sym} 1720 2830 0 0 {name=l416 lab=s2n}
C {lab_pin.sym} 1720 2800 0 0 {name=l417 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2800 0 0 {name=MS3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l418 lab=s2n}
C {lab_pin.sym} 1980 2800 0 0 {name=l419 lab=pb}
C {lab_pin.sym} 2020 2830 0 0 {name=l420 lab=s3n}
C {lab_pin.sym} 2020 2800 0 0 {name=l421 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2960 0 0 {name=MS4 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2930 0 0 {name=l422 lab=s3n}
C {lab_pin.sym} 1380 2960 0 0 {name=l423 lab=pb}
C {lab_pin.sym} 1420 2990 0 0 {name=l424 lab=s4n}
C {lab_pin.sym} 1420 2960 0 0 {name=l425 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2960 0 0 {name=MS5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2930 0 0 {name=l426 lab=s4n}
C {lab_pin.sym} 1680 2960 0 0 {name=l427 lab=pb}
C {lab_pin.sym} 1720 2990 0 0 {name=l428 lab=s5n}
C {lab_pin.sym} 1720 2960 0 0 {name=l429 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2960 0 0 {name=MS6 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2930 0 0 {name=l430 lab=s5n}
C {lab_pin.sym} 1980 2960 0 0 {name=l431 lab=pb}
C {lab_pin.sym} 2020 2990 0 0 {name=l432 lab=vprn}
C {lab_pin.sym} 2020 2960 0 0 {name=l433 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3120 0 0 {name=MREPN l=4u w=0.15u ng=1 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3090 0 0 {name=l440 lab=vprn}
C {lab_pin.sym} 1380 3120 0 0 {name=l441 lab=vprn}
C {lab_pin.sym} 1420 3150 0 0 {name=l442 lab=vcm1}
C {lab_pin.sym} 1420 3120 0 0 {name=l443 lab=vss}
T {NMOS PR replica: 100 copies of fb1's device; its 8 nA into vcm1 offsets the PMOS replica's 8 nA out} 1460 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 3120 0 0 {name=CPRN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 3090 0 0 {name=l444 lab=vprn}
C {lab_pin.sym} 1700 3150 0 0 {name=l445 lab=vss}
T {SUPPLY CHECK} -60 4040 0 0 0.2 0.2 {}
T {rdy waits for vdd near 1.04 V: Vbe plus a PTAT drop, so the trip moves only -0.5 mV/K and not with process; the thick-oxide pairs need 0.99 V at slow} -60 4060 0 0 0.2 0.2 {}
T {kn acts only on the output gate (rdy = NOR(c, kn)), never on a current leg: gating leg A with it stopped ngspice at the trip with timestep too small} -60 4080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4160 0 0 {name=MSK l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l601 lab=vdd}
C {lab_pin.sym} -20 4160 0 0 {name=l602 lab=pd}
C {lab_pin.sym} 20 4190 0 0 {name=l603 lab=vk}
C {lab_pin.sym} 20 4160 0 0 {name=l604 lab=vdd}
T {switch, 1 mV at 1 uA} 40 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 340 4160 0 0 {name=QA model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 360 4130 0 0 {name=l605 lab=ea}
C {lab_pin.sym} 320 4160 0 0 {name=l606 lab=vss}
C {lab_pin.sym} 360 4190 0 0 {name=l607 lab=vss}
T {Vbe, unit 1u x 2u} 380 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 680 4160 0 0 {name=QB model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=8}
C {lab_pin.sym} 700 4130 0 0 {name=l608 lab=eb}
C {lab_pin.sym} 660 4160 0 0 {name=l609 lab=vss}
C {lab_pin.sym} 700 4190 0 0 {name=l610 lab=vss}
T {8 units: dVbe = VT ln 8} 720 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 4160 0 0 {name=RKA1 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 4130 0 0 {name=l611 lab=vk}
C {lab_pin.sym} 1020 4190 0 0 {name=l612 lab=ka1}
T {unit 100k} 1060 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4320 0 0 {name=RKA2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4290 0 0 {name=l613 lab=ka1}
C {lab_pin.sym} 0 4350 0 0 {name=l614 lab=ka2}
T {unit 100k} 40 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 4320 0 0 {name=RKA3 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 4290 0 0 {name=l615 lab=ka2}
C {lab_pin.sym} 340 4350 0 0 {name=l616 lab=ka3}
T {unit 100k} 380 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 4320 0 0 {name=RKA4 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 4290 0 0 {name=l617 lab=ka3}
C {lab_pin.sym} 680 4350 0 0 {name=l618 lab=ka4}
T {unit 100k} 720 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 4320 0 0 {name=RKA5 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 4290 0 0 {name=l619 lab=ka4}
C {lab_pin.sym} 1020 4350 0 0 {name=l620 lab=ka5}
T {unit 100k} 1060 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4480 0 0 {name=RKA6 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4450 0 0 {name=l621 lab=ka5}
C {lab_pin.sym} 0 4510 0 0 {name=l622 lab=ka6}
T {unit 100k} 40 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 4480 0 0 {name=RKA7 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 4450 0 0 {name=l623 lab=ka6}
C {lab_pin.sym} 340 4510 0 0 {name=l624 lab=ka7}
T {unit 100k} 380 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 4480 0 0 {name=RKA8 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 4450 0 0 {name=l625 lab=ka7}
C {lab_pin.sym} 680 4510 0 0 {name=l626 lab=ka8}
T {unit 100k} 720 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 4480 0 0 {name=RKA9 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 4450 0 0 {name=l627 lab=ka8}
C {lab_pin.sym} 1020 4510 0 0 {name=l628 lab=ka9}
T {unit 100k} 1060 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4640 0 0 {name=RKA10 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4610 0 0 {name=l629 lab=ka9}
C {lab_pin.sym} 0 4670 0 0 {name=l630 lab=ka10}
T {unit 100k} 40 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 4640 0 0 {name=RKA11 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 4610 0 0 {name=l631 lab=ka10}
C {lab_pin.sym} 340 4670 0 0 {name=l632 lab=ka11}
T {unit 100k} 380 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 4640 0 0 {name=RKA12 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 4610 0 0 {name=l633 lab=ka11}
C {lab_pin.sym} 680 4670 0 0 {name=l634 lab=ea}
T {0.3 unit: centres the trip; startup bench on the schematic, 1 ms ramp: 1.054 V slow, 1.040 V tt, 1.016 V fast} 720 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 4640 0 0 {name=RKH w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 4610 0 0 {name=l635 lab=vk}
C {lab_pin.sym} 1020 4670 0 0 {name=l636 lab=bh}
T {hysteresis, 5 mV} 1060 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=MKH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 0 {name=l637 lab=vk}
C {lab_pin.sym} -20 4800 0 0 {name=l638 lab=kn}
C {lab_pin.sym} 20 4830 0 0 {name=l639 lab=bh}
C {lab_pin.sym} 20 4800 0 0 {name=l640 lab=vdd}
T {shorts RKH once vdd is up} 40 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 4800 0 0 {name=RKB1 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 4770 0 0 {name=l641 lab=bh}
C {lab_pin.sym} 340 4830 0 0 {name=l642 lab=kb1}
T {unit 100k, as RKA} 380 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 4800 0 0 {name=RKB2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 4770 0 0 {name=l643 lab=kb1}
C {lab_pin.sym} 680 4830 0 0 {name=l644 lab=kb2}
T {unit 100k, as RKA} 720 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 4800 0 0 {name=RKB3 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 4770 0 0 {name=l645 lab=kb2}
C {lab_pin.sym} 1020 4830 0 0 {name=l646 lab=kb3}
T {unit 100k, as RKA} 1060 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4960 0 0 {name=RKB4 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4930 0 0 {name=l647 lab=kb3}
C {lab_pin.sym} 0 4990 0 0 {name=l648 lab=kb4}
T {unit 100k, as RKA} 40 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 4960 0 0 {name=RKB5 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 4930 0 0 {name=l649 lab=kb4}
C {lab_pin.sym} 340 4990 0 0 {name=l650 lab=kb5}
T {unit 100k, as RKA} 380 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 4960 0 0 {name=RKB6 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 4930 0 0 {name=l651 lab=kb5}
C {lab_pin.sym} 680 4990 0 0 {name=l652 lab=kb6}
T {unit 100k, as RKA} 720 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 4960 0 0 {name=RKB7 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 4930 0 0 {name=l653 lab=kb6}
C {lab_pin.sym} 1020 4990 0 0 {name=l654 lab=kb7}
T {unit 100k, as RKA} 1060 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5120 0 0 {name=RKB8 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5090 0 0 {name=l655 lab=kb7}
C {lab_pin.sym} 0 5150 0 0 {name=l656 lab=kb8}
T {unit 100k, as RKA} 40 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 5120 0 0 {name=RKB9 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 5090 0 0 {name=l657 lab=kb8}
C {lab_pin.sym} 340 5150 0 0 {name=l658 lab=kb9}
T {unit 100k, as RKA} 380 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 5120 0 0 {name=RKB10 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 5090 0 0 {name=l659 lab=kb9}
C {lab_pin.sym} 680 5150 0 0 {name=l660 lab=kb10}
T {unit 100k, as RKA} 720 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 5120 0 0 {name=RKB11 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 5090 0 0 {name=l661 lab=kb10}
C {lab_pin.sym} 1020 5150 0 0 {name=l662 lab=kb11}
T {unit 100k, as RKA} 1060 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5280 0 0 {name=RKB12 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5250 0 0 {name=l663 lab=kb11}
C {lab_pin.sym} 0 5310 0 0 {name=l664 lab=ebp}
T {as RKA12} 40 5260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 5280 0 0 {name=RKC1 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 5250 0 0 {name=l665 lab=ebp}
C {lab_pin.sym} 340 5310 0 0 {name=l666 lab=kc}
T {dVbe across 2 units: 0.27 uA} 380 5260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 5280 0 0 {name=RKC2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 5250 0 0 {name=l667 lab=kc}
C {lab_pin.sym} 680 5310 0 0 {name=l668 lab=eb}
T {trip = Vbe + 5.8 dVbe} 720 5260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 5280 0 0 {name=CKA model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 5250 0 0 {name=l669 lab=ea}
C {lab_pin.sym} 1020 5310 0 0 {name=l670 lab=vss}
T {filters ea, keeps steps off the pnp} 1060 5260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 5440 0 0 {name=CKB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 5410 0 0 {name=l671 lab=ebp}
C {lab_pin.sym} 0 5470 0 0 {name=l672 lab=vss}
T {as CKA} 40 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 5440 0 0 {name=CKC model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 5410 0 0 {name=l673 lab=eb}
C {lab_pin.sym} 340 5470 0 0 {name=l674 lab=vss}
T {as CKA} 380 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 5440 0 0 {name=MKT l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 5410 0 0 {name=l675 lab=kt}
C {lab_pin.sym} 660 5440 0 0 {name=l676 lab=nb}
C {lab_pin.sym} 700 5470 0 0 {name=l677 lab=vss}
C {lab_pin.sym} 700 5440 0 0 {name=l678 lab=vss}
T {tail 0.25 uA, 1/4 of M1} 720 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 5440 0 0 {name=MKA l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 5410 0 0 {name=l679 lab=kd}
C {lab_pin.sym} 1000 5440 0 0 {name=l680 lab=ebp}
C {lab_pin.sym} 1040 5470 0 0 {name=l681 lab=kt}
C {lab_pin.sym} 1040 5440 0 0 {name=l682 lab=vss}
T {pair 64 um2: 1 mV is 6 mV of trip} 1060 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5600 0 0 {name=MKB l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5570 0 0 {name=l683 lab=ko}
C {lab_pin.sym} -20 5600 0 0 {name=l684 lab=ea}
C {lab_pin.sym} 20 5630 0 0 {name=l685 lab=kt}
C {lab_pin.sym} 20 5600 0 0 {name=l686 lab=vss}
T {ko high only with the mirror alive} 40 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 5600 0 0 {name=MKP l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 5570 0 0 {name=l687 lab=vdd}
C {lab_pin.sym} 320 5600 0 0 {name=l688 lab=kd}
C {lab_pin.sym} 360 5630 0 0 {name=l689 lab=kd}
C {lab_pin.sym} 360 5600 0 0 {name=l690 lab=vdd}
T {mirror, long for low offset} 380 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 5600 0 0 {name=MKQ l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 5570 0 0 {name=l691 lab=vdd}
C {lab_pin.sym} 660 5600 0 0 {name=l692 lab=kd}
C {lab_pin.sym} 700 5630 0 0 {name=l693 lab=ko}
C {lab_pin.sym} 700 5600 0 0 {name=l694 lab=vdd}
T {mirror} 720 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 5600 0 0 {name=MKS l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 5570 0 0 {name=l695 lab=vdd}
C {lab_pin.sym} 1000 5600 0 0 {name=l696 lab=ko}
C {lab_pin.sym} 1040 5630 0 0 {name=l697 lab=kn}
C {lab_pin.sym} 1040 5600 0 0 {name=l698 lab=vdd}
T {kn low = supply ok} 1060 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5760 0 0 {name=MKL l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5730 0 0 {name=l699 lab=kn}
C {lab_pin.sym} -20 5760 0 0 {name=l700 lab=nb}
C {lab_pin.sym} 20 5790 0 0 {name=l701 lab=vss}
C {lab_pin.sym} 20 5760 0 0 {name=l702 lab=vss}
T {load 0.25 uA} 40 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 5760 0 0 {name=MKU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 5730 0 0 {name=l703 lab=vdd}
C {lab_pin.sym} 320 5760 0 0 {name=l704 lab=pdb}
C {lab_pin.sym} 360 5790 0 0 {name=l705 lab=kn}
C {lab_pin.sym} 360 5760 0 0 {name=l706 lab=vdd}
T {not ok in pd} 380 5740 0 0 0.2 0.2 {}
