henqg supply current with en low
.include "$ROOT/circuits/replica_loop.spice"
.include "$ROOT/circuits/henqg.spice"

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
iiref vdd iref 10u
riref vdd iref 1meg

* CODE 8 AND EN LOW, THROUGH 1 KOHM
vcode0 code0_s 0 0
rcode0 code0_s code0 1k
vcode1 code1_s 0 0
rcode1 code1_s code1 1k
vcode2 code2_s 0 0
rcode2 code2_s code2 1k
vcode3 code3_s 0 {vdd}
rcode3 code3_s code3 1k
ven en_s 0 0
ren en_s en 1k

* LO SOURCE AT REST
vlop lo_s_p 0 0
vlon lo_s_n 0 0
rlop lo_s_p lo_c_p 25
rlon lo_s_n lo_c_n 25
clop lo_c_p lo_p 2p
clon lo_c_n lo_n 2p

xdut lo_p lo_n i_p i_n q_p q_n code0 code1 code2 code3 en iref vcc vdd 0 henqg
cload_i_p i_p 0 20f
cload_i_n i_n 0 20f
cload_q_p q_p 0 20f
cload_q_n q_n 0 20f

* The currents are read from the end of a transient, not from the operating point,
* because ngspice replaces a failed operating point with a transient one without an error.
* The two windows show whether the supplies have settled.
.options method=gear reltol=1e-4
.control
save vvdd#branch vvcc#branch v(xdut.vc) v(vdd) v(vcc)
tran 2n 2u 0 10n
meas tran vdd_early avg vvdd#branch from=1.0u to=1.2u
meas tran vdd_late avg vvdd#branch from=1.8u to=2.0u
meas tran vcc_late avg vvcc#branch from=1.8u to=2.0u
meas tran vc_late avg v(xdut.vc) from=1.8u to=2.0u
meas tran vdd_volts avg v(vdd) from=1.8u to=2.0u
meas tran vcc_volts avg v(vcc) from=1.8u to=2.0u
let idle_vdd_ua = -1e6 * vdd_late
let idle_vcc_ma = -1e3 * vcc_late
let idle_vdd_drift_ua = 1e6 * abs(vdd_late - vdd_early)
let idle_vc_mv = 1e3 * vc_late
let idle_power_mw = -1e3 * (vdd_late * vdd_volts + vcc_late * vcc_volts)
print idle_vdd_ua
print idle_vcc_ma
print idle_vdd_drift_ua
print idle_vc_mv
print idle_power_mw
.endc
.end
