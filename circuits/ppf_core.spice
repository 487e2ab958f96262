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
* The outputs need no feeds of their own. While en is low and every triode unit is
* off, each output still reaches VCM through its neutralizer.
xrf0 vcm b0 vss rhigh w=0.5u l={feed_l}   ; about 70 kohm, no load at RF
xrf1 vcm b1 vss rhigh w=0.5u l={feed_l}
xrf2 vcm b2 vss rhigh w=0.5u l={feed_l}
xrf3 vcm b3 vss rhigh w=0.5u l={feed_l}

* stage 2 branch 0
* The drain, the middle diffusion of two fingers, goes to the output, which is the
* node that pays most for junction capacitance.
xu0a out0 b0 vc vss ppf_unit
xu0b out0 b0 vc vss ppf_unit
xu0c out0 b0 vc vss ppf_unit
xu0d out0 b0 vc vss ppf_unit
xu0e out0 b0 vc vss ppf_unit
xu0f out0 b0 vc vss ppf_unit
xu0g out0 b0 vc vss ppf_unit
xu0h out0 b0 vc vss ppf_unit

* stage 2 branch 1
xu1a out1 b1 vc vss ppf_unit
xu1b out1 b1 vc vss ppf_unit
xu1c out1 b1 vc vss ppf_unit
xu1d out1 b1 vc vss ppf_unit
xu1e out1 b1 vc vss ppf_unit
xu1f out1 b1 vc vss ppf_unit
xu1g out1 b1 vc vss ppf_unit
xu1h out1 b1 vc vss ppf_unit

* stage 2 branch 2
xu2a out2 b2 vc vss ppf_unit
xu2b out2 b2 vc vss ppf_unit
xu2c out2 b2 vc vss ppf_unit
xu2d out2 b2 vc vss ppf_unit
xu2e out2 b2 vc vss ppf_unit
xu2f out2 b2 vc vss ppf_unit
xu2g out2 b2 vc vss ppf_unit
xu2h out2 b2 vc vss ppf_unit

* stage 2 branch 3
xu3a out3 b3 vc vss ppf_unit
xu3b out3 b3 vc vss ppf_unit
xu3c out3 b3 vc vss ppf_unit
xu3d out3 b3 vc vss ppf_unit
xu3e out3 b3 vc vss ppf_unit
xu3f out3 b3 vc vss ppf_unit
xu3g out3 b3 vc vss ppf_unit
xu3h out3 b3 vc vss ppf_unit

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
