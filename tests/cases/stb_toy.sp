toy loop for the double-injection test, written to stb_toy.txt by ngspice -b
* An inverting amplifier with 5 kohm of output resistance drives an RC load whose
* far node it senses. A = 100 with a pole near 1 MHz. The break is at the output.
.param inj_v=1 inj_i=0
vz x y dc 0 ac {inj_v}
iz 0 x dc 0 ac {inj_i}
rl x n 2k
cl n 0 1p
cx x 0 0.5p
e1 p 0 n 0 -1
rp p q 1k
cp q 0 159.15p
e2 r 0 q 0 100
ro r y 5k
cy y 0 0.3p
.control
ac dec 10 1e3 1e9
let vx = v(x)
let vy = v(y)
alterparam inj_v=0
alterparam inj_i=1
reset
ac dec 10 1e3 1e9
let ivz = i(vz)
wrdata stb_toy.txt ac1.vx ac1.vy ivz
.endc
.end
