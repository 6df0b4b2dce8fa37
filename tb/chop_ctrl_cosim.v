`timescale 1ns / 1ps

// d_cosim gives the first node of each bridge list to bit 3
module chop_ctrl_cosim (
  input  wire [3:0] in,
  output wire [3:0] out
);

  wire settle1, settle2, rng;

  chop_ctrl logic_core (
    .clk      (in[3]),
    .pd       (in[2]),
    .rdy      (in[1]),
    .range_hi (in[0]),
    .run      (out[3]),
    .settle1  (settle1),
    .settle2  (settle2),
    .rng      (rng)
  );

  // The bridges start low at the operating point, before Icarus runs. The outputs whose reset
  // value is 1 cross inverted, and inverting kit cells restore them, so the analog operating
  // point already sees the reset state (settle switches closed, high range).
  assign out[2] = ~settle1;
  assign out[1] = ~settle2;
  assign out[0] = ~rng;

endmodule
