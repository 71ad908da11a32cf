switch_drive logic, select holds and edges
.option method=gear reltol=1e-4

* SUPPLY
VDDA vdda 0 {vdd}

* INPUTS
* A Gray-code sweep with chop low (20 ns a state, one input changing at a
* time) runs from 20 ns to 5140 ns, then twenty clk cycles of 100 ns start at
* 5200 ns. chop rises with the tenth cycle and falls with the twentieth. In
* each cycle bit changes at the clk edge, and run, mode, clear and chop 1 ns
* later, together with the fall of p2, so they overlap p2d by 1 ns.
VP1 p1_src 0 pwl(0n 0 40n 0 40.3n {vdd} 80n {vdd} 80.3n 0 120n 0 120.3n {vdd} 160n {vdd} 160.3n 0
+ 200n 0 200.3n {vdd} 240n {vdd} 240.3n 0 280n 0 280.3n {vdd} 320n {vdd} 320.3n 0 360n 0
+ 360.3n {vdd} 400n {vdd} 400.3n 0 440n 0 440.3n {vdd} 480n {vdd} 480.3n 0 520n 0 520.3n {vdd}
+ 560n {vdd} 560.3n 0 600n 0 600.3n {vdd} 640n {vdd} 640.3n 0 680n 0 680.3n {vdd} 720n {vdd}
+ 720.3n 0 760n 0 760.3n {vdd} 800n {vdd} 800.3n 0 840n 0 840.3n {vdd} 880n {vdd} 880.3n 0 920n 0
+ 920.3n {vdd} 960n {vdd} 960.3n 0 1000n 0 1000.3n {vdd} 1040n {vdd} 1040.3n 0 1080n 0 1080.3n {vdd}
+ 1120n {vdd} 1120.3n 0 1160n 0 1160.3n {vdd} 1200n {vdd} 1200.3n 0 1240n 0 1240.3n {vdd}
+ 1280n {vdd} 1280.3n 0 1320n 0 1320.3n {vdd} 1360n {vdd} 1360.3n 0 1400n 0 1400.3n {vdd}
+ 1440n {vdd} 1440.3n 0 1480n 0 1480.3n {vdd} 1520n {vdd} 1520.3n 0 1560n 0 1560.3n {vdd}
+ 1600n {vdd} 1600.3n 0 1640n 0 1640.3n {vdd} 1680n {vdd} 1680.3n 0 1720n 0 1720.3n {vdd}
+ 1760n {vdd} 1760.3n 0 1800n 0 1800.3n {vdd} 1840n {vdd} 1840.3n 0 1880n 0 1880.3n {vdd}
+ 1920n {vdd} 1920.3n 0 1960n 0 1960.3n {vdd} 2000n {vdd} 2000.3n 0 2040n 0 2040.3n {vdd}
+ 2080n {vdd} 2080.3n 0 2120n 0 2120.3n {vdd} 2160n {vdd} 2160.3n 0 2200n 0 2200.3n {vdd}
+ 2240n {vdd} 2240.3n 0 2280n 0 2280.3n {vdd} 2320n {vdd} 2320.3n 0 2360n 0 2360.3n {vdd}
+ 2400n {vdd} 2400.3n 0 2440n 0 2440.3n {vdd} 2480n {vdd} 2480.3n 0 2520n 0 2520.3n {vdd}
+ 2560n {vdd} 2560.3n 0 2600n 0 2600.3n {vdd} 2640n {vdd} 2640.3n 0 2680n 0 2680.3n {vdd}
+ 2720n {vdd} 2720.3n 0 2760n 0 2760.3n {vdd} 2800n {vdd} 2800.3n 0 2840n 0 2840.3n {vdd}
+ 2880n {vdd} 2880.3n 0 2920n 0 2920.3n {vdd} 2960n {vdd} 2960.3n 0 3000n 0 3000.3n {vdd}
+ 3040n {vdd} 3040.3n 0 3080n 0 3080.3n {vdd} 3120n {vdd} 3120.3n 0 3160n 0 3160.3n {vdd}
+ 3200n {vdd} 3200.3n 0 3240n 0 3240.3n {vdd} 3280n {vdd} 3280.3n 0 3320n 0 3320.3n {vdd}
+ 3360n {vdd} 3360.3n 0 3400n 0 3400.3n {vdd} 3440n {vdd} 3440.3n 0 3480n 0 3480.3n {vdd}
+ 3520n {vdd} 3520.3n 0 3560n 0 3560.3n {vdd} 3600n {vdd} 3600.3n 0 3640n 0 3640.3n {vdd}
+ 3680n {vdd} 3680.3n 0 3720n 0 3720.3n {vdd} 3760n {vdd} 3760.3n 0 3800n 0 3800.3n {vdd}
+ 3840n {vdd} 3840.3n 0 3880n 0 3880.3n {vdd} 3920n {vdd} 3920.3n 0 3960n 0 3960.3n {vdd}
+ 4000n {vdd} 4000.3n 0 4040n 0 4040.3n {vdd} 4080n {vdd} 4080.3n 0 4120n 0 4120.3n {vdd}
+ 4160n {vdd} 4160.3n 0 4200n 0 4200.3n {vdd} 4240n {vdd} 4240.3n 0 4280n 0 4280.3n {vdd}
+ 4320n {vdd} 4320.3n 0 4360n 0 4360.3n {vdd} 4400n {vdd} 4400.3n 0 4440n 0 4440.3n {vdd}
+ 4480n {vdd} 4480.3n 0 4520n 0 4520.3n {vdd} 4560n {vdd} 4560.3n 0 4600n 0 4600.3n {vdd}
+ 4640n {vdd} 4640.3n 0 4680n 0 4680.3n {vdd} 4720n {vdd} 4720.3n 0 4760n 0 4760.3n {vdd}
+ 4800n {vdd} 4800.3n 0 4840n 0 4840.3n {vdd} 4880n {vdd} 4880.3n 0 4920n 0 4920.3n {vdd}
+ 4960n {vdd} 4960.3n 0 5000n 0 5000.3n {vdd} 5040n {vdd} 5040.3n 0 5080n 0 5080.3n {vdd}
+ 5120n {vdd} 5120.3n 0 5206.5n 0 5206.8n {vdd} 5251n {vdd} 5251.3n 0 5306.5n 0 5306.8n {vdd}
+ 5351n {vdd} 5351.3n 0 5406.5n 0 5406.8n {vdd} 5451n {vdd} 5451.3n 0 5506.5n 0 5506.8n {vdd}
+ 5551n {vdd} 5551.3n 0 5606.5n 0 5606.8n {vdd} 5651n {vdd} 5651.3n 0 5706.5n 0 5706.8n {vdd}
+ 5751n {vdd} 5751.3n 0 5806.5n 0 5806.8n {vdd} 5851n {vdd} 5851.3n 0 5906.5n 0 5906.8n {vdd}
+ 5951n {vdd} 5951.3n 0 6006.5n 0 6006.8n {vdd} 6051n {vdd} 6051.3n 0 6106.5n 0 6106.8n {vdd}
+ 6151n {vdd} 6151.3n 0 6206.5n 0 6206.8n {vdd} 6251n {vdd} 6251.3n 0 6306.5n 0 6306.8n {vdd}
+ 6351n {vdd} 6351.3n 0 6406.5n 0 6406.8n {vdd} 6451n {vdd} 6451.3n 0 6506.5n 0 6506.8n {vdd}
+ 6551n {vdd} 6551.3n 0 6606.5n 0 6606.8n {vdd} 6651n {vdd} 6651.3n 0 6706.5n 0 6706.8n {vdd}
+ 6751n {vdd} 6751.3n 0 6806.5n 0 6806.8n {vdd} 6851n {vdd} 6851.3n 0 6906.5n 0 6906.8n {vdd}
+ 6951n {vdd} 6951.3n 0 7006.5n 0 7006.8n {vdd} 7051n {vdd} 7051.3n 0 7106.5n 0 7106.8n {vdd}
+ 7151n {vdd} 7151.3n 0)
RP1 p1_src p1 1k

