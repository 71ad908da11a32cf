.subckt therm_analog vdda vssa vddd vssd vref en_a run mode chop clear aclk bit emit route_ohm=28 route_end_cap=50f
Xcore vdda vssa vddd vssd vref en_a run mode chop clear aclk bit emit bit_h bit_hn bit_h bit_hn therm_analog_core
+ route_ohm={route_ohm} route_end_cap={route_end_cap}
.ends therm_analog

* The analog top with the comparator's decision brought out beside the switch drive's decision
* input. therm_analog closes the loop, and the offset testbench holds the reference plate by
* driving the input itself.
.subckt therm_analog_core vdda vssa vddd vssd vref en_a run mode chop clear aclk bit emit bit_h bit_hn decision decision_n
+ route_ohm=28 route_end_cap=50f

* LEVEL SHIFTERS UP
Xup_en    en_a  en_h    en_hb    vddd vdda vssa level_up
Xup_run   run   run_h   run_hb   vddd vdda vssa level_up
Xup_mode  mode  mode_h  mode_hb  vddd vdda vssa level_up
Xup_chop  chop  chop_h  chop_hb  vddd vdda vssa level_up
Xup_clear clear clear_h clear_hb vddd vdda vssa level_up
Xup_aclk  aclk  aclk_h  aclk_hb  vddd vdda vssa level_up

* CLOCK PHASES AND SWITCH DRIVE
Xphases vdda vssa aclk_h p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n stb phases
Xdrive vdda vssa p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n run_h run_hb mode_h chop_h chop_hb clear_h decision decision_n
+ az az_n ci ci_n rv rv_n rg selb selb_n selc selc_n switch_drive

* BIAS AND SENSOR
Xbias vdda vssa en_h en_hb iota icmp vcm vgu vcas bias
Xsensor vdda vssa sensor_force sensor_npn emit selb selb_n selc selc_n vgu vcas sensor_core

* SENSOR ROUTE
* Force and sense meet only at the npn, so the force route's drop stays out of the sampled voltage.
* Each route is about 500 um of metal, 28 Ohm and 100 fF, with half of its capacitance at each end.
* A metal route is a plain resistor with the temperature coefficient of aluminium. The length is a
* parameter, since it differs from one instance of the macro to the next.
Rroute_force sensor_force sensor_npn {route_ohm} tc1=3.9e-3
Rroute_sense sensor_npn sensor {route_ohm} tc1=3.9e-3
XCw_force1 sensor_force vssa cparasitic c={route_end_cap}
XCw_force2 sensor_npn vssa cparasitic c={route_end_cap}
XCw_sense1 sensor_npn vssa cparasitic c={route_end_cap}
XCw_sense2 sensor vssa cparasitic c={route_end_cap}

* CONVERTER
Xintegrator vdda vssa vref sensor vcm iota en_h en_hb az az_n ci ci_n rv rv_n rg op on integrator
Xcomparator vdda vssa op on stb icmp en_h en_hb bit_h bit_hn comparator
Xdown bit_h bit vddd vdda vssd level_down

* ROUTE LOADS
XCw_vref vref vssa cparasitic c=50f      ; about 250 um from the pin to the reference switches
XCw_sel1 selb vssa cparasitic c=20f      ; across the unit array
XCw_sel2 selb_n vssa cparasitic c=20f
XCw_sel3 selc vssa cparasitic c=20f
XCw_sel4 selc_n vssa cparasitic c=20f

* Control lines between blocks, about 50 um each
XCw_en1 en_h vssa cparasitic c=10f
XCw_en2 en_hb vssa cparasitic c=10f
XCw_run1 run_h vssa cparasitic c=10f
XCw_run2 run_hb vssa cparasitic c=10f
XCw_mode mode_h vssa cparasitic c=10f
XCw_chop1 chop_h vssa cparasitic c=10f
XCw_chop2 chop_hb vssa cparasitic c=10f
XCw_clear clear_h vssa cparasitic c=10f
XCw_aclk aclk_h vssa cparasitic c=10f
XCw_p1 p1 vssa cparasitic c=10f
XCw_p1n p1_n vssa cparasitic c=10f
XCw_p2 p2 vssa cparasitic c=10f
XCw_p2n p2_n vssa cparasitic c=10f
XCw_p1d p1d vssa cparasitic c=10f
XCw_p1dn p1d_n vssa cparasitic c=10f
XCw_p2d p2d vssa cparasitic c=10f
XCw_p2dn p2d_n vssa cparasitic c=10f
XCw_stb stb vssa cparasitic c=10f
XCw_bit1 bit_h vssa cparasitic c=10f
XCw_bit2 bit_hn vssa cparasitic c=10f
XCw_az1 az vssa cparasitic c=10f
XCw_az2 az_n vssa cparasitic c=10f
XCw_ci1 ci vssa cparasitic c=10f
XCw_ci2 ci_n vssa cparasitic c=10f
XCw_rv1 rv vssa cparasitic c=10f
XCw_rv2 rv_n vssa cparasitic c=10f
XCw_rg rg vssa cparasitic c=10f
.ends therm_analog_core
