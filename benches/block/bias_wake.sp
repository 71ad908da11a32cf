bias and sensor core wake from power-down, then power-down current

* SUPPLY
VDD vdda 0 {vdd}

* ENABLE
* en rises at 2 us and falls at 40 us, 5 ns edges through 1 kOhm
VEN en_src 0 PWL(0 0 2u 0 2.005u {vdd} 40u {vdd} 40.005u 0)
VENB enb_src 0 PWL(0 {vdd} 2u {vdd} 2.005u 0 40u 0 40.005u {vdd})
REN en_src en 1k
RENB enb_src enb 1k

* BIAS WITH ITS OTA AND COMPARATOR LOADS
Xbias vdda 0 en enb iota icmp vcm vgu vcas bias
VIOTA iota_load iota 0
XLOTA iota_load iota_load vdda vdda sg13_hv_pmos w=4u l=2u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XLCMP icmp icmp vdda vdda sg13_hv_pmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XLVCM 0 vcm 0 0 sg13_hv_nmos w=20u l=1u ng=1 ad=8p as=8p pd=40.8u ps=40.8u

* SENSOR IN THE 10 UA STATE
Xcore vdda 0 force sense 0 vdda 0 vdda 0 vgu vcas sensor_core
VROUTE force sense 0

* The default gmin stalls the sensor npn at 2 us at ff_hot (timestep too small)
.option method=gear reltol=1e-4 gmin=1e-13
.control
set num_threads=1
save i(vdd) i(viota) i(vroute) v(vcm)
tran 20n 70u 0 20n

* WAKE
let isense = i(vroute)
let iref = i(viota)
meas tran isense_final avg isense from=37u to=39u
meas tran iref_final avg iref from=37u to=39u
let sense_error = abs(isense / isense_final - 1)
let ref_error = abs(iref / iref_final - 1)
meas tran t_sense when sense_error=0.01 cross=last from=2u to=39u
meas tran t_ref when ref_error=0.01 cross=last from=2u to=39u
let settle_us = (max(t_sense, t_ref) - 2e-6) * 1e6
print settle_us

* POWER-DOWN
let ivdda = -i(vdd)
meas tran idd_active avg ivdda from=37u to=39u
meas tran idd_off avg ivdda from=60u to=70u
meas tran vcm_on avg v(vcm) from=37u to=39u
let ivdda_ua = idd_active * 1e6
let ivdda_pd_na = idd_off * 1e9
let isense_ua = isense_final * 1e6
let iota_ua = iref_final * 1e6
print ivdda_ua ivdda_pd_na isense_ua iota_ua vcm_on
.endc
.end