VP2 p2_src 0 pwl(0n 0 60n 0 60.3n {vdd} 140n {vdd} 140.3n 0 220n 0 220.3n {vdd} 300n {vdd} 300.3n 0
+ 380n 0 380.3n {vdd} 460n {vdd} 460.3n 0 540n 0 540.3n {vdd} 620n {vdd} 620.3n 0 700n 0
+ 700.3n {vdd} 780n {vdd} 780.3n 0 860n 0 860.3n {vdd} 940n {vdd} 940.3n 0 1020n 0 1020.3n {vdd}
+ 1100n {vdd} 1100.3n 0 1180n 0 1180.3n {vdd} 1260n {vdd} 1260.3n 0 1340n 0 1340.3n {vdd}
+ 1420n {vdd} 1420.3n 0 1500n 0 1500.3n {vdd} 1580n {vdd} 1580.3n 0 1660n 0 1660.3n {vdd}
+ 1740n {vdd} 1740.3n 0 1820n 0 1820.3n {vdd} 1900n {vdd} 1900.3n 0 1980n 0 1980.3n {vdd}
+ 2060n {vdd} 2060.3n 0 2140n 0 2140.3n {vdd} 2220n {vdd} 2220.3n 0 2300n 0 2300.3n {vdd}
+ 2380n {vdd} 2380.3n 0 2460n 0 2460.3n {vdd} 2540n {vdd} 2540.3n 0 2620n 0 2620.3n {vdd}
+ 2700n {vdd} 2700.3n 0 2780n 0 2780.3n {vdd} 2860n {vdd} 2860.3n 0 2940n 0 2940.3n {vdd}
+ 3020n {vdd} 3020.3n 0 3100n 0 3100.3n {vdd} 3180n {vdd} 3180.3n 0 3260n 0 3260.3n {vdd}
+ 3340n {vdd} 3340.3n 0 3420n 0 3420.3n {vdd} 3500n {vdd} 3500.3n 0 3580n 0 3580.3n {vdd}
+ 3660n {vdd} 3660.3n 0 3740n 0 3740.3n {vdd} 3820n {vdd} 3820.3n 0 3900n 0 3900.3n {vdd}
+ 3980n {vdd} 3980.3n 0 4060n 0 4060.3n {vdd} 4140n {vdd} 4140.3n 0 4220n 0 4220.3n {vdd}
+ 4300n {vdd} 4300.3n 0 4380n 0 4380.3n {vdd} 4460n {vdd} 4460.3n 0 4540n 0 4540.3n {vdd}
+ 4620n {vdd} 4620.3n 0 4700n 0 4700.3n {vdd} 4780n {vdd} 4780.3n 0 4860n 0 4860.3n {vdd}
+ 4940n {vdd} 4940.3n 0 5020n 0 5020.3n {vdd} 5100n {vdd} 5100.3n 0 5150n 0 5150.3n {vdd}
+ 5201n {vdd} 5201.3n 0 5256.5n 0 5256.8n {vdd} 5301n {vdd} 5301.3n 0 5356.5n 0 5356.8n {vdd}
+ 5401n {vdd} 5401.3n 0 5456.5n 0 5456.8n {vdd} 5501n {vdd} 5501.3n 0 5556.5n 0 5556.8n {vdd}
+ 5601n {vdd} 5601.3n 0 5656.5n 0 5656.8n {vdd} 5701n {vdd} 5701.3n 0 5756.5n 0 5756.8n {vdd}
+ 5801n {vdd} 5801.3n 0 5856.5n 0 5856.8n {vdd} 5901n {vdd} 5901.3n 0 5956.5n 0 5956.8n {vdd}
+ 6001n {vdd} 6001.3n 0 6056.5n 0 6056.8n {vdd} 6101n {vdd} 6101.3n 0 6156.5n 0 6156.8n {vdd}
+ 6201n {vdd} 6201.3n 0 6256.5n 0 6256.8n {vdd} 6301n {vdd} 6301.3n 0 6356.5n 0 6356.8n {vdd}
+ 6401n {vdd} 6401.3n 0 6456.5n 0 6456.8n {vdd} 6501n {vdd} 6501.3n 0 6556.5n 0 6556.8n {vdd}
+ 6601n {vdd} 6601.3n 0 6656.5n 0 6656.8n {vdd} 6701n {vdd} 6701.3n 0 6756.5n 0 6756.8n {vdd}
+ 6801n {vdd} 6801.3n 0 6856.5n 0 6856.8n {vdd} 6901n {vdd} 6901.3n 0 6956.5n 0 6956.8n {vdd}
+ 7001n {vdd} 7001.3n 0 7056.5n 0 7056.8n {vdd} 7101n {vdd} 7101.3n 0 7156.5n 0 7156.8n {vdd})
RP2 p2_src p2 1k

