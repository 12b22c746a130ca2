// ============================================================================
// ocast_ctrl_reset.sv     Controller reset from an unknown power-up state
// ============================================================================

`timescale 1ns / 1ps

module ocast_ctrl_reset;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam real    PERIOD     = 100.0;
  localparam real    HALF       = PERIOD / 2.0;
  localparam real    FIRST_RISE = HALF;
  localparam integer PRINTED    = 20;
  localparam integer RESETS     = 3;

  // Reset of each controller, in ns. The first two see the clock run with
  // unknown inputs before reset and are released before a falling and before
  // a rising edge. The third sees no clock edge until after its reset.
  localparam real ASSERT_0  = 280.0;
  localparam real RELEASE_0 = 570.0;
  localparam real ASSERT_1  = 280.0;
  localparam real RELEASE_1 = 620.0;
  localparam real ASSERT_2  = 130.0;
  localparam real RELEASE_2 = 230.0;
  localparam real CLOCK_ON  = 320.0;

  // --------------------------------------------------------------------------
  // Controllers
  // --------------------------------------------------------------------------

  // Every input is unknown at power-up and every register starts at x.
  reg               clk1     = 1'b0;
  reg               clock_on = 1'b0;
  reg [RESETS-1:0]  rst_n    = {RESETS{1'bx}};
  reg               start    = 1'bx;
  reg               dout     = 1'bx;

  wire [RESETS-1:0] pd;
  wire [RESETS-1:0] rst_int;
  wire [RESETS-1:0] ready;
  wire [6:0]        count [0:RESETS-1];

  wire [RESETS-1:0] clocks = {clk1 & clock_on, clk1, clk1};

  genvar g;
  generate
    for (g = 0; g < RESETS; g = g + 1) begin : unit
      ocast_ctrl dut (
          .clk1   (clocks[g]),
          .rst_n  (rst_n[g]),
          .start  (start),
          .dout   (dout),
          .pd     (pd[g]),
          .rst_int(rst_int[g]),
          .ready  (ready[g]),
          .count  (count[g])
      );
    end
  endgenerate

  // --------------------------------------------------------------------------
  // Clock and edge numbering
  // --------------------------------------------------------------------------

  initial forever #(HALF) clk1 = !clk1;

  function integer rises_now;
    rises_now = ($realtime < FIRST_RISE) ? 0 : $rtoi(($realtime - FIRST_RISE) / PERIOD) + 1;
  endfunction

  // Rising edge n is half-edge 2n and falling edge n is 2n + 1.
  function integer half_edge;
    half_edge = 2 + $rtoi(($realtime - 1.0 - FIRST_RISE) / HALF + 0.5);
  endfunction

  task automatic at_time(input real target);
    begin
      if (target <= $realtime) $fatal(1, "reset test schedule behind at %0.1f ns", target);
      #(target - $realtime);
    end
  endtask

  task automatic at_period(input integer n, input real phase);
    at_time(FIRST_RISE + (n - 1) * PERIOD + phase);
  endtask

  // --------------------------------------------------------------------------
  // Unknown outputs
  // --------------------------------------------------------------------------

  reg [RESETS-1:0] watching        = {RESETS{1'b0}};
  integer          edges_watched   = 0;
  integer          samples         = 0;
  integer          unknown         = 0;
  integer          sequence_errors = 0;

  task automatic look(input integer i, input string moment);
    begin
      samples = samples + 1;
      if (^pd[i] === 1'bx)      note_unknown(i, "pd", moment);
      if (^rst_int[i] === 1'bx) note_unknown(i, "rst_int", moment);
      if (^ready[i] === 1'bx)   note_unknown(i, "ready", moment);
      if (^count[i] === 1'bx)   note_unknown(i, "count", moment);
    end
  endtask

  task automatic note_unknown(input integer i, input string name, input string moment);
    begin
      unknown = unknown + 1;
      if (unknown <= PRINTED)
        $display("unknown output %0s of reset %0d at %0.1f ns (%0s): pd %b rst_int %b ready %b count %b",
                 name, i, $realtime, moment, pd[i], rst_int[i], ready[i], count[i]);
    end
  endtask

  task automatic assert_reset(input integer i);
    begin
      rst_n[i] = 1'b0;
      #1;
      watching[i] = 1'b1;
      look(i, "rst_n asserted");
    end
  endtask

  task automatic release_reset(input integer i);
    begin
      rst_n[i] = 1'b1;
      #1;
      look(i, "rst_n released");
    end
  endtask

  // Every clock edge, 1 ns after it, from the assertion of rst_n
  integer i;
  always @(clk1) begin
    #1;
    if (watching[0]) edges_watched = edges_watched + 1;
    for (i = 0; i < RESETS; i = i + 1)
      if (watching[i]) look(i, "clock edge");
  end

  // --------------------------------------------------------------------------
  // Sequence after reset
  // --------------------------------------------------------------------------

  reg     last_pd [0:RESETS-1], last_rst_int [0:RESETS-1], last_ready [0:RESETS-1];
  integer pd_fell [0:RESETS-1], pd_rose [0:RESETS-1];
  integer rst_fell [0:RESETS-1], rst_rose [0:RESETS-1];
  integer ready_rose [0:RESETS-1], ready_fell [0:RESETS-1];
  integer count_at_ready [0:RESETS-1];
  integer j;

  always @(clk1) begin
    #1;
    for (j = 0; j < RESETS; j = j + 1) begin
      if (last_pd[j] === 1'b1 && pd[j] === 1'b0)           pd_fell[j]    = half_edge();
      if (last_pd[j] === 1'b0 && pd[j] === 1'b1)           pd_rose[j]    = half_edge();
      if (last_rst_int[j] === 1'b1 && rst_int[j] === 1'b0) rst_fell[j]   = half_edge();
      if (last_rst_int[j] === 1'b0 && rst_int[j] === 1'b1) rst_rose[j]   = half_edge();
      if (last_ready[j] === 1'b1 && ready[j] === 1'b0)     ready_fell[j] = half_edge();
      if (last_ready[j] === 1'b0 && ready[j] === 1'b1) begin
        ready_rose[j]     = half_edge();
        count_at_ready[j] = count[j];
      end
      last_pd[j]      = pd[j];
      last_rst_int[j] = rst_int[j];
      last_ready[j]   = ready[j];
    end
  end

  task automatic clear_events;
    integer k;
    begin
      for (k = 0; k < RESETS; k = k + 1) begin
        last_pd[k]        = pd[k];
        last_rst_int[k]   = rst_int[k];
        last_ready[k]     = ready[k];
        pd_fell[k]        = -1;
        pd_rose[k]        = -1;
        rst_fell[k]       = -1;
        rst_rose[k]       = -1;
        ready_rose[k]     = -1;
        ready_fell[k]     = -1;
        count_at_ready[k] = -1;
      end
    end
  endtask

  task automatic expect_value(input integer unit, input string what, input integer seen, input integer wanted);
    begin
      if (seen !== wanted) begin
        sequence_errors = sequence_errors + 1;
        if (sequence_errors <= PRINTED)
          $display("sequence after reset %0d: %0s is %0d, expected %0d", unit, what, seen, wanted);
      end
    end
  endtask

  // dout is unknown outside the 64 samples, as the comparator's output is
  // while the analog part is powered down, so an unknown sample or an
  // accumulator left unreset reaches count.
  reg [63:0] window_bits;
  integer    window_first = -1000;
  integer    next_rise;

  always @(negedge clk1) begin
    #2;
    next_rise = rises_now() + 1;
    if (next_rise >= window_first && next_rise < window_first + 64)
      dout = window_bits[next_rise - window_first];
    else
      dout = 1'bx;
  end

  function integer ones_in(input [63:0] bits);
    integer b;
    begin
      ones_in = 0;
      for (b = 0; b < 64; b = b + 1) ones_in = ones_in + bits[b];
    end
  endfunction

  // One conversion from start rising after edge k, with its timeline
  task automatic conversion(input [63:0] bits);
    integer k, m, u;
    begin
      clear_events;
      k            = rises_now() + 1;
      window_bits  = bits;
      window_first = k + 19;
      at_period(k, 30.0);
      start = 1'b1;
      at_period(k + 83, 30.0);
      m     = k + 83;
      start = 1'b0;
      at_period(m + 6, 20.0);

      for (u = 0; u < RESETS; u = u + 1) begin
        expect_value(u, "power-down release edge", pd_fell[u], 2 * (k + 2) + 1);
        expect_value(u, "reset end edge", rst_fell[u], 2 * (k + 18) + 1);
        expect_value(u, "ready rise edge", ready_rose[u], 2 * (k + 82));
        expect_value(u, "count at ready", count_at_ready[u], ones_in(bits));
        expect_value(u, "power-down edge", pd_rose[u], 2 * (k + 82) + 1);
        expect_value(u, "reset edge", rst_rose[u], 2 * (k + 82) + 1);
        expect_value(u, "ready fall edge", ready_fell[u], 2 * (m + 3));
        expect_value(u, "count held", count[u], ones_in(bits));
      end
      window_first = -1000;
    end
  endtask

  // --------------------------------------------------------------------------
  // Power-up, resets and two conversions
  // --------------------------------------------------------------------------

  integer first_watched;
  integer u;

  initial begin
    at_time(ASSERT_2);
    assert_reset(2);
    at_time(200.0);
    start = 1'b0;
    at_time(RELEASE_2);
    release_reset(2);

    at_time(ASSERT_0);
    assert_reset(0);
    assert_reset(1);
    first_watched = $rtoi($floor(($realtime - FIRST_RISE) / HALF)) + 3;
    at_time(CLOCK_ON);
    clock_on = 1'b1;
    at_time(RELEASE_0);
    release_reset(0);
    at_time(RELEASE_1);
    release_reset(1);

    at_period(10, 20.0);
    clear_events;
    for (u = 0; u < RESETS; u = u + 1) begin
      expect_value(u, "pd at rest", pd[u], 1);
      expect_value(u, "rst_int at rest", rst_int[u], 1);
      expect_value(u, "ready at rest", ready[u], 0);
      expect_value(u, "count at rest", count[u], 0);
    end

    conversion(64'hF0F0_3C3C_0FF0_A5A5);
    conversion(64'h0000_0001_8000_0000);

    $display("reset test: %0d resets, %0d output samples after rst_n, %0d unknown, %0d sequence errors",
             RESETS, samples, unknown, sequence_errors);
    $display("unknown_outputs = %0d", unknown);
    $display("sequence_errors = %0d", sequence_errors);

    // A wrong sequence after reset fails the test, since no register may
    // keep a power-up value that changes the timeline.
    if (sequence_errors != 0) $fatal(1, "the sequence after reset differs from the handshake");
    if (edges_watched != half_edge() - first_watched + 1)
      $fatal(1, "outputs were read on %0d edges of %0d", edges_watched, half_edge() - first_watched + 1);
    $finish;
  end

endmodule
