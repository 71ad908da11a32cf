// Self-checking testbench of therm_ctrl at the product N around the real-number model of the analog macro.
`timescale 1ns/1ps

// READER IN ITS OWN CLOCK DOMAIN
// A firmware reader that follows the read rule: READY, the word as two bytes, READY again. Its
// synchroniser is modelled as a delay of 0 to 1 us drawn anew for each READY read, which covers
// any synchroniser of up to 1 us latency and lets the two reads see unequal delays.
module therm_ready_reader #(
  parameter real PERIOD_NS = 141.3,
  parameter real START_NS  = 0.0,      // delay from the window opening to the first poll
  parameter int  SPAN      = 40,       // reader cycles from the first to the second READY read
  parameter real LIMIT_NS  = 6000.0,   // longest accepted span, the read rule's
  parameter bit  SPREAD    = 1'b1,     // bytes at drawn cycles, else at the span's two ends
  parameter int  SEED      = 1
) (
  input  logic        open,
  input  logic        ready,
  input  logic [15:0] word,
  input  int          serial,          // results so far, changes with the word
  output int          trials,
  output int          accepted,
  output int          torn,
  output int          across           // trials with an update between the READY reads
);

  localparam real SYNC_NS = 1000.0;

  int unsigned state = SEED;
  function automatic int unsigned draw(input int unsigned range);
    state = state * 32'd1103515245 + 32'd12345;
    return (state >> 8) % range;
  endfunction

  // READY HISTORY
  localparam int KEPT = 8;
  real  edge_time  [KEPT];
  logic edge_value [KEPT];
  int   edges = 0;

  always @(ready) begin
    edge_time[edges % KEPT]  = $realtime;
    edge_value[edges % KEPT] = ready;
    edges++;
  end

  function automatic logic ready_before(input real delay);
    real at;
    at = $realtime - delay;
    for (int k = edges - 1; k >= 0 && k >= edges - KEPT; k--)
      if (edge_time[k % KEPT] <= at) return edge_value[k % KEPT];
    return 1'bx;
  endfunction

  // CLOCK
  logic clock = 1'b0;
  bit   busy = 1'b0;

  always begin
    wait (open);
    #(START_NS + draw(1000) * PERIOD_NS / 1000.0);
    while (open || busy) begin
      #(PERIOD_NS / 2.0) clock = 1'b1;
      #(PERIOD_NS / 2.0) clock = 1'b0;
    end
  end

  // READ SEQUENCE
  int          low_at, high_at, first_serial, low_serial, high_serial;
  logic [7:0]  low_byte, high_byte;
  logic [15:0] low_word;
  logic        second;

  initial begin
    trials = 0;
    accepted = 0;
    torn = 0;
    across = 0;
    forever begin
      @(posedge clock);
      if (!open || ready_before(draw(1001) * SYNC_NS / 1000.0) !== 1'b1) continue;
      busy = 1'b1;
      first_serial = serial;
      if (SPREAD) begin
        low_at  = 1 + draw(SPAN - 2);
        high_at = low_at + 1 + draw(SPAN - 1 - low_at);
      end else begin
        low_at  = 1;
        high_at = SPAN - 1;
      end

      for (int k = 1; k <= SPAN; k++) begin
        @(posedge clock);
        if (k == low_at) begin
          low_byte   = word[7:0];
          low_word   = word;
          low_serial = serial;
        end
        if (k == high_at) begin
          high_byte   = word[15:8];
          high_serial = serial;
        end
      end
      second = ready_before(draw(1001) * SYNC_NS / 1000.0);

      trials++;
      if (serial != first_serial) across++;
      if (second === 1'b1 && SPAN * PERIOD_NS < LIMIT_NS) begin
        accepted++;
        if (low_serial != high_serial || {high_byte, low_byte} != low_word) torn++;
      end
      busy = 1'b0;
      repeat (draw(4)) @(posedge clock);
    end
  end

endmodule


// PART COUNTS
// The bench's own count of each window part, from the pins alone: the decision sampled at the
// falling CLK edge, as the logic samples it, inverted while CHOP is high, and summed from a cycle
// with CLEAR high up to the cycle before the next one. Parts are numbered in their order from the
// cycle at which run rose, four to a conversion, and each is kept when the next one starts, so the
// outputs hold the last complete part of each position.
module therm_part_counter (
  input  logic clk,
  input  logic run,
  input  logic chop,
  input  logic clear,
  input  logic decision,
  output int   d310_first,    // part 0
  output int   d13_first,     // part 1
  output int   d13_second,    // part 2
  output int   d310_second    // part 3
);

  logic sampled = 1'b0;
  int   sum = 0;
  int   position = -1;        // the part being counted, -1 before the first

  initial begin
    d310_first = 0;
    d13_first = 0;
    d13_second = 0;
    d310_second = 0;
  end

  always @(negedge clk) sampled = decision;

  // The pins are read as they were before the edge, since the logic's own updates at this edge land
  // after this block has run. A part cut short by power-down is dropped.
  always @(posedge clk) begin
    if (run === 1'b1) begin
      if (clear === 1'b1) begin
        case (position)
          0:       d310_first = sum;
          1:       d13_first = sum;
          2:       d13_second = sum;
          3:       d310_second = sum;
          default: ;
        endcase
        sum = 0;
        position = (position + 1) % 4;
      end
      sum += int'(sampled ^ chop);
    end else position = -1;
  end

endmodule


module therm_logic_tb;

  localparam int  N = 16384;
  localparam int  GUARD = 4;
  localparam int  CONVERSION = 2 * N;      // cycles from one update to the next
  localparam real VREF = 1.2;
  localparam int  KELVIN_64 = 17482;       // 273.15 K in 1/64 K, rounded as the logic does
  localparam int  INITIAL_TRIM = 30000;    // any word, before the trim
  // Each window part ends with its own residue of under 1 count (the integrator's state when the
  // part ends, over VREF), and D13 and D310 each have two parts.
  localparam int  QUANTISATION = 7 * 2 + 2 * 2;  // counts of C
  localparam real CONVERTER_OFFSET_V = 150e-6;  // the offset check's model offset, dV-referred

  `include "curvature.svh"

  real  temp_c;
  real  series_ohm;
  real  vref = VREF;
  real  clk_half = 500.0;
  logic clk = 1'b0;
  logic en;                                // falls from unknown at the start, which resets the logic
  logic [15:0] trim = 16'(INITIAL_TRIM);
  logic en_a, run, mode, chop, clear, aclk, decision, ready;
  logic [14:0] count_13, count_310;
  logic [15:0] temp_code;
  int   part_d310_first, part_d13_first, part_d13_second, part_d310_second;

  therm_ctrl #(.N(N), .READY_GUARD(GUARD)) control (
    .clk, .en, .trim, .decision,
    .en_a, .run, .mode, .chop, .clear, .aclk, .count_13, .count_310, .temp_code, .ready
  );

  therm_analog_model #(
