// Real-number model of therm_analog for chip simulations and the logic's testbench.
`timescale 1ns/1ps
module therm_analog_model #(
  // SENSOR, FITTED TO DC RUNS OF BIAS AND SENSOR CORE
  parameter real EMISSION         = 1.02,     // n at T_REF
  parameter real EMISSION_TC1     = 0.0,      // 1/K
  parameter real EMISSION_TC2     = 0.0,      // 1/K^2
  parameter real EMISSION_TC3     = 0.0,      // 1/K^3
  parameter real UNIT_CURRENT     = 1.0e-6,   // A at T_REF, the 1 uA state
  parameter real UNIT_CURRENT_TC1 = 0.0,      // 1/K
  parameter real UNIT_CURRENT_TC2 = 0.0,      // 1/K^2
  parameter real RATIO_13         = 3.0,      // I3 / I1
  parameter real RATIO_310        = 10.0 / 3.0,  // I10 / I3
  parameter real R_INTERNAL       = 0.0,      // Ohm at T_REF: base, emitter and self-heating
  parameter real R_INTERNAL_TC1   = 0.0,      // 1/K
  parameter real R_INTERNAL_TC2   = 0.0,      // 1/K^2
  parameter real WAKE_US          = 20.0,     // bias and sensor within 1% after en_a rises

  // CONVERTER
  parameter real CAP_RATIO        = 12.0,     // Cs / Cr
  parameter real OFFSET_V         = 0.0,      // converter's own charge a cycle, as a delta-VBE in V
  parameter real THRESHOLD        = 0.0,      // comparator threshold, in volts on Cr
  parameter real DECISION_NS      = 30.0,     // bit after the strobe at the rising aclk edge
  parameter real T_REF            = 298.15
) (
  input  real  temp_c,         // die temperature
  input  real  series_ohm,     // route resistance in series with the sensor
  input  real  vref,
  input  logic en_a,
  input  logic run,
  input  logic mode,           // 1: 3-to-10 uA step, 0: 1-to-3 uA step
  input  logic chop,           // 1: currents, reference throw and decision reversed
  input  logic clear,
  input  logic aclk,
  output logic bit_out
);

  localparam real BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19;

  // SENSOR
  // Continuous assignments, so the delta-VBEs hold from time zero on.
  real kelvin, offset, emission, current_1, current_3, current_10, resistance;
  real dv13, dv310;

  assign kelvin     = temp_c + 273.15;
  assign offset     = kelvin - T_REF;
  assign emission   = EMISSION * (1.0 + offset * (EMISSION_TC1 + offset * (EMISSION_TC2 + offset * EMISSION_TC3)));
  assign current_1  = UNIT_CURRENT * (1.0 + offset * (UNIT_CURRENT_TC1 + offset * UNIT_CURRENT_TC2));
  assign current_3  = RATIO_13 * current_1;
  assign current_10 = RATIO_310 * current_3;
  assign resistance = R_INTERNAL * (1.0 + offset * (R_INTERNAL_TC1 + offset * R_INTERNAL_TC2)) + series_ohm;
  assign dv13       = emission * BOLTZMANN_Q * kelvin * $ln(RATIO_13) + (current_3 - current_1) * resistance;
  assign dv310      = emission * BOLTZMANN_Q * kelvin * $ln(RATIO_310) + (current_10 - current_3) * resistance;

  // WAKE
  // The currents are valid WAKE_US after en_a rises. A cycle converted before then counts in
  // cycles_asleep, and its delta-VBE is taken as zero.
  logic awake = 1'b0;
  int   cycles_asleep = 0;

  always @(posedge en_a) begin : wake_timer
    #(WAKE_US * 1000.0) awake = 1'b1;
  end

  always @(negedge en_a) begin
    disable wake_timer;
    awake = 1'b0;
  end

  // INTEGRATOR
  // charge is the integrator's state as the voltage on Cr that holds the same charge. Ci is
  // cleared in the phi1 of a cycle with clear high. In chop state 0 the sensor steps from the low
  // to the high current of the mode between phi1 and phi2, so Cs adds the delta-VBE, and Cr,
  // at VREF in phi1 when the bit held from the last strobe is 1, falls to 0 in phi2 and takes
  // VREF off. In chop state 1 the currents come in the reverse order, so Cs takes the delta-VBE
  // off, and Cr, at 0 in phi1, rises to VREF in phi2 and adds it when that bit is 0. The
  // converter's own charge, CAP_RATIO OFFSET_V, enters every cycle with the same sign in both
  // states. All of it is applied at the falling aclk edge (phi2).
  real charge = 0.0;
  real step;

  always @(negedge aclk) begin
    if (!en_a || clear) charge = 0.0;
    if (en_a && run) begin
      if (!awake) cycles_asleep++;
      step = awake ? (mode ? dv310 : dv13) : 0.0;
      if (chop) charge = charge - CAP_RATIO * step + CAP_RATIO * OFFSET_V + (bit_out ? 0.0 : vref);
      else      charge = charge + CAP_RATIO * step + CAP_RATIO * OFFSET_V - (bit_out ? vref : 0.0);
    end
  end

  // COMPARATOR
  // The latch decides at the rising aclk edge and holds its bit through the cycle.
  initial bit_out = 1'b0;

  always @(posedge aclk or negedge en_a)
    if (!en_a) bit_out <= 1'b0;
    else       bit_out <= #(DECISION_NS) (charge > THRESHOLD);

endmodule
