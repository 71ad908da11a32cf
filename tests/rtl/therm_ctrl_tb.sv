// Sequence test of therm_ctrl with a short conversion.
`timescale 1ns/1ps
module therm_ctrl_tb;

  localparam int N = 16;
  localparam int GUARD = 4;
  localparam int HALF = N / 2;
  localparam logic [15:0] TRIM = 16'd27626;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic        decision = 1'b0;
  logic        en_a, run, mode, clear, aclk, ready;
  logic [14:0] count_13, count_310;
  logic [15:0] temp_code;

  therm_ctrl #(.N(N), .READY_GUARD(GUARD)) dut (
    .clk, .en, .trim(TRIM), .decision, .en_a, .run, .mode, .clear, .aclk,
    .count_13, .count_310, .temp_code, .ready
  );

  always #500 clk = ~clk;

  // CHECK BOOKKEEPING
  int failures = 0;
  task automatic check(input string name, input bit ok);
    if (ok) $display("PASS %s", name);
    else begin
      $display("FAIL %s", name);
      failures++;
    end
  endtask

  // DECISION PATTERN
  // Cycle k of the run carries bit (k*5 + k/3) % 7 < 3, a pattern with no short period.
  function automatic bit pattern(input int k);
    return ((k * 5 + k / 3) % 7) < 3;
  endfunction

  // EXPECTED CODE
  // Written apart from the logic: integer reading, then the curvature term.
  `include "curvature.svh"
  function automatic logic [15:0] expected_code(input int d13, input int d310);
    longint c, lin, corr;
    c    = (7 * d13 - 2 * d310) * (16384 / N);
    lin  = (longint'(TRIM) * c) >>> 15;
    corr = (longint'(CURV_K2) * lin * (lin - CURV_T0)) >>> CURV_SHIFT;
    return 16'(lin - corr - 17482);
  endfunction

  // READY EDGES
  realtime ready_fell = 0, ready_rose = 0;
  always @(negedge ready) ready_fell = $realtime;
  always @(posedge ready) ready_rose = $realtime;

  int cycle = -1;
  int edges_to_run;
  int sum_first, sum_13, sum_second;
  bit mode_ok = 1, clear_ok = 1, ready_ok = 1, aclk_ok = 1, aclk_wait_ok = 1;

  // DRIVE THE DECISION
  // A new decision appears 30 ns after each rising edge, as the comparator's does.
  always @(posedge clk) begin
    if (run) cycle++;
    #30 decision = run ? pattern(cycle + 1) : 1'b0;
  end

  initial begin
    repeat (3) @(posedge clk);
    check("powerdown_outputs", !en_a && !run && !ready && aclk && clear && count_13 == 0);

    // ENABLE
    @(negedge clk);
    #100 en = 1'b1;
    #1 check("en_a_at_once", en_a);

    // An idle aclk is high. The analog clock starts in the low phase after the 30th edge.
    edges_to_run = 0;
    while (!run) begin
      @(posedge clk);
      edges_to_run++;
      #1;
      if (!run) begin
        #700 if ((edges_to_run < 30) ? (aclk !== 1'b1) : (aclk !== 1'b0)) aclk_wait_ok = 0;
      end
    end
    check("wait_34_edges", edges_to_run == 34);
    check("aclk_only_in_lead", aclk_wait_ok);
    $display("edges from EN to run: %0d", edges_to_run);

    // FIRST CONVERSION
    for (int k = 0; k < 2 * N; k++) begin
      // state during cycle k (k = 0 is the first cycle after run rose)
      bit want_mode, want_clear;
      want_mode  = (k < HALF) || (k >= HALF + N);
      want_clear = (k == 0) || (k == HALF) || (k == HALF + N);
      if (mode != want_mode) mode_ok = 0;
      if (clear != want_clear) clear_ok = 0;
      if (k < HALF) sum_first += pattern(k);
      else if (k < HALF + N) sum_13 += pattern(k);
      else sum_second += pattern(k);
      #200 if (aclk !== 1'b1) aclk_ok = 0;
      #400 if (aclk !== 1'b0) aclk_ok = 0;
      @(posedge clk);
      #1;
    end
    check("mode_order_310_13_310", mode_ok);
    check("clear_first_cycle", clear_ok);
    check("aclk_runs", aclk_ok);
    check("count_13", count_13 == 15'(sum_13));
    check("count_310", count_310 == 15'(sum_first + sum_second));
    check("temp_code", temp_code == expected_code(sum_13, sum_first + sum_second));
    $display("counts %0d %0d code %0d", count_13, count_310, $signed(temp_code));

    // READY AROUND THE SECOND UPDATE
    // The first update fell at the edge just passed, so READY stays low for GUARD cycles, rises,
    // and falls GUARD cycles before the second update at edge 2N.
    for (int k = 0; k < 2 * N + GUARD + 2; k++) begin
      bit want_ready;
      want_ready = (k >= GUARD && k < 2 * N - GUARD) || k >= 2 * N + GUARD;
      if (ready != want_ready) begin
        ready_ok = 0;
        $display("ready %0d in cycle %0d", ready, k);
      end
      @(posedge clk);
      #1;
    end
    check("ready_low_around_update", ready_ok);

    // READ RULE
    // Two READY reads under 6 us apart, plus 1 us for the reader's synchroniser, must not fit
    // inside READY's low span around an update, even with CLK 10% fast.
    check("read_rule_6us", ready_rose > ready_fell && (ready_rose - ready_fell) / 1.1 > 7000.0);
    $display("ready low for %0.0f ns around the update", ready_rose - ready_fell);

    // POWER-DOWN MID-CONVERSION
    repeat (5) @(posedge clk);
    #250 en = 1'b0;
    #1 check("powerdown_resets", !en_a && !run && !ready && clear && count_13 == 0 && count_310 == 0);
    // The clock gate holds aclk high from EN falling on.
    @(negedge clk);
    #1 check("aclk_stops_high", aclk);
    repeat (3) @(posedge clk);
    #1 check("aclk_stays_high", aclk);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("FAIL timeout");
    $finish;
  end

endmodule