`include "therm_analog_tt.svh"
  ) analog (
    .temp_c, .series_ohm, .vref, .en_a, .run, .mode, .chop, .clear, .aclk, .bit_out(decision)
  );

  therm_part_counter parts (
    .clk, .run, .chop, .clear, .decision, .d310_first(part_d310_first),
    .d13_first(part_d13_first), .d13_second(part_d13_second), .d310_second(part_d310_second)
  );

  // OFFSET PAIR
  // A second logic and model, whose model carries a converter offset, with its own EN. It is
  // enabled only for the offset check and shares the clock, the trim word and the temperature.
  logic offset_en;
  logic offset_en_a, offset_run, offset_mode, offset_chop, offset_clear, offset_aclk;
  logic offset_decision, offset_ready;
  logic [14:0] offset_count_13, offset_count_310;
  logic [15:0] offset_code;
  int   offset_d310_first, offset_d13_first, offset_d13_second, offset_d310_second;

  therm_ctrl #(.N(N), .READY_GUARD(GUARD)) offset_control (
    .clk, .en(offset_en), .trim, .decision(offset_decision), .en_a(offset_en_a), .run(offset_run),
    .mode(offset_mode), .chop(offset_chop), .clear(offset_clear), .aclk(offset_aclk),
    .count_13(offset_count_13), .count_310(offset_count_310), .temp_code(offset_code),
    .ready(offset_ready)
  );

  therm_analog_model #(
`include "therm_analog_tt.svh"
    , .OFFSET_V(CONVERTER_OFFSET_V)
  ) offset_analog (
    .temp_c, .series_ohm, .vref, .en_a(offset_en_a), .run(offset_run), .mode(offset_mode),
    .chop(offset_chop), .clear(offset_clear), .aclk(offset_aclk), .bit_out(offset_decision)
  );

  therm_part_counter offset_parts (
    .clk, .run(offset_run), .chop(offset_chop), .clear(offset_clear),
    .decision(offset_decision), .d310_first(offset_d310_first), .d13_first(offset_d13_first),
    .d13_second(offset_d13_second), .d310_second(offset_d310_second)
  );

  always #(clk_half) clk = ~clk;

  // CHECK BOOKKEEPING
  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input bit ok, input string figure);
    checks++;
    if (ok) $display("PASS %s", name);
    else begin
      $display("FAIL %s %s", name, figure);
      failures++;
    end
  endtask

  function automatic string celsius_name(input int celsius);
    string name;
    if (celsius < 0) name = $sformatf("m%0dc", -celsius);
    else             name = $sformatf("%0dc", celsius);
    return name;
  endfunction

  // MODEL EQUATIONS
  // The model's delta-VBEs in real arithmetic at any temperature, from its own parameters. Every
  // static reading compares them with the model's live values.
  localparam real BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19;

  function automatic real delta_v(input real celsius, input real series, input bit upper);
    real kelvin, offset, emission, current_1, current_3, current_10, resistance;
    kelvin     = celsius + 273.15;
    offset     = kelvin - analog.T_REF;
    emission   = analog.EMISSION * (1.0 + offset * (analog.EMISSION_TC1 + offset
                 * (analog.EMISSION_TC2 + offset * analog.EMISSION_TC3)));
    current_1  = analog.UNIT_CURRENT * (1.0 + offset * (analog.UNIT_CURRENT_TC1 + offset * analog.UNIT_CURRENT_TC2));
    current_3  = analog.RATIO_13 * current_1;
    current_10 = analog.RATIO_310 * current_3;
    resistance = analog.R_INTERNAL * (1.0 + offset * (analog.R_INTERNAL_TC1 + offset * analog.R_INTERNAL_TC2)) + series;
    if (upper) return emission * BOLTZMANN_Q * kelvin * $ln(analog.RATIO_310) + (current_10 - current_3) * resistance;
    else       return emission * BOLTZMANN_Q * kelvin * $ln(analog.RATIO_13) + (current_3 - current_1) * resistance;
  endfunction

  function automatic real counts_per_volt(input int cycles);
    return cycles * analog.CAP_RATIO / VREF;
  endfunction

  function automatic real ideal_combined(input real celsius, input real series);
    return counts_per_volt(N) * (7.0 * delta_v(celsius, series, 0) - 2.0 * delta_v(celsius, series, 1));
  endfunction

  // READING IN REAL ARITHMETIC
  // The logic's gain and curvature correction without truncation, with 273.15 K exact.
  function automatic real corrected_64(input real linear);
    return linear - (real'(CURV_K2) / 2.0 ** CURV_SHIFT) * linear * (linear - real'(CURV_T0));
  endfunction

  function automatic real ideal_reading(input real combined, input real word);
    return corrected_64(word * combined / 2.0 ** 15) / 64.0 - 273.15;
  endfunction

  // EXPECTED CODE
  // Written apart from the logic: integer reading, then the curvature term.
  function automatic logic [15:0] expected_code(input int d13, input int d310, input int word);
    longint c, lin, corr;
    c    = (7 * d13 - 2 * d310) * (16384 / N);
    lin  = (longint'(word) * c) >>> 15;
    corr = (longint'(CURV_K2) * lin * (lin - CURV_T0)) >>> CURV_SHIFT;
    return 16'(lin - corr - KELVIN_64);
  endfunction

  // CYCLE MONITOR
  // Sampled 1 ns after every rising CLK edge. Updates are predicted from the edge at which run
  // rose, so READY, the window parts and the outputs are judged against the conversion's own
  // schedule: parts of N/2 cycles, each begun by a cycle with CLEAR high, in the order D310 and
  // D13 in chop state 0, then D13 and D310 in chop state 1.
  logic [45:0] outputs, last_outputs;
  logic [52:0] pins;
  bit  monitor_on = 1'b0;
  bit  last_en = 1'b0;
  bit  update_next = 1'b0;
  int  since_run = -1;
  int  phase = -1;
  int  result_serial = 0;
  int  ready_errors = 0, hold_errors = 0, unknown_samples = 0, samples = 0, schedule_errors = 0;
  int  powerdown_errors = 0, powerdown_samples = 0;
  real first_ready_error = -1.0, first_hold_error = -1.0, first_schedule_error = -1.0;

  assign outputs = {count_13, count_310, temp_code};
  assign pins = {en_a, run, mode, chop, clear, aclk, ready, outputs};

  always @(posedge clk) if (update_next && en === 1'b1) result_serial <= result_serial + 1;

  always @(posedge clk) begin
    bit want_ready;
    int at;
    #1;
    if (monitor_on) begin
      samples++;
      // Icarus 13 misjudges $isunknown of a concatenation, so it is given one vector.
      if ($isunknown(pins)) unknown_samples++;
      if (en !== 1'b1) begin
        since_run = -1;
        powerdown_samples++;
        if (en_a !== 1'b0 || run !== 1'b0 || chop !== 1'b0 || ready !== 1'b0 || outputs !== '0) powerdown_errors++;
      end else begin
        if (since_run >= 0) since_run++;
        else if (run === 1'b1) since_run = 0;
        want_ready = since_run >= CONVERSION && since_run % CONVERSION >= GUARD
                     && since_run % CONVERSION < CONVERSION - GUARD;
        if (ready !== want_ready) begin
          if (ready_errors == 0) first_ready_error = $realtime;
          ready_errors++;
        end
        if (since_run >= 0) begin
          at = since_run % CONVERSION;
          if (run !== 1'b1 || mode !== (at < N / 2 || at >= 3 * N / 2) || chop !== (at >= N)
              || clear !== (at % (N / 2) == 0)) begin
            if (schedule_errors == 0) first_schedule_error = $realtime;
            schedule_errors++;
          end
        end
        if (last_en && outputs !== last_outputs && !(since_run >= CONVERSION && since_run % CONVERSION == 0)) begin
          if (hold_errors == 0) first_hold_error = $realtime;
          hold_errors++;
        end
      end
      phase = since_run < 0 ? -1 : since_run % CONVERSION;
      update_next = since_run >= 0 && (since_run + 1) % CONVERSION == 0;
      last_outputs = outputs;
      last_en = en === 1'b1;
    end
  end

  // READINGS
  logic [14:0] read_13, read_310;
  logic [15:0] read_code;
  real reading;
  int  read_parts [4];                     // D310 first, D13 first, D13 second, D310 second
  int  equation_errors = 0, window_errors = 0, part_errors = 0, sum_errors = 0, code_errors = 0;
  int  static_readings = 0;
  real worst_equation = 0.0, worst_window_13 = 0.0, worst_window_310 = 0.0, worst_part = 0.0;

  // Waits for the given number of results and then for READY, and reads the last result.
  task automatic read_at(input int serial);
    wait (result_serial >= serial);
    wait (ready === 1'b1);
    #1;
    read_13   = count_13;
    read_310  = count_310;
    read_code = temp_code;
    reading   = $signed(read_code) / 64.0;
    read_parts = '{part_d310_first, part_d13_first, part_d13_second, part_d310_second};
    if (read_code !== expected_code(read_13, read_310, trim)) code_errors++;
  endtask

  task automatic read_after(input int count);
    read_at(result_serial + count);
  endtask

  // A reading at a temperature held through the whole conversion: the bench's equations against
  // the model, each part's count and each window's sum against its ideal, and the logic's sums
  // against the bench's own part counts. A part's residue is under 1 count, so D13 and D310, of
  // two parts each, are within 2 counts.
  task automatic judge_static();
    real error_13, error_310, ideal_13, ideal_310, ideal_part;
    static_readings++;
    error_13  = abs_real(delta_v(temp_c, series_ohm, 0) - analog.dv13) / analog.dv13;
    error_310 = abs_real(delta_v(temp_c, series_ohm, 1) - analog.dv310) / analog.dv310;
    worst_equation = max_real(worst_equation, max_real(error_13, error_310));
    if (error_13 > 1e-12 || error_310 > 1e-12) equation_errors++;
    ideal_13  = counts_per_volt(N) * analog.dv13;
    ideal_310 = counts_per_volt(N) * analog.dv310;
    worst_window_13  = max_real(worst_window_13, abs_real(read_13 - ideal_13));
    worst_window_310 = max_real(worst_window_310, abs_real(read_310 - ideal_310));
    if (abs_real(read_13 - ideal_13) > 2.0 || abs_real(read_310 - ideal_310) > 2.0) window_errors++;
    for (int part = 0; part < 4; part++) begin
      ideal_part = (part == 0 || part == 3 ? ideal_310 : ideal_13) / 2.0;
      worst_part = max_real(worst_part, abs_real(read_parts[part] - ideal_part));
      if (abs_real(read_parts[part] - ideal_part) > 1.0) part_errors++;
    end
    if (read_13 != read_parts[1] + read_parts[2] || read_310 != read_parts[0] + read_parts[3]) sum_errors++;
  endtask

  function automatic real abs_real(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real max_real(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // READERS
  localparam int READERS = 24;
  localparam int BREAKERS = 4;
  bit open = 1'b0;
  int reader_trials [READERS + BREAKERS];
  int reader_accepted [READERS + BREAKERS];
  int reader_torn [READERS + BREAKERS];
  int reader_across [READERS + BREAKERS];

  // Periods of 130 to 176 ns, no multiple of CLK's, and spans from 2.3 us up to 5.99 us.
  for (genvar i = 0; i < READERS; i++) begin : follower
    localparam real PERIOD = 130.0 + 2.0 * i + 0.37;
    localparam int  SPAN = (i % 3 == 0) ? int'($floor(5990.0 / PERIOD))
                         : (i % 3 == 1) ? int'($floor(4500.0 / PERIOD)) : int'($floor(2300.0 / PERIOD));
    therm_ready_reader #(
      .PERIOD_NS(PERIOD), .START_NS(650.0 * i), .SPAN(SPAN), .SPREAD(i % 4 != 3), .SEED(101 + 17 * i)
    ) reader (
      .open, .ready, .word(temp_code), .serial(result_serial),
      .trials(reader_trials[i]), .accepted(reader_accepted[i]), .torn(reader_torn[i]),
      .across(reader_across[i])
    );
  end

  // Readers that break the rule, with 9 us between their READY reads, must be seen to accept a torn
  // word, so the torn count above is shown to work.
  for (genvar i = 0; i < BREAKERS; i++) begin : breaker
    localparam real PERIOD = 151.7 + 3.0 * i;
    therm_ready_reader #(
      .PERIOD_NS(PERIOD), .START_NS(9800.0 + 600.0 * i), .SPAN(int'($floor(9000.0 / PERIOD))),
      .LIMIT_NS(1.0e9), .SPREAD(1'b0), .SEED(7 + 5 * i)
    ) reader (
      .open, .ready, .word(temp_code), .serial(result_serial),
      .trials(reader_trials[READERS + i]), .accepted(reader_accepted[READERS + i]),
      .torn(reader_torn[READERS + i]), .across(reader_across[READERS + i])
    );
  end

  // SEQUENCE
  localparam int FIRST_CELSIUS = -40;
  localparam int LAST_CELSIUS = 125;
  localparam int STEP_CELSIUS = 15;
  localparam int POINTS = (LAST_CELSIUS - FIRST_CELSIUS) / STEP_CELSIUS + 1;

  int  trim_word, other_trim, combined_25, target;
  int  offset_parts_read [4], moved_13, moved_310, offset_errors = 0;
  logic [14:0] offset_read_13, offset_read_310;
  real offset_reading, offset_part_shift, offset_bound, offset_worst = 0.0, part_moved;
  real offset_worst_13 = 0.0, offset_worst_310 = 0.0;
  real term_quantisation, term_trim_quantisation, term_trim_rounding, term_truncation;
  real term_kelvin, term_model, budget, trim_exact, slope_max, slope_25, hottest_64, coldest_64;
  real code_per_count, error, worst_error, shift, expected_shift, bound;
  real point_reading [POINTS][2];
  real before_reading, ramp_start, ramp_mid, ramp_model, ramp_budget;
  real sum_13, sum_310, ramp_ideal, step_fraction;
  int  trials, accepted, torn, across, control_torn, bits_changed, fewest_bits;
  logic [15:0] previous_code;

  initial begin
    en = 1'b0;
    offset_en = 1'b0;
    temp_c = 25.0;
    series_ohm = 0.0;
    #1 monitor_on = 1'b1;

    // ENABLE
    #249 en = 1'b1;
    #1 check("en_a_at_once", en_a === 1'b1, $sformatf("en_a %b", en_a));

    // TRIM AT 25 C
    read_after(1);
    judge_static();
    combined_25 = 7 * read_13 - 2 * read_310;
    trim_word = int'($floor(2.0 ** 15 * 64.0 * 298.15 / combined_25 + 0.5));
    check("trim_word_fits", combined_25 > 0 && trim_word > 0 && trim_word < 65536,
          $sformatf("C %0d, word %0d", combined_25, trim_word));
    trim = 16'(trim_word);
    $display("trim_word = %0d", trim_word);

    // ERROR BUDGET
    // Each term is taken at its worst over -40 to 125 C, so one budget holds at every point. The
    // curvature correction's slope is below 1 over the range and scales the count terms.
    trim_exact = 2.0 ** 15 * 64.0 * 298.15 / ideal_combined(25.0, 0.0);
    hottest_64 = (LAST_CELSIUS + 273.15) * 64.0;
    coldest_64 = (FIRST_CELSIUS + 273.15) * 64.0;
    slope_max = 1.0 - (real'(CURV_K2) / 2.0 ** CURV_SHIFT) * (2.0 * coldest_64 - CURV_T0);
    code_per_count = trim_word / 2.0 ** 15 / 64.0;
    term_quantisation      = QUANTISATION * code_per_count * slope_max;
    term_trim_quantisation = (LAST_CELSIUS + 273.15) * QUANTISATION / (combined_25 - QUANTISATION) * slope_max;
    term_trim_rounding     = (LAST_CELSIUS + 273.15) * 0.5 / (trim_word - 0.5) * slope_max;
    // The two right shifts truncate in opposite senses: the linear one by under 1 LSB down, the
    // curvature one by under 1 LSB up, plus the correction's slope times the first.
    term_truncation        = (1.0 + (real'(CURV_K2) / 2.0 ** CURV_SHIFT) * (2.0 * hottest_64 - CURV_T0)) / 64.0;
    term_kelvin            = abs_real(KELVIN_64 - 273.15 * 64.0) / 64.0;
    // The model term is computed, not bounded: the worst difference between the reading that the
    // model's own delta-VBEs give with an unrounded trim and the die temperature, every 0.5 C
    // with 0 and 100 Ohm.
    term_model = 0.0;
    worst_error = 0.0;
    for (int half = 2 * FIRST_CELSIUS; half <= 2 * LAST_CELSIUS; half++)
      for (int r = 0; r < 2; r++)
        term_model = max_real(term_model,
                              abs_real(ideal_reading(ideal_combined(half / 2.0, 100.0 * r), trim_exact) - half / 2.0));
    budget = term_quantisation + term_trim_quantisation + term_trim_rounding + term_truncation
             + term_kelvin + term_model;
    $display("budget_quantisation_mc = %0.1f", 1000.0 * term_quantisation);
    $display("budget_trim_quantisation_mc = %0.1f", 1000.0 * term_trim_quantisation);
    $display("budget_trim_rounding_mc = %0.1f", 1000.0 * term_trim_rounding);
    $display("budget_truncation_mc = %0.1f", 1000.0 * term_truncation);
    $display("budget_kelvin_mc = %0.1f", 1000.0 * term_kelvin);
    $display("budget_model_mc = %0.1f", 1000.0 * term_model);
    $display("budget_mc = %0.1f", 1000.0 * budget);

    // RESOLUTION
    slope_25 = 1.0 - (real'(CURV_K2) / 2.0 ** CURV_SHIFT) * (2.0 * 298.15 * 64.0 - CURV_T0);
    $display("resolution_mc = %0.2f", 1000.0 * code_per_count * slope_25);
    $display("code_lsb_mc = %0.3f", 1000.0 / 64.0);

    // TEMPERATURE SWEEP
    // A conversion in progress mixes temperatures, so the result that straddles a change is dropped.
    for (int point = 0; point < POINTS; point++) begin
      for (int r = 0; r < 2; r++) begin
        temp_c = FIRST_CELSIUS + STEP_CELSIUS * point;
        series_ohm = 100.0 * r;
        read_after(2);
        judge_static();
        point_reading[point][r] = reading;
        error = reading - temp_c;
        worst_error = max_real(worst_error, abs_real(error));
        check($sformatf("reading_%s_%0dohm", celsius_name(int'(temp_c)), 100 * r), abs_real(error) <= budget,
              $sformatf("error %0.3f C, budget %0.3f C", error, budget));
      end
    end

    $display("reading_error_worst_mc = %0.1f", 1000.0 * worst_error);

    // SERIES RESISTANCE
    // Two readings at one temperature differ by the model's own series term and each one's
    // quantisation; the trim and the curvature are common.
    for (int point = 0; point < POINTS; point++) begin
      real celsius;
      celsius = FIRST_CELSIUS + STEP_CELSIUS * point;
      shift = point_reading[point][1] - point_reading[point][0];
      bound = 2.0 * (term_quantisation + term_truncation)
              + abs_real(ideal_reading(ideal_combined(celsius, 100.0), trim_word)
                         - ideal_reading(ideal_combined(celsius, 0.0), trim_word));
      check($sformatf("series_100ohm_%s", celsius_name(int'(celsius))), abs_real(shift) <= bound,
            $sformatf("shift %0.3f C, bound %0.3f C", shift, bound));
    end
    series_ohm = 0.0;

    // CONVERTER OFFSET
    // The offset pair, whose model adds a converter offset of 150 uV (dV-referred) with the same
    // sign in both chop states, converts once at -40 C and once at 125 C beside the first pair,
    // from the same trim word. Its reading may differ from the first pair's only by the residue
    // that the chopped sequence leaves (L of 2 or more, X and Y between 0 and VREF):
    //   A part of L cycles in state 0 with a step X = 12 (dV + Vos) a cycle counts (L X - c) / VREF,
    //   where its final state c lies in (X - VREF, X]; a part in state 1, with a step
    //   Y = 12 (dV - Vos) taken off, counts (L Y + c') / VREF with c' in (-Y, VREF - Y]. D13, a part
    //   of each, is (L (X + Y) + c' - c) / VREF, and c' - c lies in the open interval
    //   (-(X + Y), 2 VREF - (X + Y)). X + Y = 24 dV carries no offset, so D13 with and without the
    //   offset lies in the same open interval two counts wide, and the two differ by at most one
    //   count; so does D310. C = 7 D13 - 2 D310 then moves by at most 9 counts, and the reading
    //   by 9 counts times the code's slope, plus the two readings' truncations, which differ by
    //   under (1 + slope) LSB.
    // An offset that does not cancel moves D13 and D310 by N x 12 x 150 uV / 1.2 V = 24.6 counts
    // each, C by 123 counts. That the offset is there at all is shown part by part: a part in
    // state 0 counts (L - 1) 12 Vos / VREF = 12.3 more, within 1 count, and one in state 1 as much
    // less.
    offset_bound = (7 * 1 + 2 * 1) * code_per_count * slope_max + (1.0 + slope_max) / 64.0;
    part_moved = (N / 2 - 1) * analog.CAP_RATIO * CONVERTER_OFFSET_V / VREF;
    for (int point = 0; point < 2; point++) begin
      temp_c = point ? LAST_CELSIUS : FIRST_CELSIUS;
      target = result_serial + 2;
      offset_en = 1'b1;
      @(posedge offset_ready);
      #1;
      // Read before the pair's EN falls, which clears its outputs.
      offset_read_13 = offset_count_13;
      offset_read_310 = offset_count_310;
      offset_reading = $signed(offset_code) / 64.0;
      offset_parts_read = '{offset_d310_first, offset_d13_first, offset_d13_second, offset_d310_second};
      check($sformatf("offset_code_%s", celsius_name(int'(temp_c))),
            offset_code === expected_code(offset_count_13, offset_count_310, trim)
            && offset_count_13 == offset_parts_read[1] + offset_parts_read[2]
            && offset_count_310 == offset_parts_read[0] + offset_parts_read[3],
            $sformatf("code %0d, counts %0d %0d, parts %0d %0d %0d %0d", $signed(offset_code),
                      offset_count_13, offset_count_310, offset_parts_read[0], offset_parts_read[1],
                      offset_parts_read[2], offset_parts_read[3]));
      offset_en = 1'b0;
      read_at(target);
      judge_static();
      for (int part = 0; part < 4; part++) begin
        offset_part_shift = offset_parts_read[part] - read_parts[part];
        if (abs_real(offset_part_shift - (part < 2 ? part_moved : -part_moved)) >= 1.0) offset_errors++;
      end
      moved_13 = int'(offset_read_13) - int'(read_13);
      moved_310 = int'(offset_read_310) - int'(read_310);
      shift = offset_reading - reading;
      offset_worst = max_real(offset_worst, abs_real(shift));
      offset_worst_13 = max_real(offset_worst_13, abs_real(moved_13));
      offset_worst_310 = max_real(offset_worst_310, abs_real(moved_310));
      check($sformatf("offset_counts_cancel_%s", celsius_name(int'(temp_c))),
            moved_13 >= -1 && moved_13 <= 1 && moved_310 >= -1 && moved_310 <= 1,
            $sformatf("D13 moved %0d, D310 moved %0d counts, bound 1", moved_13, moved_310));
      check($sformatf("offset_reading_%s", celsius_name(int'(temp_c))), abs_real(shift) <= offset_bound,
            $sformatf("shift %0.3f C, bound %0.3f C", shift, offset_bound));
      $display("offset_shift_%s_mc = %0.1f", celsius_name(int'(temp_c)), 1000.0 * shift);
    end
    check("offset_moves_each_part", offset_errors == 0,
          $sformatf("%0d of 8 parts off %0.2f counts by 1 or more", offset_errors, part_moved));
    $display("offset_uv = %0.1f", 1e6 * CONVERTER_OFFSET_V);
    $display("offset_part_moved = %0.3f", part_moved);
    $display("offset_shift_worst_mc = %0.1f", 1000.0 * offset_worst);
    $display("offset_bound_mc = %0.1f", 1000.0 * offset_bound);
    $display("offset_d13_moved_worst = %0.0f", offset_worst_13);
    $display("offset_d310_moved_worst = %0.0f", offset_worst_310);

    // ANOTHER TRIM WORD
    // One percent more gain reads higher by the corrected reading's change for that gain.
    temp_c = 85.0;
    read_after(2);
    judge_static();
    before_reading = reading;
    other_trim = int'($floor(trim_word * 1.01 + 0.5));
    trim = 16'(other_trim);
    read_after(1);
    judge_static();
    check("other_trim_code", read_code === expected_code(read_13, read_310, other_trim),
          $sformatf("code %0d, expected %0d", $signed(read_code), $signed(expected_code(read_13, read_310, other_trim))));
    shift = reading - before_reading;
    expected_shift = (corrected_64(other_trim * (7.0 * read_13 - 2.0 * read_310) / 2.0 ** 15)
                      - corrected_64(trim_word * (7.0 * read_13 - 2.0 * read_310) / 2.0 ** 15)) / 64.0;
    bound = 2.0 * (term_quantisation + term_truncation);
    check("other_trim_direction", shift > 0.0, $sformatf("shift %0.3f C", shift));
    check("other_trim_amount", abs_real(shift - expected_shift) <= bound,
          $sformatf("shift %0.3f C, expected %0.3f C, bound %0.3f C", shift, expected_shift, bound));
    $display("other_trim_shift_c = %0.3f", shift);
    trim = 16'(trim_word);

    // RAMP THROUGH ONE CONVERSION
    // 40 C over the conversion that starts at an update; cycle j converts at the ramp's value in its
    // middle, so the conversion's midpoint is ramp_start + 20 C. The model's own reading of that
    // ramp is formed from the window averages of its delta-VBEs.
    ramp_start = 10.0;
    temp_c = ramp_start;
    target = result_serial + 1;
    wait (result_serial == target);
    sum_13 = 0.0;
    sum_310 = 0.0;
    for (int j = 0; j < CONVERSION; j++) begin
      temp_c = ramp_start + 40.0 * (j + 0.5) / CONVERSION;
      if (j >= N / 2 && j < N / 2 + N) sum_13 += delta_v(temp_c, 0.0, 0);
      else                             sum_310 += delta_v(temp_c, 0.0, 1);
      @(posedge clk);
    end
    read_at(target + 1);
    ramp_mid = ramp_start + 20.0;
    ramp_ideal = ideal_reading(counts_per_volt(1) * (7.0 * sum_13 - 2.0 * sum_310), trim_exact);
    ramp_model = abs_real(ramp_ideal - ramp_mid);
    ramp_budget = budget - term_model + ramp_model;
    error = reading - ramp_mid;
    check("ramp_reads_midpoint", abs_real(error) <= ramp_budget,
          $sformatf("error %0.3f C, budget %0.3f C", error, ramp_budget));
    $display("ramp_error_mc = %0.1f", 1000.0 * error);
    $display("ramp_model_mc = %0.1f", 1000.0 * (ramp_ideal - ramp_mid));

    // STEPS
    // 20 C in the middle of D13, where the chop state changes, then at its start; each reading's
    // move as a fraction of the step.
    for (int at_start = 0; at_start < 2; at_start++) begin
      temp_c = 30.0;
      target = result_serial + 1;
      wait (result_serial == target);
      repeat (at_start ? N / 2 : N) @(posedge clk);
      temp_c = 50.0;
      read_at(target + 1);
      step_fraction = (reading - 30.0) / 20.0;
      if (at_start) $display("step_d13_start_fraction = %0.3f", step_fraction);
      else          $display("step_mid_d13_fraction = %0.3f", step_fraction);
    end

    // POWER-DOWN MID-CONVERSION
    temp_c = 55.0;
    read_after(2);
    repeat (N) @(posedge clk);
    #123.4 en = 1'b0;
    #1;
    check("powerdown_en_a_at_once", en_a === 1'b0, $sformatf("en_a %b", en_a));
    check("powerdown_outputs_cleared", ready === 1'b0 && outputs === '0,
          $sformatf("ready %b, outputs %h", ready, outputs));
    #60000 en = 1'b1;
    read_after(1);
    judge_static();
    error = reading - temp_c;
    check("reenable_first_result", abs_real(error) <= budget, $sformatf("error %0.3f C", error));
    read_after(1);
    judge_static();
    error = reading - temp_c;
    check("reenable_second_result", abs_real(error) <= budget, $sformatf("error %0.3f C", error));
    check("powerdown_held", powerdown_samples > 0 && powerdown_errors == 0,
          $sformatf("%0d of %0d samples", powerdown_errors, powerdown_samples));

    // READ RULE WITH CLK 10% FAST
    // The temperature swaps at each update between -0.7 C and 0.7 C, so the word's sign and most of
    // its bits change. The readers run from about 15 us before to 13 us after each update.
    clk_half = 1000.0 / 1.1 / 2.0;
    temp_c = -0.7;
    read_after(2);
    fewest_bits = 16;
    previous_code = temp_code;
    for (int window = 0; window < 8; window++) begin
      wait (phase == CONVERSION - 17);
      open = 1'b1;
      target = result_serial + 1;
      wait (result_serial == target);
      temp_c = -temp_c;
      wait (phase == 14);
      open = 1'b0;
      if (window > 0) begin
        bits_changed = $countones(temp_code ^ previous_code);
        fewest_bits = bits_changed < fewest_bits ? bits_changed : fewest_bits;
      end
      previous_code = temp_code;
    end
    // The last trials end within 9 us of the window closing.
    #20000;
    trials = 0;
    accepted = 0;
    torn = 0;
    across = 0;
    control_torn = 0;
    for (int i = 0; i < READERS; i++) begin
      trials += reader_trials[i];
      accepted += reader_accepted[i];
      torn += reader_torn[i];
      across += reader_across[i];
    end
    for (int i = READERS; i < READERS + BREAKERS; i++) control_torn += reader_torn[i];
    check("reader_words_differ", fewest_bits >= 8, $sformatf("fewest bits changed %0d", fewest_bits));
    check("reader_trials", trials > 0 && across > 0, $sformatf("trials %0d, across an update %0d", trials, across));
    check("reader_accepted", accepted > 0, $sformatf("accepted %0d", accepted));
    check("reader_never_torn", torn == 0, $sformatf("torn %0d of %0d accepted", torn, accepted));
    check("reader_breaking_rule_torn", control_torn > 0, $sformatf("torn %0d", control_torn));
    $display("reader_fewest_bits_changed = %0d", fewest_bits);
    $display("reader_trials = %0d", trials);
    $display("reader_trials_across_update = %0d", across);
    $display("reader_accepted = %0d", accepted);
    $display("reader_breaking_rule_torn = %0d", control_torn);

    // WHOLE-RUN CHECKS
    check("model_equations", static_readings > 0 && equation_errors == 0,
          $sformatf("worst relative difference %0.2e", worst_equation));
    check("window_schedule", samples > 0 && schedule_errors == 0,
          $sformatf("%0d samples, first at %0.0f ns", schedule_errors, first_schedule_error));
    check("part_counts", static_readings > 0 && part_errors == 0,
          $sformatf("%0d of %0d parts, worst %0.2f counts", part_errors, 4 * static_readings, worst_part));
    check("counts_from_parts", static_readings > 0 && sum_errors == 0,
          $sformatf("%0d of %0d readings", sum_errors, static_readings));
    check("window_counts", static_readings > 0 && window_errors == 0,
          $sformatf("%0d of %0d readings, worst %0.2f and %0.2f counts", window_errors, static_readings,
                    worst_window_13, worst_window_310));
    check("code_matches_counts", code_errors == 0, $sformatf("%0d readings", code_errors));
    check("ready_guard", samples > 0 && ready_errors == 0,
          $sformatf("%0d samples, first at %0.0f ns", ready_errors, first_ready_error));
    check("outputs_hold_between_updates", hold_errors == 0,
          $sformatf("%0d samples, first at %0.0f ns", hold_errors, first_hold_error));
    check("outputs_known", samples > 0 && unknown_samples == 0, $sformatf("%0d samples", unknown_samples));
    check("model_never_asleep", analog.cycles_asleep == 0 && offset_analog.cycles_asleep == 0,
          $sformatf("cycles_asleep %0d and %0d", analog.cycles_asleep, offset_analog.cycles_asleep));
    $display("window_error_13_worst = %0.3f", worst_window_13);
    $display("window_error_310_worst = %0.3f", worst_window_310);
    $display("part_error_worst = %0.3f", worst_part);
    $display("cycles = %0d", samples);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #4_000_000_000.0;
    $fatal(1, "bench still running at 4 s of simulated time");
  end

endmodule
