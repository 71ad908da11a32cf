// Sequence test of therm_ctrl with a short conversion, with the first D310 window at N/2 as in the
// product and, in a second instance, at 3 cycles.
`timescale 1ns/1ps
module therm_ctrl_tb;

  localparam int N = 16;
  localparam int GUARD = 4;
  localparam int HALF = N / 2;
  localparam int SHORT_FIRST = 3;           // the second instance's first D310 window
  localparam logic [15:0] TRIM = 16'd27626;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic        decision = 1'b0;
  logic        en_a, run, mode, chop, clear, aclk, ready;
  logic [14:0] count_13, count_310;
  logic [15:0] temp_code;

  therm_ctrl #(.N(N), .READY_GUARD(GUARD)) dut (
    .clk, .en, .trim(TRIM), .decision, .en_a, .run, .mode, .chop, .clear, .aclk,
    .count_13, .count_310, .temp_code, .ready
  );

  // The same clock, EN and decisions, so both start their run at the same edge.
  logic        short_run, short_mode, short_chop, short_clear;
  logic [14:0] short_count_13, short_count_310;
  logic [15:0] short_temp_code;

  therm_ctrl #(.N(N), .FIRST(SHORT_FIRST), .READY_GUARD(GUARD)) dut_short (
    .clk, .en, .trim(TRIM), .decision, .en_a(), .run(short_run), .mode(short_mode),
    .chop(short_chop), .clear(short_clear), .aclk(), .count_13(short_count_13),
    .count_310(short_count_310), .temp_code(short_temp_code), .ready()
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
  // Cycle k of the run carries bit (k*5 + k/3) % 7 < 2, a pattern with no short period. It has 2 or
  // 3 ones in any 8 cycles, so a part's count and the count of its inverted bits always differ.
  function automatic bit pattern(input int k);
    return ((k * 5 + k / 3) % 7) < 2;
  endfunction

  // WINDOW SCHEDULE
  // Cycle k of a run (k = 0 is the first cycle after run rose) with a first D310 window of first
  // cycles: the part it lies in (0 D310 first, 1 D13 first, 2 D13 second, 3 D310 second), and
  // whether it is the part's first cycle. A conversion is first + 3 N/2 cycles.
  function automatic int part_of(input int k, input int first);
    int at;
    at = k % (first + 3 * HALF);
    return at < first ? 0 : 1 + (at - first) / HALF;
  endfunction

  function automatic bit part_start(input int k, input int first);
    int at;
    at = k % (first + 3 * HALF);
    return at == 0 || (at >= first && (at - first) % HALF == 0);
  endfunction

  // The counted bit: the decision, inverted in parts 2 and 3 (chop state 1).
  function automatic int counted(input int k, input int first);
    return part_of(k, first) >= 2 ? 1 - pattern(k) : pattern(k);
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
  int sum_13, sum_310, short_13, short_310;
  int length [2][4];                        // cycles of each part of the first conversion
  int seen [2] = '{-1, -1};                 // part of each instance, counted from its clear pulses
  bit mode_ok = 1, chop_ok = 1, clear_ok = 1, ready_ok = 1, aclk_ok = 1, aclk_wait_ok = 1;
  bit short_ok = 1, inversion_told = 1;

  // DRIVE THE DECISION
  // A new decision appears 30 ns after each rising edge, as the comparator's does.
  always @(posedge clk) begin
    if (run) cycle++;
    #30 decision = run ? pattern(cycle + 1) : 1'b0;
  end

  initial begin
    repeat (3) @(posedge clk);
    check("powerdown_outputs", !en_a && !run && !ready && !chop && aclk && clear && count_13 == 0);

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
    // Both instances are followed through the product instance's first conversion; the short
    // one's first conversion ends 5 cycles earlier and its next one has begun.
    for (int k = 0; k < 2 * N; k++) begin
      // state during cycle k (k = 0 is the first cycle after run rose)
      int part, short_part;
      part = part_of(k, HALF);
      short_part = part_of(k, SHORT_FIRST);
      if (mode != (part == 0 || part == 3)) mode_ok = 0;
      if (chop != (part >= 2)) chop_ok = 0;
      if (clear != part_start(k, HALF)) clear_ok = 0;
      if (!short_run || short_mode != (short_part == 0 || short_part == 3) || short_chop != (short_part >= 2)
          || short_clear != part_start(k, SHORT_FIRST)) short_ok = 0;
      // Part lengths as each instance's clear pulses mark them.
      if (clear) seen[0]++;
      if (short_clear) seen[1]++;
      for (int i = 0; i < 2; i++) if (seen[i] >= 0 && seen[i] < 4) length[i][seen[i]] += 1;
      if (part == 1 || part == 2) sum_13 += counted(k, HALF);
      else                        sum_310 += counted(k, HALF);
      if (k < SHORT_FIRST + 3 * HALF) begin
        if (short_part == 1 || short_part == 2) short_13 += counted(k, SHORT_FIRST);
        else                                    short_310 += counted(k, SHORT_FIRST);
      end
      #200 if (aclk !== 1'b1) aclk_ok = 0;
      #400 if (aclk !== 1'b0) aclk_ok = 0;
      @(posedge clk);
      #1;
    end

    // The pattern must tell a counted bit from an uncounted one in every chop state 1 part.
    for (int first = SHORT_FIRST; first <= HALF; first += HALF - SHORT_FIRST)
      for (int part = 2; part < 4; part++) begin
        int ones, start;
        ones = 0;
        start = first + (part - 1) * HALF;
        for (int k = start; k < start + HALF; k++) ones += pattern(k);
        if (2 * ones == HALF) inversion_told = 0;
      end
    check("pattern_tells_inversion", inversion_told);

    check("mode_order_310_13_13_310", mode_ok);
    check("chop_order_0_0_1_1", chop_ok);
    check("clear_first_cycle", clear_ok);
    check("window_lengths", length[0][0] == HALF && length[0][1] == HALF && length[0][2] == HALF
                            && length[0][3] == HALF);
    check("aclk_runs", aclk_ok);
    check("count_13", count_13 == 15'(sum_13));
    check("count_310", count_310 == 15'(sum_310));
    check("temp_code", temp_code == expected_code(sum_13, sum_310));
    $display("counts %0d %0d code %0d", count_13, count_310, $signed(temp_code));

    // FIRST D310 WINDOW OF 3 CYCLES
    check("short_first_sequence", short_ok);
    check("short_first_window_lengths", length[1][0] == SHORT_FIRST && length[1][1] == HALF
                                        && length[1][2] == HALF && length[1][3] == HALF);
    check("short_first_count_13", short_count_13 == 15'(short_13));
    check("short_first_count_310", short_count_310 == 15'(short_310));
    check("short_first_temp_code", short_temp_code == expected_code(short_13, short_310));
    $display("short first window: counts %0d %0d code %0d", short_count_13, short_count_310,
             $signed(short_temp_code));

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
    #1 check("powerdown_resets", !en_a && !run && !ready && !chop && clear && count_13 == 0 && count_310 == 0);
    check("short_first_powerdown_resets", !short_run && !short_chop && short_mode && short_clear
                                          && short_count_13 == 0 && short_count_310 == 0);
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
