comparator threshold, decision time and supply current
.option method=gear reltol=1e-4

* SUPPLIES AND ENABLE
VDDA vdda 0 {vdd}
VEN en_src 0 pwl(0 {vdd} 62200n {vdd} 62202n 0)
REN en_src en 1k
XINV enb en vdda 0 bench_inverter

* BIAS SINK, OFF WITH THE ENABLE
IREF icmp 0 pwl(0 2u 62200n 2u 62202n 0)

* STROBE, STOPPED LOW IN POWER-DOWN
VSTB stb_src 0 pwl(
+ 0n 0 500n 0 502n {vdd} 1000n {vdd} 1002n 0 1500n 0 1502n {vdd} 2000n {vdd} 2002n 0 2500n 0
+ 2502n {vdd} 3000n {vdd} 3002n 0 3500n 0 3502n {vdd} 4000n {vdd} 4002n 0 4500n 0 4502n {vdd}
+ 5000n {vdd} 5002n 0 5500n 0 5502n {vdd} 6000n {vdd} 6002n 0 6500n 0 6502n {vdd} 7000n {vdd}
+ 7002n 0 7500n 0 7502n {vdd} 8000n {vdd} 8002n 0 8500n 0 8502n {vdd} 9000n {vdd} 9002n 0 9500n 0
+ 9502n {vdd} 10000n {vdd} 10002n 0 10500n 0 10502n {vdd} 11000n {vdd} 11002n 0 11500n 0
+ 11502n {vdd} 12000n {vdd} 12002n 0 12500n 0 12502n {vdd} 13000n {vdd} 13002n 0 13500n 0
+ 13502n {vdd} 14000n {vdd} 14002n 0 14500n 0 14502n {vdd} 15000n {vdd} 15002n 0 15500n 0
+ 15502n {vdd} 16000n {vdd} 16002n 0 16500n 0 16502n {vdd} 17000n {vdd} 17002n 0 17500n 0
+ 17502n {vdd} 18000n {vdd} 18002n 0 18500n 0 18502n {vdd} 19000n {vdd} 19002n 0 19500n 0
+ 19502n {vdd} 20000n {vdd} 20002n 0 20500n 0 20502n {vdd} 21000n {vdd} 21002n 0 21500n 0
+ 21502n {vdd} 22000n {vdd} 22002n 0 22500n 0 22502n {vdd} 23000n {vdd} 23002n 0 23500n 0
+ 23502n {vdd} 24000n {vdd} 24002n 0 24500n 0 24502n {vdd} 25000n {vdd} 25002n 0 25500n 0
+ 25502n {vdd} 26000n {vdd} 26002n 0 26500n 0 26502n {vdd} 27000n {vdd} 27002n 0 27500n 0
+ 27502n {vdd} 28000n {vdd} 28002n 0 28500n 0 28502n {vdd} 29000n {vdd} 29002n 0 29500n 0
+ 29502n {vdd} 30000n {vdd} 30002n 0 30500n 0 30502n {vdd} 31000n {vdd} 31002n 0 31500n 0
+ 31502n {vdd} 32000n {vdd} 32002n 0 32500n 0 32502n {vdd} 33000n {vdd} 33002n 0 33500n 0
+ 33502n {vdd} 34000n {vdd} 34002n 0 34500n 0 34502n {vdd} 35000n {vdd} 35002n 0 35500n 0
+ 35502n {vdd} 36000n {vdd} 36002n 0 36500n 0 36502n {vdd} 37000n {vdd} 37002n 0 37500n 0
+ 37502n {vdd} 38000n {vdd} 38002n 0 38500n 0 38502n {vdd} 39000n {vdd} 39002n 0 39500n 0
+ 39502n {vdd} 40000n {vdd} 40002n 0 40500n 0 40502n {vdd} 41000n {vdd} 41002n 0 41500n 0
+ 41502n {vdd} 42000n {vdd} 42002n 0 42500n 0 42502n {vdd} 43000n {vdd} 43002n 0 43500n 0
+ 43502n {vdd} 44000n {vdd} 44002n 0 44500n 0 44502n {vdd} 45000n {vdd} 45002n 0 45500n 0
+ 45502n {vdd} 46000n {vdd} 46002n 0 46500n 0 46502n {vdd} 47000n {vdd} 47002n 0 47500n 0
+ 47502n {vdd} 48000n {vdd} 48002n 0 48500n 0 48502n {vdd} 49000n {vdd} 49002n 0 49500n 0
+ 49502n {vdd} 50000n {vdd} 50002n 0 50500n 0 50502n {vdd} 51000n {vdd} 51002n 0 51500n 0
+ 51502n {vdd} 52000n {vdd} 52002n 0 52500n 0 52502n {vdd} 53000n {vdd} 53002n 0 53500n 0
+ 53502n {vdd} 54000n {vdd} 54002n 0 54500n 0 54502n {vdd} 55000n {vdd} 55002n 0 55500n 0
+ 55502n {vdd} 56000n {vdd} 56002n 0 56500n 0 56502n {vdd} 57000n {vdd} 57002n 0 57500n 0
+ 57502n {vdd} 58000n {vdd} 58002n 0 58500n 0 58502n {vdd} 59000n {vdd} 59002n 0 59500n 0
+ 59502n {vdd} 60000n {vdd} 60002n 0 60500n 0 60502n {vdd} 61000n {vdd} 61002n 0 61500n 0
+ 61502n {vdd} 62000n {vdd} 62002n 0)
RSTB stb_src stb 1k

