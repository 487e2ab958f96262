lo_driver power-down and wake

* FILTER INPUT
.include "$ROOT/benches/filter_load.inc"

* SUPPLIES AND BIAS
* en falls at 0.1 us and rises again at 2.1 us, through 1 kohm with 20 ps edges.
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
ven en_s 0 pwl(0 {vdd} 100n {vdd} 100.02n 0 2.1u 0 2.10002u {vdd})
ren en_s en 1k
vvc vc 0 {0.8 * vdd}
vvcm vcm 0 0.16

* LO SOURCE AT REST, 50 OHM DIFFERENTIAL, DC-BLOCKED
rsource_p lo_c_p 0 25
rsource_n lo_c_n 0 25
cblock_p lo_c_p lo_p 2p
cblock_n lo_c_n lo_n 2p

xdrv lo_p lo_n in_p in_n vbb vbn en vcc vdd 0 lo_driver
xload in_p in_n vc vcm 0 filter_load

* The currents are read at the end of the low time, not from an operating point.
* benches/lo_driver_enable.py reads the file and prints the figures.
.options method=gear reltol=1e-4
.control
shell rm -f enable.txt
save vvcc#branch vvdd#branch v(vbb) v(vbn) v(xdrv.vbd) v(xdrv.emit_p) v(xdrv.emit_n)
tran 1n 4u 0 2n
wrdata enable.txt vvcc#branch vvdd#branch v(vbb) v(vbn) v(xdrv.vbd) v(xdrv.emit_p) v(xdrv.emit_n)
.endc
.end
