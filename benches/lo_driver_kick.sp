lo_driver kicks from a low-impedance inductive source

* FILTER INPUT
.include "$ROOT/benches/filter_load.inc"

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
ven en_s 0 {vdd}
ren en_s en 1k
vvc vc 0 {0.8 * vdd}
vvcm vcm 0 0.16

* SOURCE
* 5 ohm and the package inductance a side, DC-blocked. A 2 ps step of 50 mV on
* both sides kicks the common mode, and one of 25 mV in antiphase the difference.
.param lpkg=0.1n kick_p=50m kick_n=50m
vsource_p source_p 0 dc 0 pwl(0 0 20p 0 22p {kick_p})
vsource_n source_n 0 dc 0 pwl(0 0 20p 0 22p {kick_n})
rsource_p source_p series_p 5
rsource_n source_n series_n 5
lpkg_p series_p block_p {lpkg}
lpkg_n series_n block_n {lpkg}
cblock_p block_p lo_p 2p
cblock_n block_n lo_n 2p

xdrv lo_p lo_n in_p in_n vbb vbn en vcc vdd 0 lo_driver
xload in_p in_n vc vcm 0 filter_load

* Old data files are removed first, so the post script never reads a case that
* this run did not write. benches/lo_driver_kick.py reads them and prints the figures.
.options method=gear reltol=1e-4
.control
shell rm -f kick_*.txt
save v(lo_p) v(lo_n)

alterparam lpkg=0.1n
alterparam kick_p=50m
alterparam kick_n=50m
reset
tran 0.5p 2n
wrdata kick_cm_100ph.txt v(lo_p) v(lo_n)
alterparam kick_p=25m
alterparam kick_n=-25m
reset
tran 0.5p 2n
wrdata kick_diff_100ph.txt v(lo_p) v(lo_n)

alterparam lpkg=0.3n
alterparam kick_p=50m
alterparam kick_n=50m
reset
tran 0.5p 2n
wrdata kick_cm_300ph.txt v(lo_p) v(lo_n)
alterparam kick_p=25m
alterparam kick_n=-25m
reset
tran 0.5p 2n
wrdata kick_diff_300ph.txt v(lo_p) v(lo_n)

alterparam lpkg=0.6n
alterparam kick_p=50m
alterparam kick_n=50m
reset
tran 0.5p 2n
wrdata kick_cm_600ph.txt v(lo_p) v(lo_n)
alterparam kick_p=25m
alterparam kick_n=-25m
reset
tran 0.5p 2n
wrdata kick_diff_600ph.txt v(lo_p) v(lo_n)

alterparam lpkg=1n
alterparam kick_p=50m
alterparam kick_n=50m
reset
tran 0.5p 2n
wrdata kick_cm_1000ph.txt v(lo_p) v(lo_n)
alterparam kick_p=25m
alterparam kick_n=-25m
reset
tran 0.5p 2n
wrdata kick_diff_1000ph.txt v(lo_p) v(lo_n)
.endc
.end
