integrator OTA loop gain in both phases and CMFB loop gain
* Both loops are opened with a series voltage and a shunt current injection at
* the same point, and the return ratio is formed from the two runs. The switches
* are held by DC sources in the state of each phase. An inductor from each
* output to its summing node sets the DC point in phi2, where the summing nodes
* have no DC path, and is open at every frequency that matters here. The
* floating top plates of Ci in phi1 get their DC level through rshunt.

.include analog/integrator.sp

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
XBD vdda 0 en enb iotad icmpd vcmd vgud vcasd bias
XBC vdda 0 en enb iotac icmpc vcmc vguc vcasc bias
VREFS vref 0 1.2
VSENSE sense 0 0.65

* SWITCH STATES
VAZ az 0 {vdd}
VAZN az_n 0 0
VCI ci 0 0
VCIN ci_n 0 {vdd}
VRV rv 0 0
VRVN rv_n 0 {vdd}
VRG rg 0 {vdd}
VSTB stb 0 0

* DIFFERENTIAL LOOP
XOD vdda 0 fwdp fwdn opd ond vcmd iotad en enb ota
XND vdda 0 vref sense spd snd az az_n ci ci_n rv rv_n rg opd ond integrator_network
VZDP injp spd dc 0 ac 0
VZDN injn snd dc 0 ac 0
VYDP injp fwdp 0
VYDN injn fwdn 0
IZDP 0 injp dc 0 ac 0
IZDN 0 injn dc 0 ac 0
LDP ond spd 1e9
LDN opd snd 1e9
XKD vdda 0 opd ond stb icmpd en enb bitd bitd_n comparator

* COMMON-MODE LOOP
XOC vdda 0 spc snc opc onc senp senn vcmc iotac en enb ota_core
XNC vdda 0 vref sense spc snc az az_n ci ci_n rv rv_n rg opc onc integrator_network
VZCP injcp opc dc 0 ac 0
VZCN injcn onc dc 0 ac 0
VYCP injcp senp 0
VYCN injcn senn 0
IZCP 0 injcp dc 0 ac 0
IZCN 0 injcn dc 0 ac 0
LCP onc spc 1e9
LCN opc snc 1e9
XKC vdda 0 opc onc stb icmpc en enb bitc bitc_n comparator

.option rshunt=1e12
.control
set num_threads=1
op
let vddv = v(vdda)
set vddsw = "$&vddv"
set phase = 0
repeat 2
  if $phase = 1
    alter VAZ dc=0
    alter VAZN dc=$vddsw
    alter VCI dc=$vddsw
    alter VCIN dc=0
  end

  * voltage injection
  alter VZDP ac=0.5
  alter VZDN ac=-0.5
  alter VZCP ac=1
  alter VZCN ac=1
  alter IZDP ac=0
  alter IZDN ac=0
  alter IZCP ac=0
  alter IZCN ac=0
  ac dec 40 1 10g
  let tvd = -(v(spd) - v(snd))/(v(injp) - v(injn))
  let tvc = -(v(opc) + v(onc))/(v(injcp) + v(injcn))
  set vplot = $curplot

  * current injection
  alter VZDP ac=0
  alter VZDN ac=0
  alter VZCP ac=0
  alter VZCN ac=0
  alter IZDP ac=0.5
  alter IZDN ac=-0.5
  alter IZCP ac=1
  alter IZCN ac=1
  ac dec 40 1 10g
  let tid = (i(VZDP) - i(VZDN))/(i(VYDP) - i(VYDN))
  let tic = (i(VZCP) + i(VZCN))/(i(VYCP) + i(VYCN))

  * return ratio from both injections
  let td = ({$vplot}.tvd*tid - 1)/({$vplot}.tvd + tid + 2)
  let tc = ({$vplot}.tvc*tic - 1)/({$vplot}.tvc + tic + 2)
  let magd = db(td)
  let phd = 180/pi*cph(td)
  let magc = db(tc)
  let phc = 180/pi*cph(tc)
  meas ac fud when magd=0 fall=1
  meas ac phud find phd at=$&fud
  meas ac fuc when magc=0 fall=1
  meas ac phuc find phc at=$&fuc
  meas ac gain1 find magd at=1
  let marg = 180 + phud
  let cmmarg = 180 + phuc
  set pm$phase = "$&marg"
  set cmpm$phase = "$&cmmarg"
  set gain$phase = "$&gain1"
  echo "phase $phase crossover $&fud Hz margin $&marg, CMFB crossover $&fuc Hz margin $&cmmarg"
  let next = $phase + 1
  set phase = "$&next"
end

let pm_phi1_deg = $pm0
let pm_phi2_deg = $pm1
let pm_deg = min(pm_phi1_deg, pm_phi2_deg)
let cmfb_pm_deg = min($cmpm0, $cmpm1)
let dc_gain_db = $gain0
echo "pm_deg = $&pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "pm_phi1_deg = $&pm_phi1_deg"
echo "pm_phi2_deg = $&pm_phi2_deg"
.endc
.end
