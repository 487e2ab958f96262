* UNIT TRIODE RESISTOR
* One filter unit, its gate bootstrapped through its own rhigh. Every unit is a
* separate instance so that each draws its own mismatch.
.subckt ppf_unit d s vc vss
xm d g s vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}  ; width from design/size.py, the narrowest that keeps vc in its window
xrg vc g vss rhigh w=0.5u l={gate_l}                            ; 20 kohm, gate floats above 1 GHz
.ends ppf_unit

* FILTER CORE
.subckt ppf_core inp inn out0 out1 out2 out3 vc vcm vrt rs vss

* stage 1, tied inputs
xr1_0 inp b0 vss rsil w={r1_w} l={r1_l}   ; R1 100 ohm, low against the loading by stage 2
xr1_1 inp b1 vss rsil w={r1_w} l={r1_l}
xr1_2 inn b2 vss rsil w={r1_w} l={r1_l}
xr1_3 inn b3 vss rsil w={r1_w} l={r1_l}
xc1_0 inp b0 cap_cmim w={c1_w} l={c1_l}   ; C1 with R1 puts the first image zero at 60 GHz
xc1_1 inn b1 cap_cmim w={c1_w} l={c1_l}
xc1_2 inn b2 cap_cmim w={c1_w} l={c1_l}
xc1_3 inp b3 cap_cmim w={c1_w} l={c1_l}

* common-mode feeds
* The outputs get feeds of their own so that they stay at VCM while en is low and
* every triode unit is off.
xrf0 vcm b0 vss rhigh w=0.5u l={feed_l}   ; about 70 kohm, no load at RF
xrf1 vcm b1 vss rhigh w=0.5u l={feed_l}
xrf2 vcm b2 vss rhigh w=0.5u l={feed_l}
xrf3 vcm b3 vss rhigh w=0.5u l={feed_l}
xro0 vcm out0 vss rhigh w=0.5u l={feed_l}
xro1 vcm out1 vss rhigh w=0.5u l={feed_l}
xro2 vcm out2 vss rhigh w=0.5u l={feed_l}
xro3 vcm out3 vss rhigh w=0.5u l={feed_l}

* stage 2 branch 0
xu0a b0 out0 vc vss ppf_unit
xu0b b0 out0 vc vss ppf_unit
xu0c b0 out0 vc vss ppf_unit
xu0d b0 out0 vc vss ppf_unit
xu0e b0 out0 vc vss ppf_unit
xu0f b0 out0 vc vss ppf_unit
xu0g b0 out0 vc vss ppf_unit
xu0h b0 out0 vc vss ppf_unit

* stage 2 branch 1
xu1a b1 out1 vc vss ppf_unit
xu1b b1 out1 vc vss ppf_unit
xu1c b1 out1 vc vss ppf_unit
xu1d b1 out1 vc vss ppf_unit
xu1e b1 out1 vc vss ppf_unit
xu1f b1 out1 vc vss ppf_unit
xu1g b1 out1 vc vss ppf_unit
xu1h b1 out1 vc vss ppf_unit

* stage 2 branch 2
xu2a b2 out2 vc vss ppf_unit
xu2b b2 out2 vc vss ppf_unit
xu2c b2 out2 vc vss ppf_unit
xu2d b2 out2 vc vss ppf_unit
xu2e b2 out2 vc vss ppf_unit
xu2f b2 out2 vc vss ppf_unit
xu2g b2 out2 vc vss ppf_unit
xu2h b2 out2 vc vss ppf_unit

* stage 2 branch 3
xu3a b3 out3 vc vss ppf_unit
xu3b b3 out3 vc vss ppf_unit
xu3c b3 out3 vc vss ppf_unit
xu3d b3 out3 vc vss ppf_unit
xu3e b3 out3 vc vss ppf_unit
xu3f b3 out3 vc vss ppf_unit
xu3g b3 out3 vc vss ppf_unit
xu3h b3 out3 vc vss ppf_unit

* stage 2 capacitors
xc2_0 b1 out0 cap_cmim w={c2_w} l={c2_l}   ; C2 with eight units puts the second zero at 60 GHz, centre code
xc2_1 b2 out1 cap_cmim w={c2_w} l={c2_l}
xc2_2 b3 out2 cap_cmim w={c2_w} l={c2_l}
xc2_3 b0 out3 cap_cmim w={c2_w} l={c2_l}

* neutralization from the lagging phase
xrn0 b3 out0 vss rppd w={rn_w} l={rn_l}    ; r G2, cancels the gate bridge of eight units for the image
xrn1 b0 out1 vss rppd w={rn_w} l={rn_l}
xrn2 b1 out2 vss rppd w={rn_w} l={rn_l}
xrn3 b2 out3 vss rppd w={rn_w} l={rn_l}

* replica
xrep vrt rs vc vss ppf_unit

.ends ppf_core
