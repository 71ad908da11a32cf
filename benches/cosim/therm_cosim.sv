// Wrapper that puts therm_ctrl behind one input and one output vector for ngspice's d_cosim.
`timescale 1ns/1ps
module therm_cosim #(
  parameter int N = 512,
  parameter int FIRST = N / 2
) (
  input  logic [2:0] inputs,    // en, clk, decision
  output logic [5:0] outputs    // en_a, run, mode, chop, clear, aclk
);

  logic [14:0] count_13, count_310;
  logic [15:0] temp_code;
  logic        ready;

  therm_ctrl #(.N(N), .FIRST(FIRST)) dut (
    .clk(inputs[1]), .en(inputs[2]), .trim(16'd27626), .decision(inputs[0]),
    .en_a(outputs[5]), .run(outputs[4]), .mode(outputs[3]), .chop(outputs[2]), .clear(outputs[1]),
    .aclk(outputs[0]),
    .count_13, .count_310, .temp_code, .ready
  );

  // WINDOW REPORT
  // The convert bench reads the count of each finished window from the simulator's log.
  always @(posedge inputs[1])
    if (dut.window_end) begin
      $display("window %0d count = %0d at %0t", dut.window, dut.window_sum, $time);
      $fflush;
    end

  // DECISION REPORT
  // The settings comparison reads the comparator's bitstream as the logic samples it.
  always @(negedge inputs[1])
    if (dut.run) $display("decision %0d at %0t", inputs[0], $time);

endmodule
