.subckt chop_ctrl_logic vdd vss clk pd rdy range_hi run settle1 settle2 rng

* INPUT BRIDGES
* one threshold at half supply: no unknown band, so no false clock edge
ainput [%vd(clk vss) %vd(pd vss) %vd(rdy vss) %vd(range_hi vss)]
+ [clk_d pd_d rdy_d range_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* GATE NETLIST IN ICARUS
* the first node is bit 3 of the wrapper's in and out
alogic [clk_d pd_d rdy_d range_d] [run_d settle1_n_d settle2_n_d rng_n_d] logic_core
* delay: about a kit flip-flop's clock to output
.model logic_core d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/chop_ctrl.vvp"] delay=300p

* OUTPUT BRIDGES
* 200 ps edges, about a kit flip-flop's into one buffer
aoutput [run_d settle1_n_d settle2_n_d rng_n_d] [run_a settle1_n settle2_n rng_n] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p

* OUTPUT BUFFERS
* kit cells at transistor level drive the analog blocks
* settle1, settle2 and rng cross inverted so that the operating point sees their reset value
xrun     run     run_a     vdd vss sg13g2_buf_2
xsettle1 settle1 settle1_n vdd vss sg13g2_inv_2
xsettle2 settle2 settle2_n vdd vss sg13g2_inv_2
xrng     rng     rng_n     vdd vss sg13g2_inv_2

.ends chop_ctrl_logic
