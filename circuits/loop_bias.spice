.subckt loop_bias iref ref_drain en vc vcm vrb vrt ibias fvf_drain fvf_gate vdd vss

* REFERENCE
* The iref diode (in code_mirror, among the legs it sets) closes over a cascode
* whose source holds the diode's drain, ref_drain, at VRB, where every code_mirror
* leg sits, so the mirror ratio stays exact when VRB is near the legs' saturation
* voltage at ss_hot. iref is the gate line of code_mirror.
xref_cascode iref vcas ref_drain vss sg13_lv_nmos w=16u l=2u ng=1 $ 11 uA, source at VRB
xcopy pfeed copy_gate vss vss sg13_lv_nmos w=2u l=4u ng=1 m=12 $ 11 uA into the PMOS mirror
xcopy_pass iref en copy_gate vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gate line only, off with en low
xcopy_cascode pmirror vcas pfeed vss sg13_lv_nmos w=16u l=2u ng=1 $ copy held at VRB as well

* START-UP
* The cascodes take their gate from strings that the copy feeds, which leaves a state
* with no current. The iref pin then rises toward vdd, and this device lifts vcas.
* Running, its gate sits under its source, and with en low vcas is at vdd.
xstart vdd iref vcas vss sg13_lv_nmos w=0.5u l=1u ng=1 $ weak, off once vcas is up
xopamp_bias ibias iref vss vss sg13_lv_nmos w=2u l=4u ng=1 m=11 $ about 10 uA, accuracy not needed
xpmirror pmirror pmirror vdd vdd sg13_lv_pmos w=16u l=4u ng=1 $ 11 uA, long against DIBL

* CASCODE GATE
* A diode matched to the cascodes sits on its own copy of the string below VRB.
xvcas_source vcas pmirror vdd vdd sg13_lv_pmos w=16u l=4u ng=1 $ 11 uA
xvcas_diode vcas vcas vrb_copy vss sg13_lv_nmos w=16u l=2u ng=1 $ matched to xref_cascode
xrcb1 vrb_copy cb6 vss rppd w=1u l=5.6u $ string unit
xrcb2 cb6 cb5 vss rppd w=1u l=5.6u $ string unit
xrcb3 cb5 cb4 vss rppd w=1u l=5.6u $ string unit
xrcb4 cb4 cb3 vss rppd w=1u l=5.6u $ string unit
xrcb5 cb3 cb2 vss rppd w=1u l=5.6u $ string unit
xrcb6 cb2 cb1 vss rppd w=1u l=5.6u $ string unit
xrcb7 cb1 cb_foot vss rppd w=1u l=5.6u $ string unit
xcb_foot cb_foot vgate vss vss sg13_lv_nmos w=64u l=0.13u ng=16 $ 1 mV at ss_hot, where vgate is lowest, see power-down

* VCM AND VRB STRING
* The strings are built from one rppd unit carrying iref and the current of its
* source resistance. Each step is three units, and the replica holds two steps. VCM
* follows rppd over the corners and the absolute iref, which design/size.py checks at
* the top of the iref range. VRB leaves the code_mirror legs near saturation, which
* the reference held at VRB makes harmless.
xvcm_source vcm_top pmirror vdd vdd sg13_lv_pmos w=16u l=4u ng=1 $ 11 uA
xvcm_dummy vcm_top vcm_top vcm vss sg13_lv_nmos w=8u l=2u ng=1 $ copy of xvrt_diode, equal PMOS VSD in both strings
xrcm1 vcm cm9 vss rppd w=1u l=5.6u $ one third of 50 mV
xrcm2 cm9 cm8 vss rppd w=1u l=5.6u $ one third of 50 mV
xrcm3 cm8 vrb vss rppd w=1u l=5.6u $ one third of 50 mV
xrcm4 vrb cm6 vss rppd w=1u l=5.6u $ string unit
xrcm5 cm6 cm5 vss rppd w=1u l=5.6u $ string unit
xrcm6 cm5 cm4 vss rppd w=1u l=5.6u $ string unit
xrcm7 cm4 cm3 vss rppd w=1u l=5.6u $ string unit
xrcm8 cm3 cm2 vss rppd w=1u l=5.6u $ string unit
xrcm9 cm2 cm1 vss rppd w=1u l=5.6u $ string unit
xrcm10 cm1 vss vss rppd w=1u l=5.6u $ string unit
xvcm_cap vcm vss cap_cmim w=40u l=40u $ 2.4 pF, settles in 0.3 us

