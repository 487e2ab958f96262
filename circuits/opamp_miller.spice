.subckt opamp_miller inp inn out en ibias vdd vss

* ENABLE
xinvp en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, static input
xinvn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, static input

* BIAS
xbias pbias pbias vdd vdd sg13_lv_pmos w=160u l=1u ng=8 $ 10 uA unit, deep weak inversion for a low Vdsat
xbias_switch pbias en_b ibias vdd sg13_lv_pmos w=16u l=0.5u ng=1 $ long for a low Vth, passes 10 uA at ss_cold
xbias_off pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ parks the PMOS gates at vdd

* INPUT STAGE
xtail tail pbias vdd vdd sg13_lv_pmos w=160u l=1u ng=8 $ 10 uA, one bias unit
xinn mirror inn tail tail sg13_lv_pmos w=20u l=2u ng=1 $ 5 uA in weak inversion
xinp stage1 inp tail tail sg13_lv_pmos w=20u l=2u ng=1 $ 5 uA in weak inversion
xload1 mirror mirror vss vss sg13_lv_nmos w=4u l=4u ng=1 m=2 $ VGS low enough for the pair at ss_hot
xload2 stage1 mirror vss vss sg13_lv_nmos w=4u l=4u ng=1 m=2 $ VGS low enough for the pair at ss_hot

* OUTPUT STAGE
* The driver has 3.5 load units for 4x the load current. The missing half unit
* offsets its DIBL at vc near 1 V and keeps the systematic offset under 0.6 mV.
xdriver out stage1 vss vss sg13_lv_nmos w=4u l=4u ng=1 m=7 $ 20 uA, see note above
xsource out pbias vdd vdd sg13_lv_pmos w=160u l=1u ng=8 m=2 $ 20 uA, keeps its gain to within 70 mV of vdd at 105 C
xzero stage1 zero vss rppd w=1u l=30u $ 7.8 kohm, about twice 1/gm of the driver
xmiller zero out cap_cmim w=26u l=26u $ 1 pF, loop crossover 3 to 9 MHz

* DISABLE
xtail_off tail en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ no current, only holds the node
xmirror_off mirror en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ no current, only holds the node
xstage1_off stage1 en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ no current, only holds the node

.ends opamp_miller
