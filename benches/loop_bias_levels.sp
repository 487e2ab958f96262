loop_bias levels: VCM, VRB, VRT and the centring of the replica on VCM over the code range

* SUPPLY, ENABLE AND REFERENCE
vvdd vdd 0 {vdd}
ven en 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 1meg
vvc vc 0 {0.8 * vdd}
vibias ibias 0 {vdd - 0.6}

* IREF DIODE
* The twelve code_mirror units that the cascode holds at VRB, with a meter in their drain.
vdiode ref_drain diode_drain 0
xdiode diode_drain iref 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=12

* REPLICA
* The replica draws iref x 3/12 x (16 + code) from vrt, 44 to 84 uA over the codes at tt.
vcode code 0 0
breplica vrt 0 i = 0.25 * (16 + v(code)) * i(vdiode)

xbias iref ref_drain en vc vcm vrb vrt ibias fvf fvf vdd 0 loop_bias

.options method=gear reltol=1e-4
.control
save v(vcm) v(vrb) v(vrt) v(code) i(vdiode)
op
dc vcode 0 15 1
let error = (v(vrt) - v(vcm)) - (v(vcm) - v(vrb))
let centring_error_mv = 1000 * vecmax(abs(error))

* A bias that never started rests with every level near vss and would look centred.
if vecmin(v(vcm)) < 0.1
  let centring_error_mv = 1000
end
let vcm_v = v(vcm)[7]
let vrb_v = v(vrb)[7]
let vrt_v = v(vrt)[7]
let replica_min_ua = 1e6 * 4 * i(vdiode)[0]
let replica_max_ua = 1e6 * 0.25 * 31 * i(vdiode)[15]
print centring_error_mv vcm_v vrb_v vrt_v replica_min_ua replica_max_ua
.endc
.end
