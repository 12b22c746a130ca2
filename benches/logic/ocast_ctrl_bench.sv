// ============================================================================
// ocast_ctrl_bench.sv     Self-checking controller bench against the model
// ============================================================================

`timescale 1ns / 1ps

module ocast_ctrl_bench;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam real    PERIOD      = 100.0;
  localparam real    HALF        = PERIOD / 2.0;
  localparam real    FIRST_RISE  = HALF;
  localparam integer PRINTED     = 20;
  localparam integer CLOCK_LIMIT = 60000;
  localparam integer RANDOM_RUNS = 8;

  integer seed = 1729;

  // --------------------------------------------------------------------------
  // Controller and reference model
  // --------------------------------------------------------------------------

  reg        clk1  = 1'b0;
  reg        rst_n = 1'b1;
  reg        start = 1'b0;
  reg        dout  = 1'b0;

  wire       pd,       model_pd;
  wire       rst_int,  model_rst_int;
  wire       ready,    model_ready;
  wire [6:0] count,    model_count;

  ocast_ctrl dut (
      .clk1   (clk1),
      .rst_n  (rst_n),
      .start  (start),
      .dout   (dout),
      .pd     (pd),
      .rst_int(rst_int),
      .ready  (ready),
      .count  (count)
  );

  ocast_ctrl_model model (
      .clk1   (clk1),
      .rst_n  (rst_n),
      .start  (start),
      .dout   (dout),
      .pd     (model_pd),
      .rst_int(model_rst_int),
      .ready  (model_ready),
      .count  (model_count)
  );

  // --------------------------------------------------------------------------
  // Clock and edge numbering
  // --------------------------------------------------------------------------

  // Rising edge n (from 1) lies at FIRST_RISE + (n - 1) PERIOD and falling
  // edge n half a period later. Edge numbers are taken from the time, so
  // that no process races the clock for them.
  initial forever #(HALF) clk1 = !clk1;

  function integer rises_by(input real when);
    rises_by = (when < FIRST_RISE) ? 0 : $rtoi((when - FIRST_RISE) / PERIOD) + 1;
  endfunction

  function integer rise(input integer n);
    rise = 2 * n;
  endfunction

  function integer fall(input integer n);
    fall = 2 * n + 1;
  endfunction

  function integer rises_now;
    rises_now = rises_by($realtime);
  endfunction

  // Waits until a given time after rising edge n.
  task automatic at_period(input integer n, input real phase);
    real target;
    begin
      target = FIRST_RISE + (n - 1) * PERIOD + phase;
      if (target <= $realtime) $fatal(1, "bench schedule behind at period %0d", n);
      #(target - $realtime);
    end
  endtask

  // Input changes keep at least 5 ns from every clock edge.
  function real away_from_edges(input real when);
    real offset;
    begin
      offset = (when - FIRST_RISE) - HALF * $floor((when - FIRST_RISE) / HALF);
      if (offset < 5.0)
        away_from_edges = when + 5.0 - offset;
      else if (offset > HALF - 5.0)
        away_from_edges = when + HALF - offset + 5.0;
      else
        away_from_edges = when;
    end
  endfunction

  function real pick_phase;
    integer draw;
    begin
      draw       = $random(seed);
      pick_phase = 5.0 + ((draw & 32'h7fff) % 41);
      if (draw[20]) pick_phase = pick_phase + HALF;
    end
  endfunction

  // --------------------------------------------------------------------------
  // Comparison with the model
  // --------------------------------------------------------------------------

  reg     comparing  = 1'b0;
  integer compared   = 0;
  integer mismatches = 0;
  integer first_edge = 0;
  string  case_name  = "power-up";

  // Output changes of the controller, as half-edge numbers
  reg     last_pd, last_rst_int, last_ready;
  integer pd_fell, pd_rose, pd_falls, pd_rises;
  integer rst_fell, rst_rose, rst_falls, rst_rises;
  integer ready_rose, ready_fell, ready_rises, ready_falls;
  integer count_at_ready;

  task clear_events;
    begin
      last_pd        = pd;
      last_rst_int   = rst_int;
      last_ready     = ready;
      pd_fell        = -1;
      pd_rose        = -1;
      rst_fell       = -1;
      rst_rose       = -1;
      ready_rose     = -1;
      ready_fell     = -1;
      pd_falls       = 0;
      pd_rises       = 0;
      rst_falls      = 0;
      rst_rises      = 0;
      ready_rises    = 0;
      ready_falls    = 0;
      count_at_ready = -1;
    end
  endtask

  task automatic note_events(input integer half_edge);
    begin
      if (last_pd === 1'b1 && pd === 1'b0) begin pd_fell = half_edge; pd_falls = pd_falls + 1; end
      if (last_pd === 1'b0 && pd === 1'b1) begin pd_rose = half_edge; pd_rises = pd_rises + 1; end
      if (last_rst_int === 1'b1 && rst_int === 1'b0) begin rst_fell = half_edge; rst_falls = rst_falls + 1; end
      if (last_rst_int === 1'b0 && rst_int === 1'b1) begin rst_rose = half_edge; rst_rises = rst_rises + 1; end
      if (last_ready === 1'b0 && ready === 1'b1) begin
        ready_rose     = half_edge;
        ready_rises    = ready_rises + 1;
        count_at_ready = count;
      end
      if (last_ready === 1'b1 && ready === 1'b0) begin ready_fell = half_edge; ready_falls = ready_falls + 1; end
      last_pd      = pd;
      last_rst_int = rst_int;
      last_ready   = ready;
    end
  endtask

  task automatic compare(input integer half_edge);
    begin
      compared = compared + 1;
      if ({pd, rst_int, ready, count} !== {model_pd, model_rst_int, model_ready, model_count}) begin
        mismatches = mismatches + 1;
        if (mismatches <= PRINTED)
          $display("mismatch in %0s at %0.1f ns (half-edge %0d): controller pd %b rst_int %b ready %b count %0d, model pd %b rst_int %b ready %b count %0d",
                   case_name, $realtime, half_edge, pd, rst_int, ready, count,
                   model_pd, model_rst_int, model_ready, model_count);
      end
    end
  endtask

  // Every clock edge, 1 ns after it. Rising edge n is half-edge 2n and
  // falling edge n is 2n + 1.
  integer edge_number;

  always @(clk1) begin
    #1;
    edge_number = 2 + $rtoi(($realtime - 1.0 - FIRST_RISE) / HALF + 0.5);
    if (comparing) begin
      compare(edge_number);
      note_events(edge_number);
    end
    if (rises_now() > CLOCK_LIMIT) $fatal(1, "bench ran past %0d clocks", CLOCK_LIMIT);
  end

  // --------------------------------------------------------------------------
  // Known answers
  // --------------------------------------------------------------------------

  integer failed_checks = 0;
  integer cases         = 0;

  task automatic expect_value(input string what, input integer seen, input integer wanted);
    begin
      if (seen !== wanted) begin
        failed_checks = failed_checks + 1;
        if (failed_checks <= PRINTED)
          $display("check failed in %0s: %0s is %0d, expected %0d", case_name, what, seen, wanted);
      end
    end
  endtask

  task automatic begin_case(input string name);
    begin
      case_name = name;
      cases     = cases + 1;
      clear_events;
    end
  endtask

  task automatic expect_idle;
    begin
      expect_value("pd at rest", pd, 1);
      expect_value("rst_int at rest", rst_int, 1);
      expect_value("ready at rest", ready, 0);
    end
  endtask

  // --------------------------------------------------------------------------
  // dout source
  // --------------------------------------------------------------------------

  // dout changes just after each falling edge, as the comparator's does. The
  // 64 bits of the window go to the rising edges first .. first + 63, and
  // the filler everywhere else, so a window slipped by one edge changes the
  // count of an all-zero or all-one pattern.
  reg [63:0] window_bits  = 64'd0;
  integer    window_first = -1000;
  integer    next_rise;
  reg        filler       = 1'b0;
  reg        free_running = 1'b0;

  always @(negedge clk1) begin
    #2;
    next_rise = rises_now() + 1;
    if (free_running) begin
      dout = $random(seed);
    end else if (next_rise >= window_first && next_rise < window_first + 64) begin
      dout = window_bits[next_rise - window_first];
    end else begin
      dout = filler;
    end
  end

  function integer ones_in(input [63:0] bits);
    integer i;
    begin
      ones_in = 0;
      for (i = 0; i < 64; i = i + 1) ones_in = ones_in + bits[i];
    end
  endfunction

  // n ones spread over the 64 samples
  function [63:0] spread(input integer n);
    integer i;
    begin
      for (i = 0; i < 64; i = i + 1) spread[i] = ((i + 1) * n / 64) != (i * n / 64);
    end
  endfunction

  function [63:0] random_bits;
    begin
      random_bits = {$random(seed), $random(seed)};
    end
  endfunction

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  // Start rises after rising edge k, is seen by the second stage at k + 2,
  // power-down is released on falling edge k + 2, reset ends on falling edge
  // k + 18, samples are taken on rising edges k + 19 to k + 82 and ready
  // rises on k + 82. Ready falls on the third rising edge after start falls.
  task automatic conversion(input string name, input [63:0] bits, input reg fill, input integer hold);
    integer k, m;
    begin
      begin_case(name);
      k = rises_now() + 1;
      window_bits  = bits;
      window_first = k + 19;
      filler       = fill;
      at_period(k, pick_phase());
      start = 1'b1;

      at_period(k + 82 + hold, pick_phase());
      m     = k + 82 + hold;
      start = 1'b0;
      at_period(m + 6, 20.0);

      expect_value("power-down release edge", pd_fell, fall(k + 2));
      expect_value("reset end edge", rst_fell, fall(k + 18));
      expect_value("ready rise edge", ready_rose, rise(k + 82));
      expect_value("count at ready", count_at_ready, ones_in(bits));
      expect_value("power-down edge", pd_rose, fall(k + 82));
      expect_value("reset edge", rst_rose, fall(k + 82));
      expect_value("ready fall edge", ready_fell, rise(m + 3));
      expect_value("power-down changes", pd_falls + pd_rises, 2);
      expect_value("reset changes", rst_falls + rst_rises, 2);
      expect_value("ready changes", ready_rises + ready_falls, 2);
      expect_value("count held", count, ones_in(bits));
      expect_idle;
      window_first = -1000;
    end
  endtask

  // Start held for d rising edges, then dropped. The request is seen on
  // edges k + 2 to k + d + 1, so ready comes only for d of 80 or more.
  task automatic abort_after(input integer d);
    integer    k;
    reg [63:0] bits;
    begin
      begin_case($sformatf("abort after %0d clocks", d));
      k            = rises_now() + 1;
      bits         = random_bits();
      window_bits  = bits;
      window_first = k + 19;
      filler       = $random(seed);
      at_period(k, 5.0 + ($random(seed) & 15));
      start = 1'b1;
      at_period(k + d, (d == 0) ? 60.0 : pick_phase());
      start = 1'b0;
      at_period(k + d + 8, 20.0);

      if (d == 0) begin
        expect_value("power-down changes", pd_falls + pd_rises, 0);
      end else begin
        expect_value("power-down release edge", pd_fell, fall(k + 2));
        expect_value("power-down changes", pd_falls + pd_rises, 2);
      end

      if (d >= 1 && d < 80) begin
        expect_value("power-down edge", pd_rose, fall(k + d + 2));
        expect_value("ready changes", ready_rises + ready_falls, 0);
        if (d >= 17) begin
          expect_value("reset end edge", rst_fell, fall(k + 18));
          expect_value("reset edge", rst_rose, fall(k + d + 2));
        end else begin
          expect_value("reset changes", rst_falls + rst_rises, 0);
        end
      end

      if (d >= 80) begin
        expect_value("ready rise edge", ready_rose, rise(k + 82));
        expect_value("ready fall edge", ready_fell, rise(k + d + 3));
        expect_value("count at ready", count_at_ready, ones_in(bits));
        expect_value("power-down edge", pd_rose, fall(k + 82));
      end
      expect_idle;
      window_first = -1000;
    end
  endtask

  // Start falls and rises again while a conversion runs, with dout random.
  task automatic restart(input integer d, input real gap);
    integer k, i;
    begin
      begin_case($sformatf("restart after %0d clocks, low %0.0f ns", d, gap));
      free_running = 1'b1;
      k = rises_now() + 1;
      at_period(k, 30.0);
      start = 1'b1;
      at_period(k + d, 30.0);
      start = 1'b0;
      #(gap);
      start = 1'b1;
      i = 0;
      while (ready !== 1'b1 && i < 100) begin
        at_period(rises_now() + 1, 10.0);
        i = i + 1;
      end
      expect_value("ready after the restart", ready, 1);
      at_period(rises_now() + 1, pick_phase());
      start = 1'b0;
      at_period(rises_now() + 6, 20.0);
      expect_idle;
      free_running = 1'b0;
    end
  endtask

  // Start falls after ready and rises again gap ns later, before ready has
  // fallen. The controller sees the gap only if a rising edge falls in it:
  // then ready falls on the third edge and a new conversion follows the
  // second start. Otherwise ready and the old count stay, and no conversion
  // starts until start falls again.
  task automatic early_restart(input real gap);
    integer    k, m, j;
    reg [63:0] first_bits, second_bits;
    begin
      begin_case($sformatf("start again %0.0f ns after it fell", gap));
      first_bits   = random_bits();
      second_bits  = random_bits();
      k            = rises_now() + 1;
      window_bits  = first_bits;
      window_first = k + 19;
      filler       = 1'b0;
      at_period(k, 20.0);
      start = 1'b1;

      at_period(k + 84, 30.0);
      m     = k + 84;
      start = 1'b0;
      #(gap);
      j            = rises_now();
      window_bits  = second_bits;
      window_first = j + 19;
      start        = 1'b1;

      if (j == m) begin
        at_period(m + 90, 20.0);
        $display("early restart: start low for %0.0f ns with no rising edge in the gap: ready stays high, count stays %0d from the first conversion, no conversion starts",
                 gap, count);
        expect_value("ready held", ready, 1);
        expect_value("ready changes", ready_rises + ready_falls, 1);
        expect_value("power-down changes", pd_falls + pd_rises, 2);
        expect_value("count held", count, ones_in(first_bits));
        at_period(rises_now() + 1, 30.0);
        m     = rises_now();
        start = 1'b0;
        at_period(m + 6, 20.0);
        expect_value("ready fall edge", ready_fell, rise(m + 3));
      end else begin
        at_period(j + 84, 20.0);
        $display("early restart: start low for %0.0f ns across %0d rising edge(s): ready falls on rising edge %0d after start fell, a new conversion ends %0d clocks after the second start with count %0d",
                 gap, j - m, (ready_fell - rise(m)) / 2, (ready_rose - rise(j)) / 2, count_at_ready);
        expect_value("ready fall edge", ready_fell, rise(m + 3));
        expect_value("second release edge", pd_fell, fall(j + 2));
        expect_value("second ready edge", ready_rose, rise(j + 82));
        expect_value("second count", count_at_ready, ones_in(second_bits));
        at_period(rises_now() + 1, 30.0);
        m     = rises_now();
        start = 1'b0;
        at_period(m + 6, 20.0);
      end
      expect_idle;
      window_first = -1000;
    end
  endtask

  // rst_n falls d clocks after start rose and stays low for about width ns.
  // With start held, a new conversion follows the release as after any start.
  task automatic reset_during(input integer d, input real width, input reg keep_start);
    integer    k, j;
    real       raised;
    reg [63:0] bits;
    begin
      begin_case($sformatf("rst_n %0d clocks into a conversion, low %0.0f ns%0s", d, width,
                           keep_start ? ", start held" : ""));
      bits         = random_bits();
      k            = rises_now() + 1;
      window_first = -1000;
      filler       = $random(seed);
      raised       = 5.0 + (($random(seed) & 32'h7fff) % 30);
      at_period(k, raised);
      start = 1'b1;

      at_period(k + d, (d == 0) ? raised + 3.0 : pick_phase());
      rst_n = 1'b0;
      #1;
      expect_value("pd in reset", pd, 1);
      expect_value("rst_int in reset", rst_int, 1);
      expect_value("ready in reset", ready, 0);
      expect_value("count in reset", count, 0);
      if (!keep_start) start = 1'b0;
      #(away_from_edges($realtime + width - 1.0) - $realtime);
      rst_n = 1'b1;
      j     = rises_now();
      clear_events;

      if (keep_start) begin
        window_bits  = bits;
        window_first = j + 19;
        at_period(j + 84, pick_phase());
        expect_value("release edge after reset", pd_fell, fall(j + 2));
        expect_value("ready edge after reset", ready_rose, rise(j + 82));
        expect_value("count after reset", count_at_ready, ones_in(bits));
        drop_start;
      end else begin
        at_period(j + 6, 20.0);
        expect_value("power-down changes after reset", pd_falls + pd_rises, 0);
        expect_value("count after reset", count, 0);
        expect_idle;
      end
      window_first = -1000;
    end
  endtask

  task automatic drop_start;
    integer m;
    begin
      m     = rises_now();
      start = 1'b0;
      at_period(m + 6, 20.0);
      expect_value("ready fall edge", ready_fell, rise(m + 3));
      expect_idle;
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  integer n, d, g;
  integer failures;
  integer edges_since;
  real    gaps [0:8];

  initial begin
    // Power-up with every register unknown, then reset
    at_period(2, 30.0);
    rst_n = 1'b0;
    #1;
    comparing  = 1'b1;
    first_edge = 2 * rises_now() + 1;
    clear_events;
    at_period(4, 70.0);
    rst_n = 1'b1;
    at_period(6, 20.0);

    // Known counts
    conversion("all zeros", 64'd0, 1'b1, 2);
    conversion("all ones", ~64'd0, 1'b0, 2);
    conversion("alternating from one", {32{2'b01}}, 1'b0, 2);
    conversion("alternating from zero", {32{2'b10}}, 1'b1, 2);
    conversion("start dropped at once after ready", spread(21), 1'b1, 0);
    conversion("start held 40 clocks past ready", spread(43), 1'b0, 40);
    for (n = 0; n <= 64; n = n + 1)
      conversion($sformatf("spread count %0d", n), spread(n), n[0], 1 + n % 3);
    for (n = 0; n < RANDOM_RUNS; n = n + 1)
      conversion($sformatf("random pattern %0d", n), random_bits(), $random(seed), 2);

    // Aborts at every clock of the conversion
    for (d = 0; d <= 84; d = d + 1) abort_after(d);

    // Restarts inside a conversion
    for (d = 1; d <= 81; d = d + 16)
      for (g = 25; g <= 325; g = g + 60) restart(d, g);

    // Start again before ready has fallen
    gaps[0] = 25.0;  gaps[1] = 60.0;  gaps[2] = 65.0;
    gaps[3] = 80.0;  gaps[4] = 130.0; gaps[5] = 180.0;
    gaps[6] = 250.0; gaps[7] = 300.0; gaps[8] = 450.0;
    for (g = 0; g < 9; g = g + 1) early_restart(gaps[g]);

    // rst_n at any time
    for (d = 0; d <= 90; d = d + 5) begin
      reset_during(d, 20.0, 1'b1);
      reset_during(d, 250.0, 1'b0);
    end
    for (g = 0; g < 9; g = g + 1) reset_during(80 + g % 4, 40.0 + 30.0 * g, g % 2);

    // Every edge since the first reset must have been compared.
    edges_since = 2 * rises_now() + 1 - first_edge;
    if (compared < edges_since - 1) begin
      $display("the comparison ran on %0d of %0d edges", compared, edges_since);
      failed_checks = failed_checks + 1;
    end

    failures = mismatches + failed_checks;
    $display("logic bench: %0d cases, %0d edges compared, %0d mismatches with the model, %0d failed checks",
             cases, compared, mismatches, failed_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
