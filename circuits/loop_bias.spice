.subckt loop_bias iref nref en vc vcm vrb vrt ibias fvf_drain fvf_gate vdd vss

* REFERENCE
* The iref pin is a two-transistor stack so that the cascode on the PMOS feed
* holds its copy at the diode VDS. nref is the gate line of code_mirror.
xref_top iref iref nref vss sg13_lv_nmos w=16u l=2u ng=1 $ wide, iref pin at 0.5 V typical
xref nref nref vss vss sg13_lv_nmos w=4u l=2u ng=1 m=11 $ 10 uA in 11 code_mirror units
xcopy pfeed nref vss vss sg13_lv_nmos w=4u l=2u ng=1 m=11 $ 10 uA into the PMOS mirror
xcopy_cascode pmirror iref pfeed vss sg13_lv_nmos w=16u l=2u ng=1 $ same density as xref_top
xopamp_bias ibias nref vss vss sg13_lv_nmos w=4u l=2u ng=1 m=11 $ about 10 uA, accuracy not needed
xpmirror pmirror pmirror vdd vdd sg13_lv_pmos w=16u l=4u ng=1 $ 10 uA, long against DIBL

* VCM AND VRB STRING
* The strings are built from one 1.66 kohm unit. VCM sits at 0.25 V for 10.7 uA,
* which is what a 10 uA source with 1 Mohm to vdd delivers into the pin at tt.
* Each 50 mV step is three units, so R_100 stays at 100 mV per 10 uA.
xvcm_source vcm_top pmirror vdd vdd sg13_lv_pmos w=16u l=4u ng=1 $ 10 uA
xvcm_dummy vcm_top vcm_top vcm vss sg13_lv_nmos w=8u l=2u ng=1 $ copy of xvrt_diode, equal PMOS VSD in both strings
xrcm1 vcm cm13 vss rppd w=1u l=6.2u $ one third of 50 mV at 10 uA
xrcm2 cm13 cm12 vss rppd w=1u l=6.2u $ one third of 50 mV at 10 uA
xrcm3 cm12 vrb vss rppd w=1u l=6.2u $ one third of 50 mV at 10 uA
xrcm4 vrb cm10 vss rppd w=1u l=6.2u $ string unit
xrcm5 cm10 cm9 vss rppd w=1u l=6.2u $ string unit
xrcm6 cm9 cm8 vss rppd w=1u l=6.2u $ string unit
xrcm7 cm8 cm7 vss rppd w=1u l=6.2u $ string unit
xrcm8 cm7 cm6 vss rppd w=1u l=6.2u $ string unit
xrcm9 cm6 cm5 vss rppd w=1u l=6.2u $ string unit
xrcm10 cm5 cm4 vss rppd w=1u l=6.2u $ string unit
xrcm11 cm4 cm3 vss rppd w=1u l=6.2u $ string unit
xrcm12 cm3 cm2 vss rppd w=1u l=6.2u $ string unit
xrcm13 cm2 cm1 vss rppd w=1u l=6.2u $ string unit
xrcm14 cm1 vss vss rppd w=1u l=6.2u $ string unit
xvcm_cap vcm vss cap_cmim w=40u l=40u $ 2.4 pF, settles in 0.3 us

* VRT STRING
xvrt_source vgate pmirror vdd vdd sg13_lv_pmos w=16u l=4u ng=1 $ 10 uA
xvrt_diode vgate vgate vrt_ref vss sg13_lv_nmos w=8u l=2u ng=1 $ 10 uA, VGS copied by the follower
xrrt1 vrt_ref rt16 vss rppd w=1u l=6.2u $ string unit
xrrt2 rt16 rt15 vss rppd w=1u l=6.2u $ string unit
xrrt3 rt15 rt14 vss rppd w=1u l=6.2u $ string unit
xrrt4 rt14 rt13 vss rppd w=1u l=6.2u $ string unit
xrrt5 rt13 rt12 vss rppd w=1u l=6.2u $ string unit
xrrt6 rt12 rt11 vss rppd w=1u l=6.2u $ string unit
xrrt7 rt11 rt10 vss rppd w=1u l=6.2u $ string unit
xrrt8 rt10 rt9 vss rppd w=1u l=6.2u $ string unit
xrrt9 rt9 rt8 vss rppd w=1u l=6.2u $ string unit
xrrt10 rt8 rt7 vss rppd w=1u l=6.2u $ string unit
xrrt11 rt7 rt6 vss rppd w=1u l=6.2u $ string unit
xrrt12 rt6 rt5 vss rppd w=1u l=6.2u $ string unit
xrrt13 rt5 rt4 vss rppd w=1u l=6.2u $ string unit
xrrt14 rt4 rt3 vss rppd w=1u l=6.2u $ string unit
xrrt15 rt3 rt2 vss rppd w=1u l=6.2u $ string unit
xrrt16 rt2 rt1 vss rppd w=1u l=6.2u $ string unit
xrrt17 rt1 vss vss rppd w=1u l=6.2u $ string unit

* VRT HOLDER
* fvf_drain and fvf_gate are tied in replica_loop. They are separate ports only
* so that a testbench can break the holder loop between them.
xfvf_source fvf_drain pmirror vdd vdd sg13_lv_pmos w=16u l=4u ng=1 m=2 $ 20 uA, twice the diode for gm
xfvf_follower fvf_drain vgate vrt vss sg13_lv_nmos w=8u l=2u ng=1 m=2 $ 20 uA at the diode density
xfvf_shunt vrt fvf_gate vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4 $ 120 uA with VSG under 0.6 V at ss_cold
xfvf_sink vrt nref vss vss sg13_lv_nmos w=4u l=2u ng=1 m=24 $ 22 uA, shunt stays on with the replica off
xfvf_cap fvf_drain vrt cap_cmim w=26u l=26u $ 1 pF, PM above 90 deg over codes

* VC CLAMP
xinvp en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, static input
xinvn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, static input
xclamp vc en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ vc under 0.1 V 2 ns after en falls

.ends loop_bias