* INPUTS FROM AN OTA-LIKE SOURCE
* The threshold ramps move the differential input 1 mV a cycle within 10 mV of zero and 2 mV a
* cycle out to 18 mV. Their corners sit in the reset half of a cycle, away from the strobe edges,
* since an earlier ramp stopped at ff_hot with a step too small where its corner met a strobe edge.
VINP inp_ramp 0 pwl(
+ 0n 1.1000000 1048n 1.1000000 1050n 1.5005000 2048n 1.5005000 2050n 1.4995000
+ 3048n 1.4995000 3050n 1.9000000 4048n 1.9000000 4050n 1.4995000 5048n 1.4995000
+ 5050n 1.5005000 6250n 1.5005000 6252n 1.4910000 10250n 1.4950000 30250n 1.5050000
+ 34250n 1.5090000 38250n 1.5050000 58250n 1.4950000 62250n 1.4910000)
VINN inn_ramp 0 pwl(
+ 0n 1.9000000 1048n 1.9000000 1050n 1.4995000 2048n 1.4995000 2050n 1.5005000
+ 3048n 1.5005000 3050n 1.1000000 4048n 1.1000000 4050n 1.5005000 5048n 1.5005000
+ 5050n 1.4995000 6250n 1.4995000 6252n 1.5090000 10250n 1.5050000 30250n 1.4950000
+ 34250n 1.4910000 38250n 1.4950000 58250n 1.5050000 62250n 1.5090000)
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
tran 0.5n 64000n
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
* A ramp that the bit never crosses reads as 1000 mV with the sign of the end it stays beyond, so a
* threshold outside the ramp fails. The crossing measures alone would fail there, or find a
* crossing outside the ramp.
meas tran bit_up_start find v(bit) at=6600n
meas tran bit_up_end find v(bit) at=34400n
meas tran bit_down_start find v(bit) at=34600n
meas tran bit_down_end find v(bit) at=62100n
if bit_up_start gt half
  let threshold_up_mv = -1000
else
  if bit_up_end lt half
    let threshold_up_mv = 1000
  else
    meas tran up_p find v(inp_ramp) when v(bit)=half rise=1 td=6600n
    meas tran up_n find v(inn_ramp) when v(bit)=half rise=1 td=6600n
    let threshold_up_mv = 1e3*(up_p - up_n)
  end
end
if bit_down_start lt half
  let threshold_down_mv = 1000
else
  if bit_down_end gt half
    let threshold_down_mv = -1000
  else
    meas tran down_p find v(inp_ramp) when v(bit)=half fall=1 td=34600n
    meas tran down_n find v(inn_ramp) when v(bit)=half fall=1 td=34600n
    let threshold_down_mv = 1e3*(down_p - down_n)
  end
end
let threshold_mv = (threshold_up_mv + threshold_down_mv)/2
let threshold_worst_mv = abs(threshold_up_mv)
if abs(threshold_down_mv) gt threshold_worst_mv
  let threshold_worst_mv = abs(threshold_down_mv)
end

* DECISION HELD THROUGH THE STROBE
let hold_errors = 0
let cycle = 1
while cycle lt 62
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
  meas tran extreme min v($node) from=0 to=62000n
  if extreme lt latch_min_v
    let latch_min_v = extreme
  end
  meas tran extreme max v($node) from=0 to=62000n
  if extreme gt latch_max_v
    let latch_max_v = extreme
  end
end

* SUPPLY CURRENT
meas tran iactive avg i(VDDA) from=55000n to=61000n
meas tran ipd avg i(VDDA) from=63000n to=64000n
let ivdda_active_ua = -1e6*iactive
let ivdda_powerdown_na = -1e9*ipd

echo "decision_1mv_ns = $&decision_1mv_ns"
echo "threshold_up_mv = $&threshold_up_mv"
echo "threshold_down_mv = $&threshold_down_mv"
echo "threshold_mv = $&threshold_mv"
echo "threshold_worst_mv = $&threshold_worst_mv"
echo "ivdda_active_ua = $&ivdda_active_ua"
echo "ivdda_powerdown_na = $&ivdda_powerdown_na"
echo "hold_errors = $&hold_errors"
echo "latch_min_v = $&latch_min_v"
echo "latch_max_v = $&latch_max_v"
.endc
.end
