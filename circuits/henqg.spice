.subckt henqg lo_p lo_n i_p i_n q_p q_n code0 code1 code2 code3 en iref vcc vdd vss

* SIGNAL PATH
xdrv lo_p lo_n in_p in_n vbb vbn en vcc vdd vss lo_driver
xcore in_p in_n f0 f1 f2 f3 vc vcm vrt rs vss ppf_core
xbuf_ip f0 i_p vbb vbn vcc vss lo_buffer
xbuf_qp f1 q_p vbb vbn vcc vss lo_buffer
xbuf_in f2 i_n vbb vbn vcc vss lo_buffer
xbuf_qn f3 q_n vbb vbn vcc vss lo_buffer

* CONTROL
xloop vc vrt rs vcm iref en code0 code1 code2 code3 vdd vss replica_loop

* ESTIMATED WIRE LOADS
* The driver sits left of the core with a 15 um channel between them, in which the
* out1 follower stands. Each driver output crosses the channel to its input bar on
* 2 um TopMetal2 (68.8 aF/um by the kit's Magic coefficients, 3.23 aF/um2 and
* 31.2 aF/um). Every follower's coupling plate abuts its core output stub, which
* leaves 2 um of 0.2 um Metal5 (56 aF/um).
cw_in_p in_p vss 1.0f
cw_in_n in_n vss 1.0f
cw_f0 f0 vss 0.11f
cw_f1 f1 vss 0.11f
cw_f2 f2 vss 0.11f
cw_f3 f3 vss 0.11f
* loop wiring, until the loop's blocks are drawn
cw_vc vc vss 20f
cw_vrt vrt vss 5f
cw_rs rs vss 5f
.ends henqg
