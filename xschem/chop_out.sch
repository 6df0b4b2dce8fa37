v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=ip}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=in}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=op}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=on}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=ph1}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=ph1b}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=ph2}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=ph2b}
T {TG: Ron about 3 kOhm against the 1 MOhm lpf, small for little charge injection} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ip}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=op}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=ip}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ph1b}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=op}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=in}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=ph1}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=on}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l13 lab=in}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=ph1b}
C {lab_pin.sym} 220 170 0 0 {name=l15 lab=on}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=ip}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=ph2}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=on}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l21 lab=ip}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=ph2b}
C {lab_pin.sym} 420 170 0 0 {name=l23 lab=on}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=in}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=ph2}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=op}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=in}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=ph2b}
C {lab_pin.sym} 620 170 0 0 {name=l31 lab=op}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vdd}
