integrator step per cycle against the charge-balance equation
* The sense step is an ideal bench source. Switch drives are bench PWL sources
* with 2 ns edges. p2 opens 75 ns after the rising clock edge, p1 closes 10 ns
* later, and p1d and p2d lag p1 and p2 by 20 ns. The first phi1 clears Ci, and
* the decisions b are fixed by the bench.

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VINT vdda_int vdda 0
VEN en 0 {vdd}
VENB enb 0 0
XBIAS vdda 0 en enb iota icmp vcm vgu vcas bias
VREFS vref_src 0 1.2
RREF vref_src vref 1k

* SENSE STEP
VSENSE sense 0 PULSE(0.65 0.69 530n 2n 2n 563n 1u)

* SWITCH DRIVES
VAZ az_src 0 PWL(0 {vdd} 500n {vdd} 502n 0 1085n 0 1087n {vdd} 1500n {vdd} 1502n 0 2085n 0
+ 2087n {vdd} 2500n {vdd} 2502n 0 3085n 0 3087n {vdd} 3500n {vdd} 3502n 0 4085n 0 4087n {vdd}
+ 4500n {vdd} 4502n 0 5085n 0 5087n {vdd} 5500n {vdd} 5502n 0 6085n 0 6087n {vdd} 6500n {vdd}
+ 6502n 0 7085n 0 7087n {vdd} 7500n {vdd} 7502n 0 8085n 0 8087n {vdd} 8500n {vdd} 8502n 0)
VAZN az_n_src 0 PWL(0 0 500n 0 502n {vdd} 1085n {vdd} 1087n 0 1500n 0 1502n {vdd} 2085n {vdd}
+ 2087n 0 2500n 0 2502n {vdd} 3085n {vdd} 3087n 0 3500n 0 3502n {vdd} 4085n {vdd} 4087n 0 4500n 0
+ 4502n {vdd} 5085n {vdd} 5087n 0 5500n 0 5502n {vdd} 6085n {vdd} 6087n 0 6500n 0 6502n {vdd}
+ 7085n {vdd} 7087n 0 7500n 0 7502n {vdd} 8085n {vdd} 8087n 0 8500n 0 8502n {vdd})
VCI ci_src 0 PWL(0 {vdd} 500n {vdd} 502n 0 510n 0 512n {vdd} 1075n {vdd} 1077n 0 1510n 0 1512n {vdd}
+ 2075n {vdd} 2077n 0 2510n 0 2512n {vdd} 3075n {vdd} 3077n 0 3510n 0 3512n {vdd} 4075n {vdd}
+ 4077n 0 4510n 0 4512n {vdd} 5075n {vdd} 5077n 0 5510n 0 5512n {vdd} 6075n {vdd} 6077n 0 6510n 0
+ 6512n {vdd} 7075n {vdd} 7077n 0 7510n 0 7512n {vdd} 8075n {vdd} 8077n 0 8510n 0 8512n {vdd}
+ 9075n {vdd} 9077n 0)
VCIN ci_n_src 0 PWL(0 0 500n 0 502n {vdd} 510n {vdd} 512n 0 1075n 0 1077n {vdd} 1510n {vdd} 1512n 0
+ 2075n 0 2077n {vdd} 2510n {vdd} 2512n 0 3075n 0 3077n {vdd} 3510n {vdd} 3512n 0 4075n 0
+ 4077n {vdd} 4510n {vdd} 4512n 0 5075n 0 5077n {vdd} 5510n {vdd} 5512n 0 6075n 0 6077n {vdd}
+ 6510n {vdd} 6512n 0 7075n 0 7077n {vdd} 7510n {vdd} 7512n 0 8075n 0 8077n {vdd} 8510n {vdd}
+ 8512n 0 9075n 0 9077n {vdd})
VRV rv_src 0 PWL(0 0 4105n 0 4107n {vdd} 4520n {vdd} 4522n 0 5105n 0 5107n {vdd} 5520n {vdd} 5522n 0
+ 6105n 0 6107n {vdd} 6520n {vdd} 6522n 0 7105n 0 7107n {vdd} 7520n {vdd} 7522n 0)
VRVN rv_n_src 0 PWL(0 {vdd} 4105n {vdd} 4107n 0 4520n 0 4522n {vdd} 5105n {vdd} 5107n 0 5520n 0
+ 5522n {vdd} 6105n {vdd} 6107n 0 6520n 0 6522n {vdd} 7105n {vdd} 7107n 0 7520n 0 7522n {vdd})
VRG rg_src 0 PWL(0 {vdd} 520n {vdd} 522n 0 530n 0 532n {vdd} 1095n {vdd} 1097n 0 1105n 0 1107n {vdd}
+ 1520n {vdd} 1522n 0 1530n 0 1532n {vdd} 2095n {vdd} 2097n 0 2105n 0 2107n {vdd} 2520n {vdd}
+ 2522n 0 2530n 0 2532n {vdd} 3095n {vdd} 3097n 0 3105n 0 3107n {vdd} 3520n {vdd} 3522n 0 3530n 0
+ 3532n {vdd} 4095n {vdd} 4097n 0 4530n 0 4532n {vdd} 5095n {vdd} 5097n 0 5530n 0 5532n {vdd}
+ 6095n {vdd} 6097n 0 6530n 0 6532n {vdd} 7095n {vdd} 7097n 0 7530n 0 7532n {vdd} 8095n {vdd}
+ 8097n 0 8105n 0 8107n {vdd} 8520n {vdd} 8522n 0 8530n 0 8532n {vdd} 9095n {vdd} 9097n 0)
RAZ az_src az 100
RAZN az_n_src az_n 100
RCI ci_src ci 100
RCIN ci_n_src ci_n 100
RRV rv_src rv 100
RRVN rv_n_src rv_n 100
RRG rg_src rg 100

