OTA open-loop gain at rest and at the edge of the output swing
* Inductors close the loop at DC and stay far above the output resistance at
* 0.1 Hz, where the gain is read. The offset sources in the feedback set the
* differential output, so the second reading has each output 0.4 V from vcm.

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
XBIAS vdda 0 en enb iota icmp vcm vgu vcas bias

* AMPLIFIER AND BREAK
XOTA vdda 0 inp inn outp outn vcm iota en enb ota
VOFP fbp outn dc 0
VOFN fbn outp dc 0
LFP fbp inp 1e12
LFN fbn inn 1e12
CIP inp acp 1
CIN inn acn 1
VACP acp 0 dc 0 ac 0.5
VACN acn 0 dc 0 ac -0.5
XLP outp 0 cap_cmim w=11.5u l=11.5u   $ 200 fF, phi2 load
XLN outn 0 cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
ac dec 10 0.1 1k
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac g0 find gain at=0.1
set restgain = "$&g0"
alter VOFP dc=0.4
alter VOFN dc=-0.4
op
let cm = (v(outp) + v(outn))/2 - v(vcm)
let swing = v(outp) - v(outn)
print swing cm
ac dec 10 0.1 1k
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac g1 find gain at=0.1
let dc_gain_db = $restgain
let swing_gain_db = g1
echo "dc_gain_db = $&dc_gain_db"
echo "swing_gain_db = $&swing_gain_db"
.endc
.end