* VRT STRING
xvrt_source vgate pmirror vdd vdd sg13_lv_pmos w=16u l=4u ng=1 $ 11 uA
xvrt_diode vgate vgate vrt_ref vss sg13_lv_nmos w=8u l=2u ng=1 $ 11 uA, VGS copied by the follower
xrrt1 vrt_ref rt12 vss rppd w=1u l=5.6u $ string unit
xrrt2 rt12 rt11 vss rppd w=1u l=5.6u $ string unit
xrrt3 rt11 rt10 vss rppd w=1u l=5.6u $ string unit
xrrt4 rt10 rt9 vss rppd w=1u l=5.6u $ string unit
xrrt5 rt9 rt8 vss rppd w=1u l=5.6u $ string unit
xrrt6 rt8 rt7 vss rppd w=1u l=5.6u $ string unit
xrrt7 rt7 rt6 vss rppd w=1u l=5.6u $ string unit
xrrt8 rt6 rt5 vss rppd w=1u l=5.6u $ string unit
xrrt9 rt5 rt4 vss rppd w=1u l=5.6u $ string unit
xrrt10 rt4 rt3 vss rppd w=1u l=5.6u $ string unit
xrrt11 rt3 rt2 vss rppd w=1u l=5.6u $ string unit
xrrt12 rt2 rt1 vss rppd w=1u l=5.6u $ string unit
xrrt13 rt1 vss vss rppd w=1u l=5.6u $ string unit

* VRT HOLDER
* fvf_drain and fvf_gate are tied in replica_loop. They are separate ports only
* so that a testbench can break the holder loop between them.
xfvf_source fvf_drain pmirror vdd vdd sg13_lv_pmos w=16u l=4u ng=1 m=2 $ 20 uA, twice the diode for gm
xfvf_follower fvf_drain vgate vrt vss sg13_lv_nmos w=8u l=2u ng=1 m=2 $ 20 uA at the diode density
xfvf_shunt vrt fvf_gate vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4 $ 120 uA with VSG under 0.6 V at ss_cold
xfvf_sink vrt iref vss vss sg13_lv_nmos w=2u l=4u ng=1 m=24 $ 22 uA, shunt stays on with the replica off
xfvf_cap fvf_drain vrt cap_cmim w=26u l=26u $ 1 pF, PM above 90 deg over codes

* POWER-DOWN
* With en low vcas goes to vdd, so both cascodes conduct fully and the iref diode
* keeps sinking the pin's current with the pin low, while the copy's gate is
* opened. The PMOS mirror and the holder's gate go to vdd, vgate to vss, and the
* cascode string is opened at its foot and pulled up, so every copy, string and
* holder branch is off and vcm and vrb fall to vss. The sinks left on the gate line
* (the holder's, the op-amp's bias and the code mirror) hold their drains at vss with
* no current. Every node between two off devices is tied to a rail, because a diode
* node left to its own leakage takes milliseconds to settle.
* The string's foot is gated by vgate, so after en rises it closes only once the
* PMOS mirror runs. Until then vcas stays at vdd and the copy pulls the mirror's gates
* down at its full current. A foot on en lets the string drain vcas before the copy
* has started, and the bias then waits on xstart.
xinvp en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, static input
xinvn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, static input
xclamp vc en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ vc under 0.1 V 2 ns after en falls
xvcas_up vcas en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ no current, both cascodes fully on
xcb_up cb_foot en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ no current, the string and its diode at vdd
xcopy_off copy_gate en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the copy off
xpfeed_up pfeed en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ no current, its cascode off
xvgate_off vgate en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ no current, else its diode leaves it decaying for ms
xvcm_top_off vcm_top en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ no current, as vgate
xpmirror_off pmirror en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ no current, long against leakage
xfvf_off fvf_drain en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ no current, shunt gate to vdd

.ends loop_bias
