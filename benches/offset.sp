offset: converter with the sensor held still and no reference, charge a cycle on Ci
.include $ROOT/analog/therm_analog.sp

* SUPPLIES
* The whole macro has no DC operating point that ngspice finds, so the run starts from zero
* with the supplies ramping up in 1 us.
VVDDA vdda 0 pwl(0 0 1u {vdd})
VVDDD vddd 0 pwl(0 0 1u {vdd_logic})

* LOGIC OUTPUTS
* run stays low, so the sensor holds 3 uA and Cr stays on VSSA; clear empties Ci in the first cycles.
* The clock source is a sine, squared by the kit buffer. With a pulse source, Newton failed
* at the first step after an edge breakpoint, and the run stopped with "timestep too small".
VCLK clk_source 0 sin({vdd_logic/2} {vdd_logic/2} 1meg 0 0 -90)
RCLK clk_source clk 50
VCLEAR clear_source 0 pwl(0 0 1u {vdd_logic} 6.2u {vdd_logic} 6.202u 0)
VHIGH high 0 pwl(0 0 1u {vdd_logic})
VLOW low 0 0
Xbuf_en    en_a         high  vddd 0 sg13g2_buf_2
Xbuf_run   run          low   vddd 0 sg13g2_buf_2
Xbuf_mode  mode         high  vddd 0 sg13g2_buf_2
Xbuf_clear clear clear_source vddd 0 sg13g2_buf_2
Xbuf_aclk  aclk          clk  vddd 0 sg13g2_buf_2

* REFERENCE
VREF vref_source 0 pwl(0 0 1u 1.2)
RREF vref_source vref 100

Xmacro vdda 0 vddd 0 vref en_a run mode clear aclk bit 0 therm_analog

.control
set num_threads=1
save v(xmacro.op) v(xmacro.on)
* The sine clock sets no breakpoints. A 5 ns step limit keeps every step shorter than the clock's
* edge through its buffer, level shifter and the phases NOR, which once switched in one 20 ns step.
tran 2n 40.3u 0 5n uic
* The integrator state is read 20 ns before each strobe, at the end of phi2.
let vod = v(xmacro.op) - v(xmacro.on)
meas tran vod_first find vod at=10.23u
meas tran vod_last find vod at=40.23u
let slope = (vod_last - vod_first) / 30
* Ci = 200 fF and Cs = 600 fF, so the dV-referred offset is a third of the output step.
let charge_af = slope * 200e-15 * 1e18
let offset_uv = abs(slope) / 3 * 1e6
print charge_af
print offset_uv
.endc
.end
