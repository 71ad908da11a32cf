// Reset test of therm_ctrl: every output must be known while EN is low and after it rises.
`timescale 1ns/1ps
module therm_ctrl_reset_tb;

  logic        clk;
  logic        en;
  logic [15:0] trim;
  logic        decision;
  logic        en_a, run, mode, chop, clear, aclk, ready;
  logic [14:0] count_13, count_310;
  logic [15:0] temp_code;

  therm_ctrl #(.N(16)) dut (
    .clk, .en, .trim, .decision, .en_a, .run, .mode, .chop, .clear, .aclk,
    .count_13, .count_310, .temp_code, .ready
  );

  // Every output bit, so one unknown bit counts once.
  function automatic int unknown_bits();
    logic [53:0] outputs;
    int count = 0;
    outputs = {en_a, run, mode, chop, clear, aclk, ready, count_13, count_310, temp_code};
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  int unknown = 0;
  int samples = 0;

  task automatic sample();
    unknown += unknown_bits();
    samples++;
  endtask

  initial begin
    // Inputs start unknown, as after power-up; EN is the reset.
    clk = 1'bx;
    trim = 16'hxxxx;
    decision = 1'bx;
    en = 1'b0;
    #10 sample();

    // RESET WITH A RUNNING CLOCK
    clk = 1'b0;
    trim = 16'd27626;
    repeat (4) begin
      #500 clk = 1'b1;
      #1 sample();
      #499 clk = 1'b0;
      #1 sample();
    end

    // ENABLE AND RUN
    en = 1'b1;
    decision = 1'b0;
    repeat (120) begin
      #500 clk = 1'b1;
      #30 decision = ~decision;
      #1 sample();
      #469 clk = 1'b0;
      #1 sample();
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
