`timescale 1ns / 1ps

// d_cosim gives the first node of each bridge list to bit 3
module chop_ctrl_cosim (
  input  wire [3:0] in,
  output wire [3:0] out
);

  chop_ctrl logic_core (
    .clk      (in[3]),
    .pd       (in[2]),
    .rdy      (in[1]),
    .range_hi (in[0]),
    .run      (out[3]),
    .settle1  (out[2]),
    .settle2  (out[1]),
    .rng      (out[0])
  );

endmodule
