lo_driver pin impedance into the filter input

* FILTER INPUT
.include "$ROOT/benches/filter_load.inc"

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
ven en_s 0 {vdd}
ren en_s en 1k
vvc vc 0 {0.8 * vdd}
vvcm vcm 0 0.16

* PIN CURRENTS
* 1 A AC into each pin, so the pin voltages are impedances. The n side starts in
* antiphase for the differential impedance and is then turned to common mode.
ipin_p 0 lo_p dc 0 ac 1
ipin_n 0 lo_n dc 0 ac 1 180

xdrv lo_p lo_n in_p in_n vbb vbn en vcc vdd 0 lo_driver
xload in_p in_n vc vcm 0 filter_load

.options method=gear reltol=1e-4
.control
save v(lo_p) v(lo_n)
op
ac dec 100 1e9 200e9
let diff_real = real(v(lo_p) - v(lo_n))
let diff_real_min_ohm = vecmin(diff_real)
print diff_real_min_ohm
set diff_least = "$&diff_real_min_ohm"

alter ipin_n acphase=0
ac dec 100 1e9 200e9
let cm_p = vecmin(real(v(lo_p)))
let cm_n = vecmin(real(v(lo_n)))
let cm_real_min_ohm = (cm_p + cm_n - abs(cm_p - cm_n)) / 2
print cm_real_min_ohm
let diff_least = $diff_least
let real_min_ohm = (cm_real_min_ohm + diff_least - abs(cm_real_min_ohm - diff_least)) / 2
print real_min_ohm
.endc
.end
