kit passives, resistance at two lengths and capacitance at two sizes
@MODELS@
.temp @TEMP@

* RESISTORS
vr1 r1 0 0.1
vr2 r2 0 0.1
vp1 p1 0 0.1
vp2 p2 0 0.1
vh1 h1 0 0.1
vh2 h2 0 0.1
xr1 r1 0 0 rsil w=1u l=10u
xr2 r2 0 0 rsil w=1u l=20u
xp1 p1 0 0 rppd w=1u l=10u
xp2 p2 0 0 rppd w=1u l=20u
xh1 h1 0 0 rhigh w=0.5u l=5u
xh2 h2 0 0 rhigh w=0.5u l=10u

* CAPACITORS
vc1 c1 0 dc 0 ac 1
vc2 c2 0 dc 0 ac 1
vc3 c3 0 dc 0 ac 1
xc1 c1 0 cap_cmim w=3u l=3u
xc2 c2 0 cap_cmim w=6u l=6u
xc3 c3 0 cap_cmim w=3u l=12u

.control
set wr_singlescale
op
let rsil10 = -0.1 / i(vr1)
let rsil20 = -0.1 / i(vr2)
let rppd10 = -0.1 / i(vp1)
let rppd20 = -0.1 / i(vp2)
let rhigh5 = -0.1 / i(vh1)
let rhigh10 = -0.1 / i(vh2)
wrdata resistors.txt rsil10 rsil20 rppd10 rppd20 rhigh5 rhigh10
ac lin 1 1e9 1e9
let cmim3x3 = -imag(i(vc1)) / (2 * pi * 1e9)
let cmim6x6 = -imag(i(vc2)) / (2 * pi * 1e9)
let cmim3x12 = -imag(i(vc3)) / (2 * pi * 1e9)
wrdata capacitors.txt cmim3x3 cmim6x6 cmim3x12
.endc
.end
