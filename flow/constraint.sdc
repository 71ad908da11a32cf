source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 1000.0
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT BUDGETS
set outside [at_mean_arrival clk]
set data_outputs [get_ports {run mode clear count_13[*] count_310[*] temp_code[*] ready}]

# The comparator bit returns about 30 ns after the rising edge and is sampled at the falling one.
set_input_delay {*}$outside -max 40.0 [get_ports decision]
set_input_delay {*}$outside -min 20.0 [get_ports decision]

set_output_delay {*}$outside -max 100.0 $data_outputs
set_output_delay {*}$outside -min 0.0 $data_outputs

# ASYNCHRONOUS AND STATIC INPUTS
# EN resets every register and the gate latch at once and is synchronised before the sequencer
# moves, so its release needs only a bound and no hold check. The bound covers the EN_A feedthrough.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# TRIM is written before EN rises and held through every conversion, so it too needs only a bound.
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency -from [get_ports {trim[*]}]
set_false_path -hold -from [get_ports {trim[*]}]
