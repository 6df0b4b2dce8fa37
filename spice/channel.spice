* GEMLINE-CHOPPER channel
.include stage1.spice
.include stage2.spice
.include chop_ctrl.spice

.subckt channel vdd vss inp inn outp outn clk pd range_hi
xbias vdd vss pd ib1 ib2 vcm1 vcm2 vpr1 vprn rdy bias
xlogic vdd vss clk pd rdy range_hi run settle1 settle2 rng chop_ctrl_logic
xclk vdd vss clk run ph1 ph1b ph2 ph2b clkgen
xstage1 vdd vss inp inn ph1 ph1b ph2 ph2b settle1 o1p o1n ib1 vcm1 vpr1 vprn stage1
xdemod vdd vss o1p o1n dp dn ph1 ph1b ph2 ph2b chop_out
xlpf dp dn lp ln vss lpf
xstage2 vdd vss lp ln outp outn settle2 rng ib2 vcm2 vpr1 vprn stage2
.ends channel
