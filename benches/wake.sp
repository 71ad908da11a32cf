wake: bias and sensor from power-down, EN through the logic's output cell and the level shifter
.include $ROOT/analog/therm_analog.sp

* SUPPLIES
* The whole macro has no DC operating point that ngspice finds, so the run starts from zero
* with the supplies ramping up in 1 us.
VVDDA vdda 0 pwl(0 0 1u {vdd})
VVDDD vddd 0 pwl(0 0 1u {vdd_logic})

* EN PIN
* en_a follows EN inside the logic, so a kit buffer stands for the logic's output cell.
VEN en_source 0 pwl(0 0 5u 0 5.002u {vdd_logic})
REN en_source en 50
Xbuf_en en_a en vddd 0 sg13g2_buf_2

* LOGIC OUTPUTS HELD IN RESET
* The idle logic holds aclk and clear high, so the integrator rests in autozero with Ci cleared.
VLOW low 0 0
VHIGH high 0 pwl(0 0 1u {vdd_logic})
Xbuf_run run low vddd 0 sg13g2_buf_2
Xbuf_mode mode high vddd 0 sg13g2_buf_2
Xbuf_chop chop low vddd 0 sg13g2_buf_2
Xbuf_clear clear high vddd 0 sg13g2_buf_2
Xbuf_aclk aclk high vddd 0 sg13g2_buf_2

* REFERENCE
VREF vref_source 0 pwl(0 0 1u 1.2)
RREF vref_source vref 100

Xmacro vdda 0 vddd 0 vref en_a run mode chop clear aclk bit 0 therm_analog

.control
set num_threads=1
save i(VVDDA) v(xmacro.xcore.sensor)
tran 5n 42u 0 20n uic
linearize i(VVDDA) v(xmacro.xcore.sensor)
wrdata wake.dat i(VVDDA) v(xmacro.xcore.sensor)
.endc
.end
