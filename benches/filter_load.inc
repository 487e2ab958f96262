* Stage 1 and the stage-2 branches that hang on it, from the kit's devices at the
* sizes of circuits/sizes.inc, as circuits/ppf_core.spice connects them. The
* drawn core's wiring on each stage-2 input (about 11 fF) and the wiring and
* follower on each output (about 16 fF) are cap_cmim loads. vc and vcm are held
* near where the loop holds them at mid code.
.subckt filter_load inp inn vc vcm vss
xr1_0 inp b0 vss rsil w={r1_w} l={r1_l}
xr1_1 inp b1 vss rsil w={r1_w} l={r1_l}
xr1_2 inn b2 vss rsil w={r1_w} l={r1_l}
xr1_3 inn b3 vss rsil w={r1_w} l={r1_l}
xc1_0 inp b0 cap_cmim w={c1_w} l={c1_l}
xc1_1 inn b1 cap_cmim w={c1_w} l={c1_l}
xc1_2 inn b2 cap_cmim w={c1_w} l={c1_l}
xc1_3 inp b3 cap_cmim w={c1_w} l={c1_l}
xrf0 vcm b0 vss rhigh w=0.5u l={feed_l}
xrf1 vcm b1 vss rhigh w=0.5u l={feed_l}
xrf2 vcm b2 vss rhigh w=0.5u l={feed_l}
xrf3 vcm b3 vss rhigh w=0.5u l={feed_l}
xs0 b0 b1 b3 o0 vc vss stage2_branch
xs1 b1 b2 b0 o1 vc vss stage2_branch
xs2 b2 b3 b1 o2 vc vss stage2_branch
xs3 b3 b0 b2 o3 vc vss stage2_branch
.ends filter_load

* One stage-2 branch: eight units from b to out, C2 from the next input, the
* neutralizer from the lagging input, the wiring and the follower on out.
.subckt stage2_branch b b_next b_lag out vc vss
xu0 out b vc vss load_unit
xu1 out b vc vss load_unit
xu2 out b vc vss load_unit
xu3 out b vc vss load_unit
xu4 out b vc vss load_unit
xu5 out b vc vss load_unit
xu6 out b vc vss load_unit
xu7 out b vc vss load_unit
xc2 b_next out cap_cmim w={c2_w} l={c2_l}
xrn b_lag out vss rppd w={rn_w} l={rn_l}
xcw b vss cap_cmim w=2.65u l=2.65u
xcf out vss cap_cmim w=3.2u l=3.2u
.ends stage2_branch

.subckt load_unit d s vc vss
xm d g s vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xrg vc g vss rhigh w=0.5u l={gate_l}
.ends load_unit