VP1D p1d_src 0 pwl(0n 0 100n 0 100.3n {vdd} 260n {vdd} 260.3n 0 420n 0 420.3n {vdd} 580n {vdd}
+ 580.3n 0 740n 0 740.3n {vdd} 900n {vdd} 900.3n 0 1060n 0 1060.3n {vdd} 1220n {vdd} 1220.3n 0
+ 1380n 0 1380.3n {vdd} 1540n {vdd} 1540.3n 0 1700n 0 1700.3n {vdd} 1860n {vdd} 1860.3n 0 2020n 0
+ 2020.3n {vdd} 2180n {vdd} 2180.3n 0 2340n 0 2340.3n {vdd} 2500n {vdd} 2500.3n 0 2660n 0
+ 2660.3n {vdd} 2820n {vdd} 2820.3n 0 2980n 0 2980.3n {vdd} 3140n {vdd} 3140.3n 0 3300n 0
+ 3300.3n {vdd} 3460n {vdd} 3460.3n 0 3620n 0 3620.3n {vdd} 3780n {vdd} 3780.3n 0 3940n 0
+ 3940.3n {vdd} 4100n {vdd} 4100.3n 0 4260n 0 4260.3n {vdd} 4420n {vdd} 4420.3n 0 4580n 0
+ 4580.3n {vdd} 4740n {vdd} 4740.3n 0 4900n 0 4900.3n {vdd} 5060n {vdd} 5060.3n 0 5207.5n 0
+ 5207.8n {vdd} 5252n {vdd} 5252.3n 0 5307.5n 0 5307.8n {vdd} 5352n {vdd} 5352.3n 0 5407.5n 0
+ 5407.8n {vdd} 5452n {vdd} 5452.3n 0 5507.5n 0 5507.8n {vdd} 5552n {vdd} 5552.3n 0 5607.5n 0
+ 5607.8n {vdd} 5652n {vdd} 5652.3n 0 5707.5n 0 5707.8n {vdd} 5752n {vdd} 5752.3n 0 5807.5n 0
+ 5807.8n {vdd} 5852n {vdd} 5852.3n 0 5907.5n 0 5907.8n {vdd} 5952n {vdd} 5952.3n 0 6007.5n 0
+ 6007.8n {vdd} 6052n {vdd} 6052.3n 0 6107.5n 0 6107.8n {vdd} 6152n {vdd} 6152.3n 0 6207.5n 0
+ 6207.8n {vdd} 6252n {vdd} 6252.3n 0 6307.5n 0 6307.8n {vdd} 6352n {vdd} 6352.3n 0 6407.5n 0
+ 6407.8n {vdd} 6452n {vdd} 6452.3n 0 6507.5n 0 6507.8n {vdd} 6552n {vdd} 6552.3n 0 6607.5n 0
+ 6607.8n {vdd} 6652n {vdd} 6652.3n 0 6707.5n 0 6707.8n {vdd} 6752n {vdd} 6752.3n 0 6807.5n 0
+ 6807.8n {vdd} 6852n {vdd} 6852.3n 0 6907.5n 0 6907.8n {vdd} 6952n {vdd} 6952.3n 0 7007.5n 0
+ 7007.8n {vdd} 7052n {vdd} 7052.3n 0 7107.5n 0 7107.8n {vdd} 7152n {vdd} 7152.3n 0)
RP1D p1d_src p1d 1k

