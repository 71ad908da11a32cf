phases timing, non-overlap, edges and supply current
.option method=gear reltol=1e-4

* SUPPLIES
* The non-overlap loop and the Schmitt triggers have no DC solution that ngspice finds at ss_cold,
* so the run starts from zero with the supply ramping in 100 ns.
VDDA vdda 0 pwl(0 0 100n {vdd})

* CLOCK, THREE CYCLES THEN IDLE HIGH
* The edges are those of the level shifter that drives clk in the macro, and the idle logic holds
* clk high.
VCLK clk_src 0 pwl(0 0 500n 0 500.3n {vdd} 1000n {vdd} 1000.3n 0 1500n 0 1500.3n {vdd} 2000n {vdd}
+ 2000.3n 0 2500n 0 2500.3n {vdd})
RCLK clk_src clk 200

XDUT vdda 0 clk p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n stb phases

* LOADS
XCS stb 0 cparasitic c=30f    $ latch gates plus about 100 um of route
XC1 p1 0 cparasitic c=15f    $ switch_drive inputs plus route
XC2 p1_n 0 cparasitic c=15f
XC3 p2 0 cparasitic c=15f
XC4 p2_n 0 cparasitic c=15f
XC5 p1d 0 cparasitic c=15f
XC6 p1d_n 0 cparasitic c=15f
XC7 p2d 0 cparasitic c=15f
XC8 p2d_n 0 cparasitic c=15f

.control
set num_threads=1
save v(vdda) v(clk) v(stb) v(p1) v(p1_n) v(p2) v(p2_n) v(p1d) v(p1d_n) v(p2d) v(p2d_n) i(VDDA)
+ v(xdut.xno1.high) v(xdut.xno2.high) v(xdut.xns.high) v(xdut.xg1.xst.high) v(xdut.xg1.xst.low)
+ v(xdut.xg2.xst.high) v(xdut.xg2.xst.low) v(xdut.xg1.ramp) v(xdut.xg2.ramp)
tran 0.05n 4000n uic
let half = v(vdda)[length(v(vdda))-1]/2
let tenth = v(vdda)[length(v(vdda))-1]/10
let ninetenth = 0.9*v(vdda)[length(v(vdda))-1]

* EDGES OF THE SECOND CYCLE, FROM 1.4 US ON
meas tran clk_rise when v(clk)=half rise=1 td=1.4u
meas tran clk_fall when v(clk)=half fall=1 td=1.4u
meas tran stb_rise when v(stb)=half rise=1 td=1.4u
meas tran stb_fall when v(stb)=half fall=1 td=1.4u
meas tran p2_fall when v(p2)=half fall=1 td=1.4u
meas tran p2_off when v(p2)=tenth fall=1 td=1.4u
meas tran p1_on when v(p1)=tenth rise=1 td=1.4u
meas tran p1_rise when v(p1)=half rise=1 td=1.4u
meas tran p1_fall when v(p1)=half fall=1 td=1.4u
meas tran p1_off when v(p1)=tenth fall=1 td=1.4u
meas tran p2_on when v(p2)=tenth rise=1 td=1.4u
meas tran p2_rise when v(p2)=half rise=1 td=1.4u
meas tran p1d_rise when v(p1d)=half rise=1 td=1.4u
meas tran p1d_fall when v(p1d)=half fall=1 td=1.4u
meas tran p2d_rise when v(p2d)=half rise=1 td=1.4u
meas tran p2d_fall when v(p2d)=half fall=1 td=1.4u
meas tran p2d_off when v(p2d)=tenth fall=1 td=1.4u
meas tran p1d_on when v(p1d)=tenth rise=1 td=1.4u
meas tran p1d_off when v(p1d)=tenth fall=1 td=1.4u
meas tran p2d_on when v(p2d)=tenth rise=1 td=1.4u

