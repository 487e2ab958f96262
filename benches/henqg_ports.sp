henqg LO pin impedance
.include "$ROOT/circuits/replica_loop.spice"
.include "$ROOT/circuits/henqg.spice"

* CODE 8, EN HIGH, LO PINS OPEN
* The code moves the least real part by under 0.3 ohm from code 0 to code 15.
.param code=8 iref=10u en=1 en_edge=0 ramp=0
.param lo_source=0 lo_ac=0 lo_vpp=0 lo_frequency=0
.include "$ROOT/benches/setup.inc"

* PIN CURRENTS
* 1 A AC into each pin, so the pin voltages are impedances. The n side starts in
* antiphase for the differential impedance and is then turned to common mode.
ipin_p 0 lo_p dc 0 ac 1
ipin_n 0 lo_n dc 0 ac 1 180

.options method=gear reltol=1e-4
.control
save v(lo_p) v(lo_n)
op
ac dec 100 1e9 200e9
let diff_real = real(v(lo_p) - v(lo_n))
let diff_real_min_ohm = vecmin(diff_real)
print diff_real_min_ohm

* return loss in the band against 100 ohm differential, for the datasheet
ac lin 15 57e9 64e9
let gamma = (v(lo_p) - v(lo_n) - 100) / (v(lo_p) - v(lo_n) + 100)
let return_loss_db = vecmin(-db(gamma))
print return_loss_db

alter ipin_n acphase=0
ac dec 100 1e9 200e9
let cm_p = vecmin(real(v(lo_p)))
let cm_n = vecmin(real(v(lo_n)))
let cm_real_min_ohm = (cm_p + cm_n - abs(cm_p - cm_n)) / 2
print cm_real_min_ohm
.endc
.end
