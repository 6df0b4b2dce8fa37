* BENCH CLOCK
* fchop square wave at the clk pin through 50 Ohm: first rising edge at 5 us, 5 ns edges, high for
* half a period from the start of each rise; needs the deck's vdd and fchop
* A repeating PWL, not a PULSE. ngspice sets a PULSE's next breakpoint from floor((t - td)/per),
* which rounds down at some rising edges (545 us, 625 us, 1.085 ms, ... at 50 kHz): the source then
* asks for a break at the period's end, which is now, and never for the end of the rise, so the
* step after the edge is a tenth of the step before it (20 ns) instead of a tenth of the rise
* (0.5 ns), across the whole edge and the clock generator's switching. In the modes bench at
* fast on the extracted core that step's Newton iterations ran away (vdd at 260 V), PSP took the
* log of a negative number in a range switch of fb2, and the NaN stayed in the solution that every
* shorter retry starts from: 'timestep too small' at 545 us.
* The PWL repeats from the middle of a low phase (r = tclk0 + 0.75/fchop), so its only rounding
* point lies where the clock is flat 5 us from either edge, and every edge is a pair of breakpoints.
.param tclk0=5u tclkedge=5n
vclk clks 0 pwl(0 0 {tclk0} 0 {tclk0+tclkedge} {vdd} {tclk0+0.5/fchop} {vdd}
+ {tclk0+0.5/fchop+tclkedge} 0 {tclk0+0.75/fchop} 0 {tclk0+1/fchop} 0 {tclk0+1/fchop+tclkedge} {vdd}
+ {tclk0+1.5/fchop} {vdd} {tclk0+1.5/fchop+tclkedge} 0 {tclk0+1.75/fchop} 0) r={tclk0+0.75/fchop}
rclk clks clk 50
