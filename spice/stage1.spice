* GEMLINE-CHOPPER stage 1: input chopper and OTA1 (core) with their feedback network (fb1)
.subckt stage1 vdd vss inp inn ph1 ph1b ph2 ph2b settle1 o1p o1n ib1 vcm1 vpr1 vprn
xcore vdd vss inp inn ph1 ph1b ph2 ph2b chp chn gp gn o1p o1n ib1 vcm1 core
xfb1 chp chn gp gn o1p o1n settle1 vpr1 vprn vdd vss vcm1 fb1
.ends stage1