VP2D p2d_src 0 pwl(0n 0 180n 0 180.3n {vdd} 500n {vdd} 500.3n 0 820n 0 820.3n {vdd} 1140n {vdd}
+ 1140.3n 0 1460n 0 1460.3n {vdd} 1780n {vdd} 1780.3n 0 2100n 0 2100.3n {vdd} 2420n {vdd} 2420.3n 0
+ 2740n 0 2740.3n {vdd} 3060n {vdd} 3060.3n 0 3380n 0 3380.3n {vdd} 3700n {vdd} 3700.3n 0 4020n 0
+ 4020.3n {vdd} 4340n {vdd} 4340.3n 0 4660n 0 4660.3n {vdd} 4980n {vdd} 4980.3n 0 5151n 0
+ 5151.3n {vdd} 5202n {vdd} 5202.3n 0 5257.5n 0 5257.8n {vdd} 5302n {vdd} 5302.3n 0 5357.5n 0
+ 5357.8n {vdd} 5402n {vdd} 5402.3n 0 5457.5n 0 5457.8n {vdd} 5502n {vdd} 5502.3n 0 5557.5n 0
+ 5557.8n {vdd} 5602n {vdd} 5602.3n 0 5657.5n 0 5657.8n {vdd} 5702n {vdd} 5702.3n 0 5757.5n 0
+ 5757.8n {vdd} 5802n {vdd} 5802.3n 0 5857.5n 0 5857.8n {vdd} 5902n {vdd} 5902.3n 0 5957.5n 0
+ 5957.8n {vdd} 6002n {vdd} 6002.3n 0 6057.5n 0 6057.8n {vdd} 6102n {vdd} 6102.3n 0 6157.5n 0
+ 6157.8n {vdd} 6202n {vdd} 6202.3n 0 6257.5n 0 6257.8n {vdd} 6302n {vdd} 6302.3n 0 6357.5n 0
+ 6357.8n {vdd} 6402n {vdd} 6402.3n 0 6457.5n 0 6457.8n {vdd} 6502n {vdd} 6502.3n 0 6557.5n 0
+ 6557.8n {vdd} 6602n {vdd} 6602.3n 0 6657.5n 0 6657.8n {vdd} 6702n {vdd} 6702.3n 0 6757.5n 0
+ 6757.8n {vdd} 6802n {vdd} 6802.3n 0 6857.5n 0 6857.8n {vdd} 6902n {vdd} 6902.3n 0 6957.5n 0
+ 6957.8n {vdd} 7002n {vdd} 7002.3n 0 7057.5n 0 7057.8n {vdd} 7102n {vdd} 7102.3n 0 7157.5n 0
+ 7157.8n {vdd})
RP2D p2d_src p2d 1k

