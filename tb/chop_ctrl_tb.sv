`timescale 1ns / 1ps

module chop_ctrl_tb;

  // SETTINGS
  localparam int PERIOD        = 20000;  // ns, 50 kHz
  localparam int RANDOM_CYCLES = 50000;
  localparam int SHOWN         = 20;     // mismatches printed
  localparam int FAR           = 1000;   // edges, "long ago"

  integer seed = 20250611;  // fixed

  // DEVICE
  logic clk = 1'b0;
  logic pd, rdy, range_hi;
  wire  run, settle1, settle2, rng;

  chop_ctrl dut (
    .clk      (clk),
    .pd       (pd),
    .rdy      (rdy),
    .range_hi (range_hi),
    .run      (run),
    .settle1  (settle1),
    .settle2  (settle2),
    .rng      (rng)
  );

  // Rising edges at PERIOD/2 + n PERIOD
  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  // Edges are counted from the release of pd and rdy. run rises on the 2nd,
  // settle1 falls on the 4th and settle2 on the 9th. From the 3rd edge on,
  // range_hi is taken at every edge and reaches rng one edge later; a new rng
  // keeps settle2 high for 5 edges from the edge that loads it, never less
  // than the release window.
  int released     = 0;    // edges since release
  int since_change = FAR;  // edges since rng changed
  bit taken        = 1'b1; // range_hi taken on the last edge
  bit model_rng    = 1'b1;
  int mid_restarts = 0;    // rng changes while settle2 was high
  int idle_restarts = 0;   // rng changes after settle2 fell
  bit was_settle2;

  wire model_run     = (released >= 2);
  wire model_settle1 = (released < 4);
  wire model_settle2 = (released < 9) || (since_change < 5);

  always @(posedge clk or posedge pd or negedge rdy) begin
    if (pd || !rdy) begin
      released     = 0;
      since_change = FAR;
      taken        = 1'b1;
      model_rng    = 1'b1;
    end else begin
      was_settle2 = model_settle2;
      if (released < FAR)
        released = released + 1;
      if (released >= 4 && taken != model_rng) begin
        if (was_settle2)
          mid_restarts = mid_restarts + 1;
        else
          idle_restarts = idle_restarts + 1;
        model_rng    = taken;
        since_change = 0;
      end else if (since_change < FAR) begin
        since_change = since_change + 1;
      end
      if (released >= 3)
        taken = range_hi;
    end
  end

  // CHECKS
  int  failures      = 0;
  int  x_after_reset = 0;
  int  checks        = 0;
  bit  reset_applied = 1'b0;

  task automatic check(input string where);
    logic [3:0] got, want;
    got  = {run, settle1, settle2, rng};
    want = {model_run, model_settle1, model_settle2, model_rng};
    checks = checks + 1;
    if (reset_applied && $isunknown(got))
      x_after_reset = x_after_reset + 1;
    if (got !== want) begin
      failures = failures + 1;
      if (failures <= SHOWN)
        $display("mismatch at %0.3f us (%s): run settle1 settle2 rng %b, expected %b",
                 $realtime / 1000.0, where, got, want);
    end
  endtask

  always @(posedge clk) begin
    #(1000) check("edge + 1 us");
    #(PERIOD - 2000) check("edge - 1 us");
  end

  always @(posedge pd or negedge rdy) begin
    reset_applied = 1'b1;
    #1 check("reset + 1 ns");
  end

  // STIMULUS HELPERS
  // Inputs change at least 20 ns from a rising edge and 3 ns from a check,
  // where the answer would depend on the order of events.
  function automatic bit safe(input longint t);
    longint phase;
    phase = (t + PERIOD / 2) % PERIOD;
    return phase >= 20 && phase <= PERIOD - 20
        && (phase < 997 || phase > 1003)
        && (phase < PERIOD - 1003 || phase > PERIOD - 997);
  endfunction

  function automatic int draw(input int low, input int high);
    return low + $unsigned($random(seed)) % (high - low + 1);
  endfunction

  task automatic to_safe();
    while (!safe($time))
      #1;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic at_phase(input int offset);
    @(posedge clk);
    #(offset);
    to_safe();
  endtask

  // COVERAGE
  int range_in_settle1 = 0;
  int range_in_settle2 = 0;
  int short_pd = 0, long_pd = 0, short_rdy = 0, long_rdy = 0;
  int reset_in_settle = 0, reset_in_idle = 0;

  task automatic note_reset();
    if (model_run && model_settle2)
      reset_in_settle = reset_in_settle + 1;
    else if (model_run)
      reset_in_idle = reset_in_idle + 1;
  endtask

  task automatic toggle_range();
    to_safe();
    if (model_run && model_settle1)
      range_in_settle1 = range_in_settle1 + 1;
    else if (model_run && model_settle2)
      range_in_settle2 = range_in_settle2 + 1;
    range_hi = !range_hi;
  endtask

  task automatic pd_pulse(input int length);
    to_safe();
    note_reset();
    if (length < PERIOD) short_pd = short_pd + 1;
    else long_pd = long_pd + 1;
    pd = 1'b1;
    #(length);
    to_safe();
    pd = 1'b0;
  endtask

  task automatic rdy_drop(input int length);
    to_safe();
    note_reset();
    if (length < PERIOD) short_rdy = short_rdy + 1;
    else long_rdy = long_rdy + 1;
    rdy = 1'b0;
    #(length);
    to_safe();
    rdy = 1'b1;
  endtask

  function automatic int random_length();
    int kind;
    kind = draw(0, 9);
    if (kind < 6) return draw(1, PERIOD - 1);
    if (kind < 9) return draw(PERIOD, 5 * PERIOD);
    return draw(5 * PERIOD, 60 * PERIOD);
  endfunction

  int lengths[7] = '{1, 50, 3000, 15000, 25000, 150000, 1000000};

  // SEQUENCE
  initial begin
    // POWER-UP WITH PD HIGH
    pd = 1'b1;
    rdy = 1'b0;
    range_hi = 1'b1;
    reset_applied = 1'b1;
    #1 check("power-up");
    cycles(3);
    at_phase(3000);
    rdy = 1'b1;
    at_phase(7000);
    pd = 1'b0;
    cycles(12);

    // RELEASE IN THE LOW RANGE
    at_phase(5000);
    pd = 1'b1;
    #(PERIOD);
    range_hi = 1'b0;
    #(2 * PERIOD);
    pd = 1'b0;
    cycles(12);

    // ONE RANGE CHANGE AT EACH STEP OF THE SEQUENCE
    for (int k = 0; k < 12; k++) begin
      at_phase(4000);
      pd_pulse(2 * PERIOD);
      cycles(k);
      at_phase(draw(20, PERIOD - 20));
      toggle_range();
      cycles(14);
    end

    // TWO CHANGES, THE SECOND IN THE RESTARTED SETTLE2
    for (int k = 0; k < 9; k++) begin
      at_phase(6000);
      rdy_drop(3 * PERIOD);
      cycles(8);
      at_phase(9000);
      toggle_range();
      cycles(k);
      at_phase(12000);
      toggle_range();
      cycles(12);
    end

    // RANGE TOGGLED EVERY OTHER PERIOD, THEN LEFT
    for (int n = 0; n < 20; n++) begin
      at_phase(draw(20, PERIOD - 20));
      toggle_range();
      cycles(1);
    end
    cycles(12);

    // RANGE PULSE BETWEEN TWO EDGES, NEVER SAMPLED
    at_phase(100);
    toggle_range();
    #(15000);
    toggle_range();
    cycles(12);

    // PD AND RDY PULSES IN SETTLE1, SETTLE2 AND IDLE
    foreach (lengths[i]) begin
      for (int k = 1; k <= 10; k += 4) begin
        at_phase(3000);
        pd_pulse(2 * PERIOD);
        cycles(k);
        at_phase(draw(20, PERIOD - 20));
        pd_pulse(lengths[i]);
        cycles(12);
        at_phase(3000);
        rdy_drop(2 * PERIOD);
        cycles(k);
        at_phase(draw(20, PERIOD - 20));
        rdy_drop(lengths[i]);
        cycles(12);
      end
    end

    // PD AND RDY OVERLAPPING
    at_phase(2000);
    fork
      pd_pulse(3 * PERIOD);
      begin #(PERIOD); rdy_drop(4 * PERIOD); end
    join
    cycles(12);

    // RDY LOW WITH PD LOW, AS ON A SUPPLY RAMP
    at_phase(8000);
    rdy_drop(50 * PERIOD);
    cycles(12);

    // RANDOM
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      int event_kind;
      event_kind = draw(0, 999);
      at_phase(draw(20, PERIOD - 20));
      if (event_kind < 60)
        toggle_range();
      else if (event_kind < 66)
        pd_pulse(random_length());
      else if (event_kind < 72)
        rdy_drop(random_length());
      else if (event_kind < 74) begin
        fork
          pd_pulse(random_length());
          begin #(draw(1, 2 * PERIOD)); rdy_drop(random_length()); end
        join
      end
    end
    cycles(12);

    // SUMMARY
    $display("checks %0d, rng restarts in settle2 %0d and after it %0d",
             checks, mid_restarts, idle_restarts);
    $display("range toggles in settle1 %0d and settle2 %0d", range_in_settle1, range_in_settle2);
    $display("pd pulses %0d short and %0d long, rdy drops %0d short and %0d long",
             short_pd, long_pd, short_rdy, long_rdy);
    $display("resets in settle %0d and in idle %0d", reset_in_settle, reset_in_idle);
    if (mid_restarts == 0 || idle_restarts == 0 || range_in_settle1 == 0
        || range_in_settle2 == 0 || short_pd == 0 || long_pd == 0 || short_rdy == 0
        || long_rdy == 0 || reset_in_settle == 0 || reset_in_idle == 0) begin
      $display("coverage hole: a case above was never exercised");
      failures = failures + 1;
    end
    $display("failures = %0d", failures);
    $display("x_after_reset = %0d", x_after_reset);
    $finish(0);
  end

endmodule
