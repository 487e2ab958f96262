code_mirror ratio over the sixteen codes, block alone

* The loop holds the diode's drain and the output at VRB, 0.10 to 0.13 V over the
* corners. Here both sit on one source, vrb, swept over that range, so the legs
* and the diode always see the same drain voltage.
vvdd vdd 0 {vdd}
vrb vrb 0 0.1
vref_hold ref_drain vrb 0
vout_hold out vrb 0

* IDEAL CASCODE
* 11 uA enters the gate line, and fcascode takes the diode's drain current back
* out of it, so the gate line settles where the diode carries exactly iref.
iref 0 bias 11u
fcascode bias 0 vref_hold -1

* CODE
* The code is one swept voltage and each bit is rebuilt from it, so a single .dc
* covers all sixteen codes with no state carried from one code to the next.
vcode code 0 0
bcode0 code0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bcode1 code1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bcode2 code2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bcode3 code3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))

xmirror out bias ref_drain code0 code1 code2 code3 vdd 0 code_mirror

.nodeset v(bias)=0.5
.options method=gear reltol=1e-4

* Both legs' currents come out of their hold sources. The figure is printed only
* when all 32 points (16 codes at two drain voltages) were solved.
.control
dc vcode 0 15 1 vrb 0.1 0.13 0.03
let ratio = i(vout_hold) / i(vref_hold)
let ideal = 3 * (16 + v(code)) / 12
let error = 100 * abs(ratio / ideal - 1)
if length(error) = 32
  let error_pct = vecmax(error)
  print error_pct
else
  echo "sweep incomplete"
end
.endc
.end
