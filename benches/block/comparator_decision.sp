comparator threshold, decision time and supply current
.option method=gear reltol=1e-4

* SUPPLIES AND ENABLE
VDDA vdda 0 {vdd}
VEN en_src 0 pwl(0 {vdd} 47200n {vdd} 47202n 0)
REN en_src en 1k
XINV enb en vdda 0 bench_inverter

* BIAS SINK, OFF WITH THE ENABLE
IREF icmp 0 pwl(0 2u 47200n 2u 47202n 0)

* STROBE, STOPPED LOW IN POWER-DOWN
VSTB stb_src 0 pwl(
+ 0n 0 500n 0 502n {vdd} 1000n {vdd} 1002n 0 1500n 0 1502n {vdd} 2000n {vdd} 2002n 0
+ 2500n 0 2502n {vdd} 3000n {vdd} 3002n 0 3500n 0 3502n {vdd} 4000n {vdd} 4002n 0 4500n 0
+ 4502n {vdd} 5000n {vdd} 5002n 0 5500n 0 5502n {vdd} 6000n {vdd} 6002n 0 6500n 0
+ 6502n {vdd} 7000n {vdd} 7002n 0 7500n 0 7502n {vdd} 8000n {vdd} 8002n 0 8500n 0
+ 8502n {vdd} 9000n {vdd} 9002n 0 9500n 0 9502n {vdd} 10000n {vdd} 10002n 0 10500n 0
+ 10502n {vdd} 11000n {vdd} 11002n 0 11500n 0 11502n {vdd} 12000n {vdd} 12002n 0 12500n 0
+ 12502n {vdd} 13000n {vdd} 13002n 0 13500n 0 13502n {vdd} 14000n {vdd} 14002n 0 14500n 0
+ 14502n {vdd} 15000n {vdd} 15002n 0 15500n 0 15502n {vdd} 16000n {vdd} 16002n 0 16500n 0
+ 16502n {vdd} 17000n {vdd} 17002n 0 17500n 0 17502n {vdd} 18000n {vdd} 18002n 0 18500n 0
+ 18502n {vdd} 19000n {vdd} 19002n 0 19500n 0 19502n {vdd} 20000n {vdd} 20002n 0 20500n 0
+ 20502n {vdd} 21000n {vdd} 21002n 0 21500n 0 21502n {vdd} 22000n {vdd} 22002n 0 22500n 0
+ 22502n {vdd} 23000n {vdd} 23002n 0 23500n 0 23502n {vdd} 24000n {vdd} 24002n 0 24500n 0
+ 24502n {vdd} 25000n {vdd} 25002n 0 25500n 0 25502n {vdd} 26000n {vdd} 26002n 0 26500n 0
+ 26502n {vdd} 27000n {vdd} 27002n 0 27500n 0 27502n {vdd} 28000n {vdd} 28002n 0 28500n 0
+ 28502n {vdd} 29000n {vdd} 29002n 0 29500n 0 29502n {vdd} 30000n {vdd} 30002n 0 30500n 0
+ 30502n {vdd} 31000n {vdd} 31002n 0 31500n 0 31502n {vdd} 32000n {vdd} 32002n 0 32500n 0
+ 32502n {vdd} 33000n {vdd} 33002n 0 33500n 0 33502n {vdd} 34000n {vdd} 34002n 0 34500n 0
+ 34502n {vdd} 35000n {vdd} 35002n 0 35500n 0 35502n {vdd} 36000n {vdd} 36002n 0 36500n 0
+ 36502n {vdd} 37000n {vdd} 37002n 0 37500n 0 37502n {vdd} 38000n {vdd} 38002n 0 38500n 0
+ 38502n {vdd} 39000n {vdd} 39002n 0 39500n 0 39502n {vdd} 40000n {vdd} 40002n 0 40500n 0
+ 40502n {vdd} 41000n {vdd} 41002n 0 41500n 0 41502n {vdd} 42000n {vdd} 42002n 0 42500n 0
+ 42502n {vdd} 43000n {vdd} 43002n 0 43500n 0 43502n {vdd} 44000n {vdd} 44002n 0 44500n 0
+ 44502n {vdd} 45000n {vdd} 45002n 0 45500n 0 45502n {vdd} 46000n {vdd} 46002n 0 46500n 0
+ 46502n {vdd} 47000n {vdd} 47002n 0)
RSTB stb_src stb 1k

* INPUTS FROM AN OTA-LIKE SOURCE
VINP inp_ramp 0 pwl(
+ 0n 1.1000000 1048n 1.1000000 1050n 1.5005000 2048n 1.5005000 2050n 1.4995000
+ 3048n 1.4995000 3050n 1.9000000 4048n 1.9000000 4050n 1.4995000 5048n 1.4995000
+ 5050n 1.5005000 6000n 1.5005000 6002n 1.4975000 26000n 1.5025000 46000n 1.4975000
+ 50000n 1.4975000)
VINN inn_ramp 0 pwl(
+ 0n 1.9000000 1048n 1.9000000 1050n 1.4995000 2048n 1.4995000 2050n 1.5005000
+ 3048n 1.5005000 3050n 1.1000000 4048n 1.1000000 4050n 1.5005000 5048n 1.5005000
+ 5050n 1.4995000 6000n 1.4995000 6002n 1.5025000 26000n 1.4975000 46000n 1.5025000
+ 50000n 1.5025000)
RINP inp_src inp 10k
RINN inn_src inn 10k

