# Constraints of chop_ctrl for the stock OpenROAD flow. Units: ns, pF (the kit's Liberty).
current_design chop_ctrl

# The chopper clock, 50 kHz
set clk_period 20000
create_clock -name clk -period $clk_period [get_ports clk]

# pd, rdy and range_hi come from the analog blocks and the pins, with no timing relation to clk.
# pd and rdy set the reset at once and release it through the two-flop reset synchroniser
# (release_sync, run); range_hi is read through the two-flop range synchroniser (range_meta,
# rng). A path from them has no edge to be timed against, so they are false paths; every path
# behind the first synchroniser stage, run's reset of the other flip-flops included, is timed.
set_false_path -from [get_ports {pd rdy range_hi}]

# run, settle1, settle2 and rng are levels for the analog blocks, each through one kit buffer or
# inverter (about 5 fF of gate and wire, taken as 10 fF). They are bound to settle within half a
# chopper period of the clk edge that changes them.
set_load 0.01 [all_outputs]
set_output_delay [expr {$clk_period / 2}] -clock clk [all_outputs]
