// Conversion sequencer, counters and trimmed temperature code of angle-therm.
module therm_ctrl #(
  parameter int N = 16384,          // cycles of one D13 conversion, a power of two from 16 to 16384
  parameter int FIRST = N / 2,      // cycles of the first D310 window, N/2 in the product
  parameter int READY_GUARD = 4     // cycles READY is low before and after each update
) (
  input  logic        clk,
  input  logic        en,           // asynchronous, low is power-down
  input  logic [15:0] trim,         // gain word, G = trim / 2^15
  input  logic        decision,     // comparator bit, sampled at the falling clk edge
  output logic        en_a,
  output logic        run,
  output logic        mode,         // 1: 3-to-10 uA step, 0: 1-to-3 uA step
  output logic        chop,         // 1: currents, reference throw and decision reversed
  output logic        clear,
  output logic        aclk,
  output logic [14:0] count_13,
  output logic [14:0] count_310,
  output logic [15:0] temp_code,    // two's complement, 1/64 C
  output logic        ready
);

  `include "curvature.svh"

  localparam int WAIT_CYCLES = 32;
  localparam int CLOCK_LEAD = 4;   // wait cycles left when the analog clock starts
  localparam int HALF = N / 2;
  localparam int SCALE_SHIFT = $clog2(16384 / N);
  localparam int KELVIN_64 = 17482;  // 273.15 K in 1/64 K

  // Each window part starts with a clear. The chop state is 0 in the first two parts and 1 in the
  // last two, so the converter's offset charge enters D13 and D310 with both signs equally.
  typedef enum logic [1:0] {D310_FIRST, D13_FIRST, D13_SECOND, D310_SECOND} window_t;

  // ENABLE
  // The analog bias starts with EN itself, so it settles during the synchroniser and the wait.
  assign en_a = en;

  logic [1:0] en_sync;
  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};

  // CLOCK GATE
  // The analog blocks are clocked only in the last cycles of the wait and while converting, since
  // nothing is converted earlier in the wait. An idle aclk is held high, so the integrator rests in
  // autozero with Ci cleared (clear is high until the conversion starts). Resting in phi2 let the
  // sensor's start-up step saturate the integrator. The gate latch is cleared by EN, so aclk stays
  // high in power-down whatever clk does. aclk follows the latch while clk is low, so the latch is
  // open while clk is high and holds through the low phase, and no change of clock_request can
  // reach aclk mid-cycle.
  logic enabled;
  logic clock_request;
  logic clock_on;
  logic [5:0] wait_count;
  assign enabled = en_sync[1];
  assign clock_request = enabled && (run || wait_count >= 6'(WAIT_CYCLES - CLOCK_LEAD));
  always_latch
    if (!en) clock_on = 1'b0;
    else if (clk) clock_on = clock_request;
  assign aclk = clk | !clock_on;

  // DECISION SAMPLE
  logic decision_q;
  always_ff @(negedge clk or negedge en)
    if (!en) decision_q <= 1'b0;
    else     decision_q <= decision;

  // SEQUENCER
  // In chop state 1 the reference adds charge when the decision is 0, so the counted bit is the
  // decision inverted.
  window_t     window;
  logic [14:0] index;
  logic [14:0] accumulator;
  logic [14:0] first_half;
  logic [14:0] first_13;
  logic [14:0] result_13;
  logic [14:0] window_sum;
  logic        window_end;
  logic [14:0] window_last;

  assign window_sum  = (index == 0 ? 15'd0 : accumulator) + 15'(decision_q ^ chop);
  assign window_last = (window == D310_FIRST) ? 15'(FIRST - 1) : 15'(HALF - 1);
  assign window_end  = run && index == window_last;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      wait_count  <= '0;
      run         <= 1'b0;
      mode        <= 1'b1;
      chop        <= 1'b0;
      clear       <= 1'b1;
      window      <= D310_FIRST;
      index       <= '0;
      accumulator <= '0;
      first_half  <= '0;
      first_13    <= '0;
      result_13   <= '0;
    end else begin
      if (!run) begin
        if (enabled) begin
          if (wait_count == 6'(WAIT_CYCLES - 1)) begin
            run   <= 1'b1;
            clear <= 1'b1;
          end
          wait_count <= wait_count + 6'd1;
        end
      end else begin
        accumulator <= window_sum;
        clear       <= 1'b0;
        index       <= index + 15'd1;

        if (window_end) begin
          index <= '0;
          clear <= 1'b1;
          case (window)
            D310_FIRST: begin
              first_half <= window_sum;
              window     <= D13_FIRST;
              mode       <= 1'b0;
            end
            D13_FIRST: begin
              first_13 <= window_sum;
              window   <= D13_SECOND;
              chop     <= 1'b1;
            end
            D13_SECOND: begin
              result_13 <= first_13 + window_sum;
              window    <= D310_SECOND;
              mode      <= 1'b1;
            end
            default: begin
              window <= D310_FIRST;
              chop   <= 1'b0;
            end
          endcase
        end
      end
    end

  // TEMPERATURE CODE
  // C = 7 D13 - 2 D310 is seven times the specification's code, so it stays an integer.
  logic [14:0]        sum_310;
  logic signed [19:0] code_c;
  logic signed [37:0] linear_product;
  logic signed [23:0] linear_64;
  logic signed [23:0] curvature_term;
  logic signed [23:0] corrected_64;

  assign sum_310        = first_half + window_sum;
  assign code_c         = (20'sd7 * $signed({5'd0, result_13}) - 20'sd2 * $signed({5'd0, sum_310})) <<< SCALE_SHIFT;
  assign linear_product = $signed({22'd0, trim}) * code_c;
  assign linear_64      = 24'(linear_product >>> 15);
  assign curvature_term = 24'((64'(CURV_K2) * 64'(linear_64) * (64'(linear_64) - 64'(CURV_T0))) >>> CURV_SHIFT);
  assign corrected_64   = linear_64 - curvature_term;

  // OUTPUTS
  // READY is low from READY_GUARD cycles before to READY_GUARD cycles after each update, so a reader
  // whose two READY reads are both high and at most 2 READY_GUARD cycles apart has read one result.
  localparam int GUARD_BITS = $clog2(READY_GUARD + 1);

  logic                  result_end;
  logic                  update_near;
  logic                  have_result;
  logic [GUARD_BITS-1:0] since_update;
  logic [GUARD_BITS-1:0] since_next;

  assign result_end  = window_end && window == D310_SECOND;
  assign update_near = run && window == D310_SECOND && (window_last - index) <= 15'(READY_GUARD);
  assign since_next  = result_end ? '0
                     : (since_update == GUARD_BITS'(READY_GUARD) ? since_update : since_update + 1'b1);

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      count_13     <= '0;
      count_310    <= '0;
      temp_code    <= '0;
      have_result  <= 1'b0;
      since_update <= '0;
      ready        <= 1'b0;
    end else begin
      if (result_end) begin
        count_13    <= result_13;
        count_310   <= sum_310;
        temp_code   <= 16'(corrected_64 - 24'(KELVIN_64));
        have_result <= 1'b1;
      end
      since_update <= since_next;
      ready        <= (have_result || result_end) && !update_near
                      && since_next == GUARD_BITS'(READY_GUARD);
    end

endmodule
