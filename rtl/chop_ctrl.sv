// Power-up and range-change sequencer of the chopper channel.

module chop_ctrl (
  input  logic clk,
  input  logic pd,
  input  logic rdy,
  input  logic range_hi,
  output logic run,
  output logic settle1,
  output logic settle2,
  output logic rng
);

  // SETTLE SEQUENCE
  // Counts are rising clk edges. The reset ends when pd = 0 and rdy = 1; run
  // rises on the 2nd edge after that (edge R), settle1 falls on edge R+2 and
  // settle2 on edge R+7. A change of the synchronised range_hi loads rng on an
  // edge T and makes settle2 fall on edge T+5, or on R+7 if that is later;
  // settle1 is untouched.
  // Gray codes: each count step flips one bit, and no restart to STEP_2
  // passes through DONE, so the settle2 decode cannot glitch low.
  localparam logic [2:0] STEP_0 = 3'b000;
  localparam logic [2:0] STEP_1 = 3'b010;
  localparam logic [2:0] STEP_2 = 3'b011;
  localparam logic [2:0] STEP_3 = 3'b001;
  localparam logic [2:0] STEP_4 = 3'b101;
  localparam logic [2:0] STEP_5 = 3'b111;
  localparam logic [2:0] STEP_6 = 3'b110;
  localparam logic [2:0] DONE   = 3'b100;

  logic       reset;
  logic       release_sync;
  logic       range_meta;
  logic       range_change;
  // Gray codes kept through synthesis
  (* fsm_encoding = "none" *)
  logic [2:0] step;
  logic [2:0] step_next;

  assign reset = pd | ~rdy;

  // RESET SYNCHRONISER
  // Asserts at once, releases on the 2nd edge; run resets everything else.
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      release_sync <= 1'b0;
      run          <= 1'b0;
    end else begin
      release_sync <= 1'b1;
      run          <= release_sync;
    end
  end

  // RANGE SYNCHRONISER
  // range_meta resolves within nanoseconds and the next edge is 20 us away,
  // so the change detector may read it beside rng.
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      range_meta <= 1'b1;
      rng        <= 1'b1;
    end else begin
      range_meta <= range_hi;
      rng        <= range_meta;
    end
  end

  assign range_change = range_meta ^ rng;

  // SETTLE TIMING
  always_comb begin
    case (step)
      STEP_0:  step_next = STEP_1;
      STEP_1:  step_next = STEP_2;
      STEP_2:  step_next = STEP_3;
      STEP_3:  step_next = STEP_4;
      STEP_4:  step_next = STEP_5;
      STEP_5:  step_next = STEP_6;
      default: step_next = DONE;
    endcase
    // A change can only come from STEP_1 on
    if (range_change)
      step_next = STEP_2;
  end

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      step    <= STEP_0;
      settle1 <= 1'b1;
    end else begin
      step    <= step_next;
      // Registered, as a restart may pass through STEP_1
      settle1 <= (step == STEP_0);
    end
  end

  assign settle2 = (step != DONE);

endmodule
