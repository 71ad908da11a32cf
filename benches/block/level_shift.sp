level_up and level_down delays and idle currents
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd_logic}

* LOGIC SOURCE
VSRC src 0 pulse(0 {vdd_logic} 50n 2n 2n 198n 400n)
XDRV logic src vddd 0 sg13g2_buf_1

* UP SHIFTER WITH ITS LOAD
XUP logic up up_n vddd vdda 0 level_up
XCW1 up 0 cparasitic c=20f    $ about 100 um of route
XCW2 up_n 0 cparasitic c=20f    $ about 100 um of route
XMPL1 up_l up vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMNL1 up_l up 0 0 sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMPL2 up_nl up_n vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMNL2 up_nl up_n 0 0 sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u

* DOWN SHIFTER INTO A LOGIC INPUT
XDOWN up down vddd vdda 0 level_down
XCW3 down 0 cparasitic c=20f    $ about 100 um of route
XLOAD down_l down vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdda) v(vddd) v(logic) v(up) v(up_n) v(down) i(VDDA) i(VDDD)
tran 0.05n 800n
let half_logic = v(vddd)[0]/2
let half_analog = v(vdda)[0]/2
meas tran t_in_rise when v(logic)=half_logic rise=1
meas tran t_in_fall when v(logic)=half_logic fall=1
meas tran t_up_rise when v(up)=half_analog rise=1
meas tran t_up_fall when v(up)=half_analog fall=1
meas tran t_upn_fall when v(up_n)=half_analog fall=1
meas tran t_upn_rise when v(up_n)=half_analog rise=1
meas tran t_down_rise when v(down)=half_logic rise=1
meas tran t_down_fall when v(down)=half_logic fall=1
meas tran idda_high avg i(VDDA) from=200n to=245n
meas tran idda_low avg i(VDDA) from=400n to=445n
meas tran iddd_high avg i(VDDD) from=200n to=245n
meas tran iddd_low avg i(VDDD) from=400n to=445n
let up_rise_ns = (t_up_rise - t_in_rise)*1e9
let up_fall_ns = (t_up_fall - t_in_fall)*1e9
let upn_fall_ns = (t_upn_fall - t_in_rise)*1e9
let upn_rise_ns = (t_upn_rise - t_in_fall)*1e9
let down_rise_ns = (t_down_rise - t_up_rise)*1e9
let down_fall_ns = (t_down_fall - t_up_fall)*1e9
let ivdda_idle_na = -1e9*max(idda_high, idda_low)
let ivddd_idle_na = -1e9*max(iddd_high, iddd_low)
echo "level_up_rise_ns = $&up_rise_ns"
echo "level_up_fall_ns = $&up_fall_ns"
echo "level_up_n_fall_ns = $&upn_fall_ns"
echo "level_up_n_rise_ns = $&upn_rise_ns"
echo "level_down_rise_ns = $&down_rise_ns"
echo "level_down_fall_ns = $&down_fall_ns"
echo "ivdda_idle_na = $&ivdda_idle_na"
echo "ivddd_idle_na = $&ivddd_idle_na"
.endc
.end