VRUN run_src 0 pwl(0n 0 340n 0 340.3n {vdd} 980n {vdd} 980.3n 0 1620n 0 1620.3n {vdd} 2260n {vdd}
+ 2260.3n 0 2900n 0 2900.3n {vdd} 3540n {vdd} 3540.3n 0 4180n 0 4180.3n {vdd} 4820n {vdd} 4820.3n 0
+ 5201n 0 5201.3n {vdd} 5601n {vdd} 5601.3n 0 5701n 0 5701.3n {vdd} 5801n {vdd} 5801.3n 0 6001n 0
+ 6001.3n {vdd} 6601n {vdd} 6601.3n 0 6701n 0 6701.3n {vdd} 6901n {vdd} 6901.3n 0 7001n 0
+ 7001.3n {vdd})
RRUN run_src run 1k

VMODE mode_src 0 pwl(0n 0 660n 0 660.3n {vdd} 1940n {vdd} 1940.3n 0 3220n 0 3220.3n {vdd}
+ 4500n {vdd} 4500.3n 0 5301n 0 5301.3n {vdd} 5501n {vdd} 5501.3n 0 5601n 0 5601.3n {vdd}
+ 5901n {vdd} 5901.3n 0 6401n 0 6401.3n {vdd} 6801n {vdd} 6801.3n 0 6901n 0 6901.3n {vdd})
RMODE mode_src mode 1k

VCLEAR clear_src 0 pwl(0n 0 1300n 0 1300.3n {vdd} 3860n {vdd} 3860.3n 0 5301n 0 5301.3n {vdd}
+ 5401n {vdd} 5401.3n 0 5601n 0 5601.3n {vdd} 5701n {vdd} 5701.3n 0 5901n 0 5901.3n {vdd}
+ 6001n {vdd} 6001.3n 0 6101n 0 6101.3n {vdd} 6201n {vdd} 6201.3n 0 6401n 0 6401.3n {vdd}
+ 6501n {vdd} 6501.3n 0 6701n 0 6701.3n {vdd} 6801n {vdd} 6801.3n 0 7101n 0 7101.3n {vdd})
RCLEAR clear_src clear 1k

VBIT bit_src 0 pwl(0n 0 2580n 0 2580.3n {vdd} 5140n {vdd} 5140.3n 0 5300n 0 5300.3n {vdd}
+ 5400n {vdd} 5400.3n 0 5500n 0 5500.3n {vdd} 5700n {vdd} 5700.3n 0 5800n 0 5800.3n {vdd}
+ 5900n {vdd} 5900.3n 0 6000n 0 6000.3n {vdd} 6100n {vdd} 6100.3n 0 6200n 0 6200.3n {vdd}
+ 6400n {vdd} 6400.3n 0 6500n 0 6500.3n {vdd} 6600n {vdd} 6600.3n 0 6700n 0 6700.3n {vdd}
+ 6800n {vdd} 6800.3n 0 6900n 0 6900.3n {vdd} 7100n {vdd} 7100.3n 0)
RBIT bit_src bit 1k

VCHOP chop_src 0 pwl(0n 0 6101n 0 6101.3n {vdd} 7101n {vdd} 7101.3n 0)
RCHOP chop_src chop 1k

