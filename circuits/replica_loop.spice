.subckt replica_loop vc vrt rs vcm iref en code0 code1 code2 code3 vdd vss

xbias iref ref_drain en vc vcm vrb vrt ibias vrt_hold vrt_hold vdd vss loop_bias
xamp vrb rs vc en ibias vdd vss opamp_miller
xmirror rs iref ref_drain code0 code1 code2 code3 vdd vss code_mirror

.ends replica_loop
