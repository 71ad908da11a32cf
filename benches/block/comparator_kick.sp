comparator kickback into an OTA-like source
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
IREF icmp 0 2u

* STROBE
VSTB stb_src 0 pwl(0n 0 500n 0 502n {vdd} 1000n {vdd} 1002n 0 1500n 0 1502n {vdd} 2000n {vdd} 2002n 0 2500n 0 2502n {vdd} 3000n {vdd} 3002n 0 3500n 0 3502n {vdd} 4000n {vdd} 4002n 0 4500n 0 4502n {vdd} 5000n {vdd} 5002n 0)
RSTB stb_src stb 1k

* INPUTS, 10 KOHM AND 300 FF A SIDE
VINP inp_src 0 pwl(0n 1.5005000 1048n 1.5005000 1050n 1.4995000 2048n 1.4995000 2050n 1.5005000 3048n 1.5005000 3050n 1.4995000 4048n 1.4995000 4050n 1.5005000)
VINN inn_src 0 pwl(0n 1.4995000 1048n 1.4995000 1050n 1.5005000 2048n 1.5005000 2050n 1.4995000 3048n 1.4995000 3050n 1.5005000 4048n 1.5005000 4050n 1.4995000)
RINP inp_src inp_r 10k
RINN inn_src inn_r 10k
VMP inp_r inp 0
VMN inn_r inn 0
CINP inp 0 300f
CINN inn 0 300f

XDUT vdda 0 inp inn stb icmp en enb bit bit_n comparator
XCB bit 0 cparasitic c=30f    $ switch_drive, level_down and route
XCBN bit_n 0 cparasitic c=30f

.ic v(xdut.hold_n)=2.9 v(xdut.hold_p)=0

.control
set num_threads=1
save v(vdda) v(stb) v(inp) v(inn) v(inp_src) v(inn_src) i(VMP) i(VMN) v(xdut.hold_n) v(xdut.hold_p) v(xdut.set) v(xdut.reset)
tran 0.02n 4000n
let half = v(vdda)[0]/2

* CHARGE DRAWN AT THE STROBE, DECISION 1 THEN 0
meas tran s_one when v(stb)=half rise=1 td=2400n
meas tran s_zero when v(stb)=half rise=1 td=3400n
meas tran r_one when v(stb)=half fall=1 td=2900n
let s_one_end = s_one + 45n
let s_zero_end = s_zero + 45n
let r_one_end = r_one + 45n
meas tran qp_one integ i(VMP) from=$&s_one to=$&s_one_end
meas tran qn_one integ i(VMN) from=$&s_one to=$&s_one_end
meas tran qp_zero integ i(VMP) from=$&s_zero to=$&s_zero_end
meas tran qn_zero integ i(VMN) from=$&s_zero to=$&s_zero_end
meas tran qp_reset integ i(VMP) from=$&r_one to=$&r_one_end
meas tran qn_reset integ i(VMN) from=$&r_one to=$&r_one_end

* INPUT DISTURBANCE 50 NS AFTER THE STROBE
let s_one_late = s_one + 50n
let s_one_early = s_one - 2n
meas tran p_late find v(inp) at=$&s_one_late
meas tran n_late find v(inn) at=$&s_one_late
meas tran p_early find v(inp) at=$&s_one_early
meas tran n_early find v(inn) at=$&s_one_early
meas tran peak_p max v(inp) from=$&s_one to=$&s_one_end
meas tran base_p find v(inp) at=$&s_one_early

* OUTPUT LATCH NODES
let latch_min_v = v(vdda)[0]
let latch_max_v = 0
foreach node xdut.hold_n xdut.hold_p xdut.set xdut.reset
  let extreme = vecmin(v($node))
  if extreme lt latch_min_v
    let latch_min_v = extreme
  end
  let extreme = vecmax(v($node))
  if extreme gt latch_max_v
    let latch_max_v = extreme
  end
end

let kick_one_p_fc = 1e15*qp_one
let kick_one_n_fc = 1e15*qn_one
let kick_diff_one_fc = 1e15*(qp_one - qn_one)
let kick_diff_zero_fc = 1e15*(qp_zero - qn_zero)
let kick_cm_fc = 1e15*(qp_one + qn_one)/2
let kick_reset_diff_fc = 1e15*(qp_reset - qn_reset)
let kick_peak_mv = 1e3*(peak_p - base_p)
let residual_50ns_nv = 1e9*((p_late - n_late) - (p_early - n_early))
echo "kick_one_p_fc = $&kick_one_p_fc"
echo "kick_one_n_fc = $&kick_one_n_fc"
echo "kick_diff_one_fc = $&kick_diff_one_fc"
echo "kick_diff_zero_fc = $&kick_diff_zero_fc"
echo "kick_cm_fc = $&kick_cm_fc"
echo "kick_reset_diff_fc = $&kick_reset_diff_fc"
echo "kick_peak_mv = $&kick_peak_mv"
echo "residual_50ns_nv = $&residual_50ns_nv"
echo "latch_min_v = $&latch_min_v"
echo "latch_max_v = $&latch_max_v"
.endc
.end
