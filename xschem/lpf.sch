v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=ip}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=in}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=op}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=on}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
T {two RC sections, 1 MOhm a line each: at 50 kHz the chopper ripple falls by 25 dB against 12.5 dB for one section, for 0.15 dB more loss at 1 kHz; the two resistors' noise referred through G1 is near 2.6 nV/rtHz} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=1923u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ip}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mp}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=0.5u l=1923u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=mn}
T {5.7 pF across the lines in each section; the second drives Cin2 to its virtual ground} 400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=61.6u l=61.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=mp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=mn}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1 model=cparasitic C=115f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=on}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=0.5u l=1923u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=mp}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=op}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R4 w=0.5u l=1923u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l11 lab=mn}
C {lab_pin.sym} 200 230 0 0 {name=l12 lab=on}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C2 model=cap_cmim w=61.6u l=61.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l13 lab=op}
C {lab_pin.sym} 400 230 0 0 {name=l14 lab=on}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=CW2 model=cparasitic C=115f spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l15 lab=mn}
C {lab_pin.sym} 600 230 0 0 {name=l16 lab=vss}
