* GEMLINE-CHOPPER stage 2: OTA2 with its switched feedback (fb2)
.subckt stage2 vdd vss ip in op on settle2 rng ib2 vcm2 vpr1 vprn
xfb2 ip in gp gn op on settle2 rng vdd vss vpr1 vprn vcm2 fb2
xota2 vdd vss gp gn op on ib2 vcm2 ota2
.ends stage2
