OTA open-loop gain at rest and at the edge of the output swing
* Inductors close the loop at DC and stay far above the output resistance at
* 0.1 Hz, where the gain is read. The offset sources in the feedback set the
* differential output, each output swing_side from vcm, and the gain is read
* with both signs of the output.

.param swing_side=0.2

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
XBIAS vdda 0 en enb iota icmp vcm vgu vcas bias

* AMPLIFIER AND BREAK
XOTA vdda 0 inp inn outp outn vcm iota en enb ota
VOFP fbp outn dc {swing_side}
VOFN fbn outp dc {-swing_side}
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
let side = @vofp[dc]
let side_neg = -side
set plus = "$&side"
set minus = "$&side_neg"

* AT REST
alter VOFP dc=0
alter VOFN dc=0
ac dec 10 0.1 1k
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac g0 find gain at=0.1
set rest_gain = "$&g0"

* OUTP ABOVE VCM
alter VOFP dc=$plus
alter VOFN dc=$minus
op
let swing_plus_v = (v(outp) - v(outn))/2
let cm_plus_v = (v(outp) + v(outn))/2 - v(vcm)
set swing_plus = "$&swing_plus_v"
set cm_plus = "$&cm_plus_v"
ac dec 10 0.1 1k
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac g1 find gain at=0.1
set plus_gain = "$&g1"

* OUTP BELOW VCM
alter VOFP dc=$minus
alter VOFN dc=$plus
op
let swing_minus_v = (v(outp) - v(outn))/2
let cm_minus_v = (v(outp) + v(outn))/2 - v(vcm)
set swing_minus = "$&swing_minus_v"
set cm_minus = "$&cm_minus_v"
ac dec 10 0.1 1k
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac g2 find gain at=0.1

let dc_gain_db = $rest_gain
let swing_side_v = $plus
let swing_plus_gain_db = $plus_gain
let swing_minus_gain_db = g2
let swing_gain_db = swing_plus_gain_db
if swing_minus_gain_db lt swing_gain_db
  let swing_gain_db = swing_minus_gain_db
end
echo "swing_plus_v = $swing_plus"
echo "swing_minus_v = $swing_minus"
echo "cm_plus_v = $cm_plus"
echo "cm_minus_v = $cm_minus"
echo "dc_gain_db = $&dc_gain_db"
echo "swing_side_v = $&swing_side_v"
echo "swing_plus_gain_db = $&swing_plus_gain_db"
echo "swing_minus_gain_db = $&swing_minus_gain_db"
echo "swing_gain_db = $&swing_gain_db"
.endc
.end
