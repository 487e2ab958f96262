opamp_miller open-loop gain and phase margin at the replica loop's operating point

* The output is held by a DC servo through lservo, an ideal level shift from out
* back to inn, which leaves the loop open above a millihertz. inn gets its AC
* through cin. The inputs sit at either end of VRB's range over the corners, and
* the output at either end of the loop's vc window: 0.82 V, and the ceiling that
* design/size.py sizes to, vdd less 50 mV or 2.3 kT/q, whichever is more.
.param vin=0.10 top=0

* SUPPLY, ENABLE AND BIAS
* ibias is sunk from the pin, as xopamp_bias in loop_bias does.
vvdd vdd 0 {vdd}
ven en 0 {vdd}
isink ibias 0 dc 10u
vinp inp 0 {vin}

* AMPLIFIER AND SERVO
xamp inp inn out en ibias vdd 0 opamp_miller
bservo servo 0 v = v(out) - ({top} * ({vdd} - max(0.05, 2.3 * 8.617e-5 * (temper + 273.15))) + (1 - {top}) * 0.82) + {vin}
lservo servo inn 1e6
cin inn drive 1
vdrive drive 0 dc 0 ac 1

* LOAD ON VC
* The gate feeds of the 32 filter units and the replica, each a rhigh into its
* unit's gate with the channel near VCM, the clamp of loop_bias (off with en
* high) and the top level's wiring.
xfeed out vcm 0 gate_feed m=33
vvcm vcm 0 0.16
xclamp out 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
cwire out 0 20f

.subckt gate_feed vc channel vss
xgate channel gate channel vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xfeed vc gate vss rhigh w=0.5u l={gate_l}
.ends gate_feed

* Each operating point gets its own names, so that no figure can carry over
* from the one before. The phase is that of the loop gain -v(out)/v(inn) in a
* follower, unwrapped from its DC value of zero.
.options method=gear reltol=1e-4
.control
save v(out) v(inn) v(xamp.stage1) v(xamp.tail)

alterparam vin=0.10
alterparam top=0
reset
op
print v(out) v(xamp.stage1) v(xamp.tail)
ac dec 20 0.01 1e9
let loop = -v(out) / v(inn)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac gain_low_floor find gain_db at=0.01
meas ac unity_low_floor when gain_db=0 fall=1
meas ac phase_low_floor find phase_deg at=unity_low_floor
set keep_gain_low_floor = "$&gain_low_floor"
set keep_unity_low_floor = "$&unity_low_floor"
set keep_phase_low_floor = "$&phase_low_floor"

alterparam vin=0.10
alterparam top=1
reset
op
print v(out) v(xamp.stage1) v(xamp.tail)
ac dec 20 0.01 1e9
let loop = -v(out) / v(inn)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac gain_low_ceiling find gain_db at=0.01
meas ac unity_low_ceiling when gain_db=0 fall=1
meas ac phase_low_ceiling find phase_deg at=unity_low_ceiling
set keep_gain_low_ceiling = "$&gain_low_ceiling"
set keep_unity_low_ceiling = "$&unity_low_ceiling"
set keep_phase_low_ceiling = "$&phase_low_ceiling"

alterparam vin=0.13
alterparam top=0
reset
op
print v(out) v(xamp.stage1) v(xamp.tail)
ac dec 20 0.01 1e9
let loop = -v(out) / v(inn)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac gain_high_floor find gain_db at=0.01
meas ac unity_high_floor when gain_db=0 fall=1
meas ac phase_high_floor find phase_deg at=unity_high_floor
set keep_gain_high_floor = "$&gain_high_floor"
set keep_unity_high_floor = "$&unity_high_floor"
set keep_phase_high_floor = "$&phase_high_floor"

alterparam vin=0.13
alterparam top=1
reset
op
print v(out) v(xamp.stage1) v(xamp.tail)
ac dec 20 0.01 1e9
let loop = -v(out) / v(inn)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac gain_high_ceiling find gain_db at=0.01
meas ac unity_high_ceiling when gain_db=0 fall=1
meas ac phase_high_ceiling find phase_deg at=unity_high_ceiling
set keep_gain_high_ceiling = "$&gain_high_ceiling"
set keep_unity_high_ceiling = "$&unity_high_ceiling"
set keep_phase_high_ceiling = "$&phase_high_ceiling"

* WORST OF THE FOUR
let gain_low_floor = $keep_gain_low_floor
let unity_low_floor = $keep_unity_low_floor
let phase_low_floor = $keep_phase_low_floor
let gain_low_ceiling = $keep_gain_low_ceiling
let unity_low_ceiling = $keep_unity_low_ceiling
let phase_low_ceiling = $keep_phase_low_ceiling
let gain_high_floor = $keep_gain_high_floor
let unity_high_floor = $keep_unity_high_floor
let phase_high_floor = $keep_phase_high_floor
let gain_high_ceiling = $keep_gain_high_ceiling
let unity_high_ceiling = $keep_unity_high_ceiling
let phase_high_ceiling = $keep_phase_high_ceiling
let gain_low = (gain_low_floor + gain_low_ceiling - abs(gain_low_floor - gain_low_ceiling)) / 2
let gain_high = (gain_high_floor + gain_high_ceiling - abs(gain_high_floor - gain_high_ceiling)) / 2
let dc_gain_db = (gain_low + gain_high - abs(gain_low - gain_high)) / 2
let phase_low = (phase_low_floor + phase_low_ceiling - abs(phase_low_floor - phase_low_ceiling)) / 2
let phase_high = (phase_high_floor + phase_high_ceiling - abs(phase_high_floor - phase_high_ceiling)) / 2
let phase_worst = (phase_low + phase_high - abs(phase_low - phase_high)) / 2
let phase_margin_deg = 180 + phase_worst
let unity_low = (unity_low_floor + unity_low_ceiling + abs(unity_low_floor - unity_low_ceiling)) / 2
let unity_high = (unity_high_floor + unity_high_ceiling + abs(unity_high_floor - unity_high_ceiling)) / 2
let unity_hz = (unity_low + unity_high + abs(unity_low - unity_high)) / 2
let unity_max_mhz = unity_hz / 1e6
print dc_gain_db phase_margin_deg unity_max_mhz
.endc
.end