* 10 TO 90% EDGES OF THE SECOND CYCLE
meas tran tr_p1 trig v(p1) val=tenth rise=1 td=1.4u targ v(p1) val=ninetenth rise=1 td=1.4u
meas tran tf_p1 trig v(p1) val=ninetenth fall=1 td=1.4u targ v(p1) val=tenth fall=1 td=1.4u
meas tran tr_p2 trig v(p2) val=tenth rise=1 td=1.4u targ v(p2) val=ninetenth rise=1 td=1.4u
meas tran tf_p2 trig v(p2) val=ninetenth fall=1 td=1.4u targ v(p2) val=tenth fall=1 td=1.4u
meas tran tr_p1d trig v(p1d) val=tenth rise=1 td=1.4u targ v(p1d) val=ninetenth rise=1 td=1.4u
meas tran tf_p1d trig v(p1d) val=ninetenth fall=1 td=1.4u targ v(p1d) val=tenth fall=1 td=1.4u
meas tran tr_p2d trig v(p2d) val=tenth rise=1 td=1.4u targ v(p2d) val=ninetenth rise=1 td=1.4u
meas tran tf_p2d trig v(p2d) val=ninetenth fall=1 td=1.4u targ v(p2d) val=tenth fall=1 td=1.4u
meas tran tr_stb trig v(stb) val=tenth rise=1 td=1.4u targ v(stb) val=ninetenth rise=1 td=1.4u
meas tran tf_stb trig v(stb) val=ninetenth fall=1 td=1.4u targ v(stb) val=tenth fall=1 td=1.4u
meas tran tr_p1n trig v(p1_n) val=tenth rise=1 td=1.4u targ v(p1_n) val=ninetenth rise=1 td=1.4u
meas tran tf_p1n trig v(p1_n) val=ninetenth fall=1 td=1.4u targ v(p1_n) val=tenth fall=1 td=1.4u
meas tran tr_p2n trig v(p2_n) val=tenth rise=1 td=1.4u targ v(p2_n) val=ninetenth rise=1 td=1.4u
meas tran tf_p2n trig v(p2_n) val=ninetenth fall=1 td=1.4u targ v(p2_n) val=tenth fall=1 td=1.4u

* SUPPLY CURRENT
meas tran iactive avg i(VDDA) from=1500n to=2500n
meas tran iidle avg i(VDDA) from=3600n to=4000n
meas tran p2_idle find v(p2) at=3900n
meas tran p1_idle find v(p1) at=3900n

* STACK NODES
let stack_min_v = 2*half
let stack_max_v = 0
foreach node xdut.xno1.high xdut.xno2.high xdut.xns.high xdut.xg1.ramp xdut.xg2.ramp
  meas tran node_low min v($node) from=100n to=4000n
  meas tran node_high max v($node) from=100n to=4000n
  if node_low < stack_min_v
    let stack_min_v = node_low
  end
  if node_high > stack_max_v
    let stack_max_v = node_high
  end
end
let stack_above_vdda = stack_max_v - 2*half

* SLOWEST EDGE
let edge_max = 0
foreach edge tr_p1 tf_p1 tr_p2 tf_p2 tr_p1d tf_p1d tr_p2d tf_p2d tr_stb tf_stb tr_p1n tf_p1n tr_p2n tf_p2n
  if $edge > edge_max
    let edge_max = $edge
  end
end

* FIGURES
let stb_delay_ns = 1e9*(stb_rise - clk_rise)
let stb_lead_ns = 1e9*(p2_fall - stb_rise)
let stb_reset_ns = 1e9*(stb_fall - p2_rise)
let p1_end_ns = 1e9*(p1_fall - clk_fall)
let gap_21_ns = 1e9*(p1_on - p2_off)
let gap_12_ns = 1e9*(p2_on - p1_off)
let gap_d21_ns = 1e9*(p1d_on - p2d_off)
let gap_d12_ns = 1e9*(p2d_on - p1d_off)
let p1d_rise_ns = 1e9*(p1d_rise - p1_rise)
let p1d_fall_ns = 1e9*(p1d_fall - p1_fall)
let p2d_rise_ns = 1e9*(p2d_rise - p2_rise)
let p2d_fall_ns = 1e9*(p2d_fall - p2_fall)
let edge_max_ns = 1e9*edge_max
let ivdda_active_ua = -1e6*iactive
let ivdda_idle_na = -1e9*iidle
echo "stb_delay_ns = $&stb_delay_ns"
echo "stb_lead_ns = $&stb_lead_ns"
echo "stb_reset_ns = $&stb_reset_ns"
echo "p1_end_ns = $&p1_end_ns"
echo "gap_21_ns = $&gap_21_ns"
echo "gap_12_ns = $&gap_12_ns"
echo "gap_d21_ns = $&gap_d21_ns"
echo "gap_d12_ns = $&gap_d12_ns"
echo "p1d_rise_ns = $&p1d_rise_ns"
echo "p1d_fall_ns = $&p1d_fall_ns"
echo "p2d_rise_ns = $&p2d_rise_ns"
echo "p2d_fall_ns = $&p2d_fall_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "stack_min_v = $&stack_min_v"
echo "stack_above_vdda_v = $&stack_above_vdda"
echo "ivdda_active_ua = $&ivdda_active_ua"
echo "ivdda_idle_na = $&ivdda_idle_na"
echo "p2_idle_v = $&p2_idle"
echo "p1_idle_v = $&p1_idle"
.endc
.end
