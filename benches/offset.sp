offset: converter with the currents stepping in each chop state's order and the reference held
.include $ROOT/analog/therm_analog.sp

* SUPPLIES
* The whole macro has no DC operating point that ngspice finds, so the run starts from zero
* with the supplies ramping up in 1 us.
VVDDA vdda 0 pwl(0 0 1u {vdd})
VVDDD vddd 0 pwl(0 0 1u {vdd_logic})

* LOGIC OUTPUTS
* Four parts of five cycles each, every part started by a clear at a rising clk edge: D310 in chop
* state 0 and 1, then D13 in state 0 and 1. The lines change 2 ns after the edge, as the logic's do.
* The clock is a sine, squared by the kit buffer. With a pulse source, Newton failed at the first
* step after an edge breakpoint, and the run stopped with "timestep too small".
VCLK clk_source 0 sin({vdd_logic/2} {vdd_logic/2} 1meg 0 0 -90)
RCLK clk_source clk 50
VRUN run_source 0 pwl(0 0 8.252u 0 8.254u {vdd_logic})
VMODE mode_source 0 pwl(0 0 1u {vdd_logic} 18.252u {vdd_logic} 18.254u 0)
VCHOP chop_source 0 pwl(0 0 13.252u 0 13.254u {vdd_logic} 18.252u {vdd_logic} 18.254u 0 23.252u 0
+ 23.254u {vdd_logic})
VCLEAR clear_source 0 pwl(0 0 1u {vdd_logic} 9.252u {vdd_logic} 9.254u 0 13.252u 0 13.254u {vdd_logic}
+ 14.252u {vdd_logic} 14.254u 0 18.252u 0 18.254u {vdd_logic} 19.252u {vdd_logic} 19.254u 0 23.252u 0
+ 23.254u {vdd_logic} 24.252u {vdd_logic} 24.254u 0)
VHIGH high 0 pwl(0 0 1u {vdd_logic})
Xbuf_en    en_a  high         vddd 0 sg13g2_buf_2
Xbuf_run   run   run_source   vddd 0 sg13g2_buf_2
Xbuf_mode  mode  mode_source  vddd 0 sg13g2_buf_2
Xbuf_chop  chop  chop_source  vddd 0 sg13g2_buf_2
Xbuf_clear clear clear_source vddd 0 sg13g2_buf_2
Xbuf_aclk  aclk  clk          vddd 0 sg13g2_buf_2

* HELD REFERENCE
* The switch drive's decision input follows chop, which it inverts in state 1, so the plate is
* never thrown. The comparator still strobes, so its kick stays in the measured charge.
Xup_decision chop decision decision_n vddd vdda 0 level_up

* REFERENCE
VREF vref_source 0 pwl(0 0 1u 1.2)
RREF vref_source vref 100

* SENSE ROUTE
* The plan's route by default. make route-cases sets half and twice its length.
.param route_length=1

Xmacro vdda 0 vddd 0 vref en_a run mode chop clear aclk bit 0 bit_h bit_hn decision decision_n therm_analog_core
+ route_ohm={28*route_length} route_end_cap={50f*route_length}

.control
set num_threads=1
save v(xmacro.op) v(xmacro.on) v(xmacro.sensor)
* The sine clock sets no breakpoints. A 5 ns step limit keeps every step shorter than the clock's
* edge through its buffer, level shifter and the phases NOR, which once switched in one 20 ns step.
tran 2n 28.3u 0 5n uic

* CAPACITORS OF THIS SAMPLE
* Ci takes the sense charge of Cs on the plus side. Their ratio at this corner and sample turns the
* output steps back into volts on the sense node, since the residue is 1e-3 of the signal.
let cs_plus_ff = 1e15 * (@c.xmacro.xintegrator.xnet.xcsp1.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcsp2.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcsp3.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcsp4.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcsp5.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcsp6.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcsp7.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcsp8.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcsp9.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcsp10.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcsp11.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcsp12.c1[capacitance])
let ci_plus_ff = 1e15 * (@c.xmacro.xintegrator.xnet.xcip1.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcip2.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcip3.c1[capacitance] + @c.xmacro.xintegrator.xnet.xcip4.c1[capacitance])
echo "cs_plus_ff = $&cs_plus_ff"
echo "ci_plus_ff = $&ci_plus_ff"

* WAVEFORMS FOR THE POST SCRIPT
* The delta-VBE is read from the sense node of this run, so it carries the same mismatch draw as
* the converter. A DC deck would draw other samples.
linearize v(xmacro.op) v(xmacro.on) v(xmacro.sensor)
let output = v(xmacro.op) - v(xmacro.on)
let sense = v(xmacro.sensor)
wrdata offset.dat output sense
.endc
.end
