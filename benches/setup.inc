* SUPPLIES AND REFERENCE
* A power-up run (ramp > 0) ramps both supplies and iref from zero and ties en to vdd.
.if (ramp > 0)
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
iiref vdd iref pwl(0 0 {ramp} {iref})
.else
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
iiref vdd iref {iref}
.endif
riref vdd iref 1meg

* CODE AND EN THROUGH 1 KOHM
.param bit0={code - 2 * floor(code / 2)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit3={floor(code / 8)}
vcode0 code0_s 0 {bit0 * vdd}
rcode0 code0_s code0 1k
vcode1 code1_s 0 {bit1 * vdd}
rcode1 code1_s code1 1k
vcode2 code2_s 0 {bit2 * vdd}
rcode2 code2_s code2 1k
vcode3 code3_s 0 {bit3 * vdd}
rcode3 code3_s code3 1k
.if (ramp > 0)
ven en_s vdd 0
.elseif (en_edge > 0)
* en starts a transient at the other level and steps to its DC level at en_edge.
ven en_s 0 dc {en * vdd} pwl(0 {(1 - en) * vdd} {en_edge} {(1 - en) * vdd} {en_edge + 20p} {en * vdd})
.else
ven en_s 0 {en * vdd}
.endif
ren en_s en 1k

* LO SOURCE, 50 OHM DIFFERENTIAL, AC-COUPLED
.if (lo_source > 0)
vlop lo_s_p 0 dc 0 ac {lo_ac / 2} sin(0 {lo_vpp / 4} {lo_frequency})
vlon lo_s_n 0 dc 0 ac {lo_ac / 2} 180 sin(0 {-lo_vpp / 4} {lo_frequency})
rlop lo_s_p lo_c_p 25
rlon lo_s_n lo_c_n 25
clop lo_c_p lo_p 2p
clon lo_c_n lo_n 2p
.endif

* MACRO INTO THE MIXER LO INPUTS
xdut lo_p lo_n i_p i_n q_p q_n code0 code1 code2 code3 en iref vcc vdd 0 henqg
cload_i_p i_p 0 20f
cload_i_n i_n 0 20f
cload_q_p q_p 0 20f
cload_q_n q_n 0 20f
