.subckt code_mirror out bias ref_drain code0 code1 code2 code3 vdd vss

* One unit, 2u/4u, makes the iref diode (12 units) and the legs (3 units
* per LSB), drawn interleaved. A ratio error between them only scales the replica
* current, which the code trims.

* REFERENCE
* Its drain, ref_drain, is held at VRB by the cascode in loop_bias.
xref ref_drain bias vss vss sg13_lv_nmos w=2u l=4u ng=1 m=12 $ 11 uA in 12 units, VGS high enough for the cascode

* BASE LEG
xbase out bias vss vss sg13_lv_nmos w=2u l=4u ng=1 m=48 $ 16 LSB, Vdsat under 0.15 V at ss_hot

* BIT 0
xinv0p code0_b code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, static input
xinv0n code0_b code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, static input
xpass0 bias code0 gate0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gate line only, 0.8 V of drive
xoff0 gate0 code0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the leg off
xleg0 out gate0 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=3 $ 1 LSB

* BIT 1
xinv1p code1_b code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, static input
xinv1n code1_b code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, static input
xpass1 bias code1 gate1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gate line only, 0.8 V of drive
xoff1 gate1 code1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the leg off
xleg1 out gate1 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=6 $ 2 LSB

* BIT 2
xinv2p code2_b code2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, static input
xinv2n code2_b code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, static input
xpass2 bias code2 gate2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gate line only, 0.8 V of drive
xoff2 gate2 code2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the leg off
xleg2 out gate2 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=12 $ 4 LSB

* BIT 3
xinv3p code3_b code3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, static input
xinv3n code3_b code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, static input
xpass3 bias code3 gate3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gate line only, 0.8 V of drive
xoff3 gate3 code3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the leg off
xleg3 out gate3 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=24 $ 8 LSB

.ends code_mirror