* DEVICE UNDER TEST
XINT vdda_int 0 vref sense vcm iota en enb az az_n ci ci_n rv rv_n rg op on integrator
XCLP op 0 cap_cmim w=4.47u l=4.47u     $ comparator input, about 30 fF
XCLN on 0 cap_cmim w=4.47u l=4.47u

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 9.1u
compose bits values 0 0 0 0 1 1 1 1 0
let vdiff = v(op) - v(on)
let dv = 0.04
let steps = 9
let vprev = 0
let worst = 0
let settle = 0
let settle1 = 0
let k = 0
while k < steps
  let tend = k*1u + 1070n
  let tmid = k*1u + 812n
  let t1mid = k*1u + 1387n
  let t1end = k*1u + 1495n
  meas tran vd find vdiff at=$&tend
  meas tran vdm find vdiff at=$&tmid
  if k < steps - 1
    meas tran v1m find vdiff at=$&t1mid
    meas tran v1e find vdiff at=$&t1end
  end
  meas tran vrefk find v(vref) at=$&tend
  let bk = bits[k]
  let ideal = (12*dv - bk*vrefk)/4
  let err = abs((vd - vprev - ideal)/ideal)
  let serr = abs((vdm - vd)/(vd - vprev))
  let serr1 = abs((v1m - v1e)/vd)
  if serr1 > settle1 & k < steps - 1
    let settle1 = serr1
  end
  echo "cycle $&k b=$&bk output $&vd step ideal $&ideal error $&err"
  if err > worst
    let worst = err
  end
  if serr > settle
    let settle = serr
  end
  let vprev = vd
  let k = k + 1
end
meas tran iint avg i(VINT) from=1u to=9u
let ota_ua = -iint*1e6
let step_error_pct = worst*100
let settle_phi2_pct = settle*100
let settle_phi1_pct = settle1*100
echo "step_error_pct = $&step_error_pct"
echo "settle_phi2_pct = $&settle_phi2_pct"
echo "settle_phi1_pct = $&settle_phi1_pct"
echo "ota_supply_ua = $&ota_ua"
.endc
.end
