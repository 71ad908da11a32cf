// The logic and the real-number model through the first windows of a conversion, as the convert bench runs the transistors.
`timescale 1ns/1ps
module convert_model;

  parameter int N = 512;
  parameter int FIRST = N / 2;

  real  temp_c;
  real  series_ohm = 0.0;
  real  vref = 1.2;
  logic clk = 1'b0;
  logic en;                  // falls from unknown at the start, which resets the logic
  logic en_a, run, mode, chop, clear, aclk, decision, ready;
  logic [14:0] count_13, count_310;
  logic [15:0] temp_code;

  therm_ctrl #(.N(N), .FIRST(FIRST)) control (
    .clk, .en, .trim(16'd27626), .decision,
    .en_a, .run, .mode, .chop, .clear, .aclk, .count_13, .count_310, .temp_code, .ready
  );

  therm_analog_model #(
`include "therm_analog_params.svh"
  ) analog (
    .temp_c, .series_ohm, .vref, .en_a, .run, .mode, .chop, .clear, .aclk, .bit_out(decision)
  );

  always #500 clk = ~clk;

  // WINDOW REPORT
  // The same lines as the d_cosim wrapper prints in the whole-macro runs.
  int windows = 0;
  always @(posedge clk)
    if (control.window_end) begin
      $display("window %0d count = %0d at %0t", control.window, control.window_sum, $time);
      windows++;
    end

  initial begin
    if (!$value$plusargs("temp_c=%f", temp_c)) $fatal(1, "no +temp_c");
    void'($value$plusargs("series_ohm=%f", series_ohm));
    en = 1'b0;
    #250 en = 1'b1;
    wait (windows == 3);
    $display("cycles_asleep = %0d", analog.cycles_asleep);
    $finish;
  end

  initial begin
    #(100_000 * 1000);
    $fatal(1, "no third window within 100 ms");
  end

endmodule
