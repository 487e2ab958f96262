henqg LO pin impedance
.include "$ROOT/circuits/replica_loop.spice"
.include "$ROOT/circuits/henqg.spice"

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
iiref vdd iref 10u
riref vdd iref 1meg

* CODE 8 AND EN HIGH, THROUGH 1 KOHM
* The code moves the least real part by under 0.3 ohm from code 0 to code 15.
vcode0 code0_s 0 0
rcode0 code0_s code0 1k
vcode1 code1_s 0 0
rcode1 code1_s code1 1k
vcode2 code2_s 0 0
rcode2 code2_s code2 1k
vcode3 code3_s 0 {vdd}
rcode3 code3_s code3 1k
ven en_s 0 {vdd}
ren en_s en 1k

* PIN CURRENTS
* 1 A AC into each pin, so the pin voltages are impedances. The n side starts in
* antiphase for the differential impedance and is then turned to common mode.
ipin_p 0 lo_p dc 0 ac 1
ipin_n 0 lo_n dc 0 ac 1 180

xdut lo_p lo_n i_p i_n q_p q_n code0 code1 code2 code3 en iref vcc vdd 0 henqg
cload_i_p i_p 0 20f
cload_i_n i_n 0 20f
cload_q_p q_p 0 20f
cload_q_n q_n 0 20f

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