* COMPLEMENTS
BP1N p1_n_src 0 v=v(vdda)-v(p1_src)
RP1N p1_n_src p1_n 1k
BP2N p2_n_src 0 v=v(vdda)-v(p2_src)
RP2N p2_n_src p2_n 1k
BP1DN p1d_n_src 0 v=v(vdda)-v(p1d_src)
RP1DN p1d_n_src p1d_n 1k
BP2DN p2d_n_src 0 v=v(vdda)-v(p2d_src)
RP2DN p2d_n_src p2d_n 1k
BRUNN run_n_src 0 v=v(vdda)-v(run_src)
RRUNN run_n_src run_n 1k
BBITN bit_n_src 0 v=v(vdda)-v(bit_src)
RBITN bit_n_src bit_n 1k
BCHOPN chop_n_src 0 v=v(vdda)-v(chop_src)
RCHOPN chop_n_src chop_n 1k

XDUT vdda 0 p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n run run_n mode chop chop_n clear bit bit_n az az_n ci ci_n rv rv_n rg selb selb_n selc selc_n switch_drive

* SWITCH GATE LOADS
XCAZ az 0 cparasitic c=50f
XCAZ_N az_n 0 cparasitic c=50f
XCCI ci 0 cparasitic c=50f
XCCI_N ci_n 0 cparasitic c=50f
XCRV rv 0 cparasitic c=50f
XCRV_N rv_n 0 cparasitic c=50f
XCRG rg 0 cparasitic c=50f
XCSELB selb 0 cparasitic c=100f
XCSELB_N selb_n 0 cparasitic c=100f
XCSELC selc 0 cparasitic c=100f
XCSELC_N selc_n 0 cparasitic c=100f

* LATCH START
.ic v(xdut.xlatch.store)=0

.control
set num_threads=1
save v(vdda) i(VDDA) v(p1_src) v(p2_src) v(p1d_src) v(p2d_src) v(run_src) v(mode_src) v(clear_src) v(bit_src) v(chop_src) v(az) v(az_n) v(ci) v(ci_n) v(rv) v(rv_n) v(rg) v(selb) v(selb_n) v(selc) v(selc_n) v(xdut.ci_low) v(xdut.ci_high) v(xdut.rv_low1) v(xdut.rv_low2) v(xdut.rg_high) v(xdut.rg_low1) v(xdut.rg_low2) v(xdut.set_low) v(xdut.set_mode) v(xdut.selb_high) v(xdut.ret) v(xdut.ret_n) v(xdut.thr) v(xdut.thr_n) v(xdut.decision) v(xdut.xlatch.store)
tran 0.05n 7200n
let swing = v(vdda)[0]
let half = swing/2
let low = 0.1*swing
let high = 0.9*swing

* STACK NODES OVER THE WHOLE RUN
* The mux outputs and the latch's storage node sit between pass gates, so they
* count as stack nodes. They are also given alone (pass_min_v, pass_max_v).
let pass_min_v = swing
let pass_max_v = 0
foreach node xdut.ret xdut.ret_n xdut.thr xdut.thr_n xdut.decision xdut.xlatch.store
  let extreme = vecmin(v($node))
  if extreme lt pass_min_v
    let pass_min_v = extreme
  end
  let extreme = vecmax(v($node))
  if extreme gt pass_max_v
    let pass_max_v = extreme
  end
end
let stack_min_v = pass_min_v
let stack_max_v = pass_max_v
foreach node xdut.ci_low xdut.ci_high xdut.rv_low1 xdut.rv_low2 xdut.rg_high xdut.rg_low1 xdut.rg_low2 xdut.set_low xdut.set_mode xdut.selb_high
  let extreme = vecmin(v($node))
  if extreme lt stack_min_v
    let stack_min_v = extreme
  end
  let extreme = vecmax(v($node))
  if extreme gt stack_max_v
    let stack_max_v = extreme
  end
end

* EDGES IN THE CLOCKED PARTS
* The first two full edges of each kind after the start of each chop state.
* Each edge is timed back from its far level, because charge sharing dips
* rv_n past 90% when thr rises with run low, and a count of near-level
* crossings would pair that dip with a later edge.
let edge = 0
foreach out az az_n ci ci_n rv rv_n rg selb selb_n selc selc_n
  foreach start 5195n 6195n
    foreach count 1 2
      let far = 0
      meas tran far when v($out)=high rise=$count td=$start
      if far gt 0
        let near_from = far - 5n
        let near = far + 5n
        meas tran near when v($out)=low rise=1 td=$&near_from
        let span = far - near
        if span lt 0
          let span = 5n
        end
        if span gt edge
          let edge = span
        end
      end
      let far = 0
      meas tran far when v($out)=low fall=$count td=$start
      if far gt 0
        let near_from = far - 5n
        let near = far + 5n
        meas tran near when v($out)=high fall=1 td=$&near_from
        let span = far - near
        if span lt 0
          let span = 5n
        end
        if span gt edge
          let edge = span
        end
      end
    end
  end
