toy loop broken ideally, written to stb_toy_true.txt by ngspice -b
* The forward side is driven by an ideal source and a copy of its load hangs on
* the return node, so -v(y) is the loop gain itself.
vs x 0 dc 0 ac 1
rl x n 2k
cl n 0 1p
cx x 0 0.5p
e1 p 0 n 0 -1
rp p q 1k
cp q 0 159.15p
e2 r 0 q 0 100
ro r y 5k
cy y 0 0.3p
rl2 y n2 2k
cl2 n2 0 1p
cx2 y 0 0.5p
.control
ac dec 10 1e3 1e9
wrdata stb_toy_true.txt v(y)
.endc
.end