* AUTOZERO JUMPS
* The strobe stays high through phi1, when the OTA outputs jump at autozero.
* Each cycle, 10 ns after the strobe rises, the inputs jump by 0.8 V
* differential, with the sign alternating from cycle to cycle, and return
* before the latch is reset.
VJP1 inp_jump inp_ramp pulse(0 0.4 512n 2n 2n 476n 2000n)
VJP2 inp_src inp_jump pulse(0 -0.4 1512n 2n 2n 476n 2000n)
VJN1 inn_jump inn_ramp pulse(0 -0.4 512n 2n 2n 476n 2000n)
VJN2 inn_src inn_jump pulse(0 0.4 1512n 2n 2n 476n 2000n)
CINP inp 0 300f
CINN inn 0 300f

XDUT vdda 0 inp inn stb icmp en enb bit bit_n comparator
XCB bit 0 cparasitic c=30f    $ switch_drive, level_down and route
XCBN bit_n 0 cparasitic c=30f

.subckt bench_inverter out in vdd vss
XMP out in vdd vdd sg13_hv_pmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMN out in vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
.ends

.ic v(xdut.hold_n)=2.9 v(xdut.hold_p)=0

.control
set num_threads=1
save v(vdda) v(stb) v(bit) v(inp_ramp) v(inn_ramp) i(VDDA) v(xdut.hold_n) v(xdut.hold_p) v(xdut.set) v(xdut.reset)
tran 0.1n 49000n
let half = v(vdda)[0]/2

* DECISION TIME WITH 1 MV AFTER 1 MV AND AFTER 800 MV
meas tran s1 when v(stb)=half rise=1 td=1400n
meas tran b1 when v(bit)=half cross=1 td=1400n
meas tran s2 when v(stb)=half rise=1 td=2400n
meas tran b2 when v(bit)=half cross=1 td=2400n
meas tran s4 when v(stb)=half rise=1 td=4400n
meas tran b4 when v(bit)=half cross=1 td=4400n
meas tran s5 when v(stb)=half rise=1 td=5400n
meas tran b5 when v(bit)=half cross=1 td=5400n
let decision = b1 - s1
foreach name b2-s2 b4-s4 b5-s5
  let value = $name
  if value gt decision
    let decision = value
  end
end
let decision_1mv_ns = 1e9*decision

* THRESHOLD ON A SLOW RAMP, BOTH DIRECTIONS
meas tran up_p find v(inp_ramp) when v(bit)=half rise=1 td=6600n
meas tran up_n find v(inn_ramp) when v(bit)=half rise=1 td=6600n
meas tran down_p find v(inp_ramp) when v(bit)=half fall=1 td=26600n
meas tran down_n find v(inn_ramp) when v(bit)=half fall=1 td=26600n
let threshold_up_mv = 1e3*(up_p - up_n)
let threshold_down_mv = 1e3*(down_p - down_n)
let threshold_mv = (threshold_up_mv + threshold_down_mv)/2

* DECISION HELD THROUGH THE STROBE
let hold_errors = 0
let cycle = 1
while cycle lt 47
  let decided = cycle*1000n - 500n + 8n
  let jumped = cycle*1000n - 15n
  let held = cycle*1000n - 3n
  meas tran bit_decided find v(bit) at=$&decided
  meas tran bit_jumped find v(bit) at=$&jumped
  meas tran bit_held find v(bit) at=$&held
  let decided_high = bit_decided gt half
  let hold_errors = hold_errors + (decided_high ne (bit_jumped gt half)) + (decided_high ne (bit_held gt half))
  let cycle = cycle + 1
end

* OUTPUT LATCH NODES, WHILE ENABLED
let latch_min_v = v(vdda)[0]
let latch_max_v = 0
foreach node xdut.hold_n xdut.hold_p xdut.set xdut.reset
  meas tran extreme min v($node) from=0 to=47000n
  if extreme lt latch_min_v
    let latch_min_v = extreme
  end
  meas tran extreme max v($node) from=0 to=47000n
  if extreme gt latch_max_v
    let latch_max_v = extreme
  end
end

* SUPPLY CURRENT
meas tran iactive avg i(VDDA) from=40000n to=46000n
meas tran ipd avg i(VDDA) from=48000n to=49000n
let ivdda_active_ua = -1e6*iactive
let ivdda_powerdown_na = -1e9*ipd

echo "decision_1mv_ns = $&decision_1mv_ns"
echo "threshold_up_mv = $&threshold_up_mv"
echo "threshold_down_mv = $&threshold_down_mv"
echo "threshold_mv = $&threshold_mv"
echo "ivdda_active_ua = $&ivdda_active_ua"
echo "ivdda_powerdown_na = $&ivdda_powerdown_na"
echo "hold_errors = $&hold_errors"
echo "latch_min_v = $&latch_min_v"
echo "latch_max_v = $&latch_max_v"
.endc
.end
