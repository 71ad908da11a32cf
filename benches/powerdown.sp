powerdown: the macro wakes, converts, and EN falls mid-conversion
.include $ROOT/analog/therm_analog.sp

* SUPPLIES
* The whole macro has no DC operating point that ngspice finds, so the run starts from zero
* with the supplies ramping up in 1 us.
VVDDA vdda 0 pwl(0 0 1u {vdd})
VVDDD vddd 0 pwl(0 0 1u {vdd_logic})

* BENCH SOURCES
VREF vref_source 0 pwl(0 0 1u 1.2)
RREF vref_source vref 100
CREF vref 0 2p
* The clock is a sine that the logic's input bridge squares, because a pulse source's edge
* breakpoints left Newton failing at the step after them.
VCLK clk_source 0 sin({vdd_logic/2} {vdd_logic/2} 1meg 0 0 -90)
RCLK clk_source clk 50
* EN rises at 5 us, the conversion starts near 39 us, and EN falls at 50.2 us, mid-cycle.
VEN en_source 0 pwl(0 0 5u 0 5.002u {vdd_logic} 50.2u {vdd_logic} 50.202u 0)
REN en_source en 50

* LOGIC
Ain [en clk bit] [en_d clk_d bit_d] to_digital
.model to_digital adc_bridge in_low={vdd_logic / 2} in_high={vdd_logic / 2}
Actrl [en_d clk_d bit_d] [en_a_d run_d mode_d chop_d clear_d aclk_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/therm_cosim_512.vvp"]
Aout [en_a_d run_d mode_d chop_d clear_d aclk_d] [en_a_l run_l mode_l chop_l clear_l aclk_l] to_analog
* The bridge ramps are 0.5 ns because at ff_hot the first aclk edge, which comes with
* the fall of clear, stopped the transient with 0.2 ns ramps. The kit buffers behind
* the bridge set the edges that reach the macro.
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} t_rise=0.5n t_fall=0.5n
Xbuf_en    en_a  en_a_l  vddd 0 sg13g2_buf_2
Xbuf_run   run   run_l   vddd 0 sg13g2_buf_2
Xbuf_mode  mode  mode_l  vddd 0 sg13g2_buf_2
Xbuf_chop  chop  chop_l  vddd 0 sg13g2_buf_2
Xbuf_clear clear clear_l vddd 0 sg13g2_buf_2
Xbuf_aclk  aclk  aclk_l  vddd 0 sg13g2_buf_2

Xmacro vdda 0 vddd 0 vref en_a run mode chop clear aclk bit 0 therm_analog

.control
set num_threads=1
save i(VVDDA)
* The sine clock sets no breakpoints. A 5 ns step limit keeps every step shorter than the clock's
* edge through its buffer, level shifter and the phases NOR, which once switched in one 20 ns step.
tran 2n 92u 0 5n uic
linearize i(VVDDA)
wrdata powerdown.dat i(VVDDA)
.endc
.end
