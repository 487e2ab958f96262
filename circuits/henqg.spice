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

.ends henqg