end
let edge_max_ns = 1e9*edge

* IDLE CURRENT IN PHI2, HOLDS SET
meas tran idle_current avg i(VDDA) from=6080n to=6099n
let ivdda_idle_na = -1e9*idle_current

echo "edge_max_ns = $&edge_max_ns"
echo "ivdda_idle_na = $&ivdda_idle_na"
echo "stack_min_v = $&stack_min_v"
echo "stack_max_v = $&stack_max_v"
echo "pass_min_v = $&pass_min_v"
echo "pass_max_v = $&pass_max_v"

* LOGIC CHECKS
* A model of the holds and the latch follows the source levels: 256 states of
* the sweep, one in the phi2 before the clocked part, and six points a cycle.
* The first two of these (after the bit edge, and in the 1 ns where the new
* run, mode, clear and chop overlap p2d) only move the model. A hold or the
* latch that the overlap would change is a race, so it is unknown until its
* next set, clear or opening, and so is one whose set and clear are both
* true. The outputs are checked at the other four (gap after the rising
* edge, phi1, gap before phi2, phi2), where they do not depend on an unknown
* state. A select must also stay flat outside the edges that set and clear
* it, unless the model moved it at the clk edge, and rv, rv_n and rg must
* stay flat while bit changes, unless run or chop moved. The windows after a
* set or clear open 4.5 ns after the p1d or p2d edge, because a set through
* the weak stack and the slow select rise end about 2.8 ns after it at
* ss_cold.
linearize
let swing = v(vdda)[0]
let half = swing/2
let flat = 0.1*swing
let errors = 0
let hold_b = 0
let hold_c = 0
let known_b = 0
let known_c = 0
let latch = 0
let known_latch = 0
let select_b = 0
let select_c = 0
let select_known_b = 0
let select_known_c = 0
let last_ret = 0
let last_decision = 0
let last_run = 0
let last_chop = 0
let j = 0
while j < 377
  let kind = 0
  if j lt 256
    let t = 37n + 20n*j
  else
    if j eq 256
      let t = 5195n
    else
      let cycle = floor((j - 257)/6)
      let kind = j - 257 - 6*cycle + 1
      let t0 = 5200n + 100n*cycle
      let t = t0 + 0.6n
      if kind eq 2
        let t = t0 + 1.6n
      end
      if kind eq 3
        let t = t0 + 5.5n
      end
      if kind eq 4
        let t = t0 + 30n
      end
      if kind eq 5
        let t = t0 + 55.5n
      end
      if kind eq 6
        let t = t0 + 80n
      end
    end
  end
  let index = floor(t/0.05n + 0.5)
  let p1 = v(p1_src)[index] gt half
  let p2 = v(p2_src)[index] gt half
  let p1d = v(p1d_src)[index] gt half
  let p2d = v(p2d_src)[index] gt half
  let run = v(run_src)[index] gt half
  let mode = v(mode_src)[index] gt half
  let clear = v(clear_src)[index] gt half
  let bit = v(bit_src)[index] gt half
  let chop = v(chop_src)[index] gt half
  let ret = p2d + chop*(p1d - p2d)
  let thr = p1d + chop*(p2d - p1d)
  let decision = bit + chop*(1 - 2*bit)

  * hold and latch model
  let before_b = hold_b
  let before_c = hold_c
  let before_latch = latch
  let clr = 1 - (1 - thr)*run
  let set_b = ret*run
  let set_c = ret*run*mode
  if set_b*clr gt 0
    let known_b = 0
  else
    if clr gt 0
      let hold_b = 0
      let known_b = 1
    end
    if set_b gt 0
      let hold_b = 1
      let known_b = 1
    end
  end
  if set_c*clr gt 0
    let known_c = 0
  else
    if clr gt 0
      let hold_c = 0
      let known_c = 1
    end
    if set_c gt 0
      let hold_c = 1
      let known_c = 1
    end
  end
  if ret gt 0
    let latch = decision
    let known_latch = 1
  end
  if kind eq 2
    if hold_b ne before_b
      let known_b = 0
    end
    if hold_c ne before_c
      let known_c = 0
    end
    if latch ne before_latch
      let known_latch = 0
    end
    if last_ret*(1 - ret)*(decision ne last_decision) gt 0
      let known_latch = 0
    end
  end
  let last_ret = ret
  let last_decision = decision

  if kind ne 1
    if kind ne 2
      * combinational outputs
      let want = p1
      let errors = errors + abs((v(az)[index] gt half) - want) + abs((v(az_n)[index] gt half) + want - 1)
      let want = 1 - (1 - p2)*(1 - p1*clear)
      let errors = errors + abs((v(ci)[index] gt half) - want) + abs((v(ci_n)[index] gt half) + want - 1)
      let want_0 = 0
      let want_1 = run*thr
      let want = want_0 + latch*(want_1 - want_0)
      if (known_latch + (want_0 eq want_1)) gt 0
        let errors = errors + abs((v(rv)[index] gt half) - want) + abs((v(rv_n)[index] gt half) + want - 1)
      end
      let want_0 = 1 - (1 - ret)*run*(1 - thr)
      let want_1 = 1 - (1 - ret)*run
      let want = want_0 + latch*(want_1 - want_0)
      if (known_latch + (want_0 eq want_1)) gt 0
        let errors = errors + abs((v(rg)[index] gt half) - want)
      end

      * selects
      let last_b = select_b
      let last_c = select_c
      let last_known_b = select_known_b
      let last_known_c = select_known_c
      let select_b = 1 - (1 - mode)*(1 - hold_b)
      let select_c = hold_c
      let select_known_b = (mode + known_b) gt 0
      let select_known_c = known_c
      if select_known_b gt 0
        let errors = errors + abs((v(selb)[index] gt half) - select_b) + abs((v(selb_n)[index] gt half) + select_b - 1)
      end
      if select_known_c gt 0
        let errors = errors + abs((v(selc)[index] gt half) - select_c) + abs((v(selc_n)[index] gt half) + select_c - 1)
      end
    end
  end

  * flat windows
  let first = 0
  let last = 0
  if kind eq 3
    let first = floor((t0 + 0.5n)/0.05n)
    let last = floor((t0 + 6.8n)/0.05n)
  end
  if kind eq 5
    let first = floor((t0 + 12n)/0.05n)
    let last = floor((t0 + 56.8n)/0.05n)
  end
  if kind eq 6
    let first = floor((t0 + 62n)/0.05n)
    let last = floor((t0 + 100.8n)/0.05n)
    if last gt length(time) - 1
      let last = length(time) - 1
    end
  end
  if last gt first
    let check_b = select_known_b
    let check_c = select_known_c
    if kind eq 3
      let check_b = check_b*last_known_b*(last_b eq select_b)
      let check_c = check_c*last_known_c*(last_c eq select_c)
    end
    if check_b gt 0
      let swing_b = vecmax(v(selb)[first,last]) - vecmin(v(selb)[first,last])
      let swing_bn = vecmax(v(selb_n)[first,last]) - vecmin(v(selb_n)[first,last])
      let errors = errors + (swing_b gt flat) + (swing_bn gt flat)
    end
    if check_c gt 0
      let swing_c = vecmax(v(selc)[first,last]) - vecmin(v(selc)[first,last])
      let swing_cn = vecmax(v(selc_n)[first,last]) - vecmin(v(selc_n)[first,last])
      let errors = errors + (swing_c gt flat) + (swing_cn gt flat)
    end
  end
  if kind eq 1
    let last_run = run
    let last_chop = chop
  end
  if kind eq 2
    if (run eq last_run)*(chop eq last_chop) gt 0
      let first = floor(t0/0.05n)
      let last = floor((t0 + 1.9n)/0.05n)
      let swing_rv = vecmax(v(rv)[first,last]) - vecmin(v(rv)[first,last])
      let swing_rvn = vecmax(v(rv_n)[first,last]) - vecmin(v(rv_n)[first,last])
      let swing_rg = vecmax(v(rg)[first,last]) - vecmin(v(rg)[first,last])
      let errors = errors + (swing_rv gt flat) + (swing_rvn gt flat) + (swing_rg gt flat)
    end
  end
  let j = j + 1
end
let logic_errors = errors
echo "logic_errors = $&logic_errors"
.endc
.end
