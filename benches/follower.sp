henqg output follower into 20 fF

* The step comes from the stage-2 output (R2 with its node capacitance, 150 ohm
* and 40 fF) through the base wiring, which extraction does not give. lbase is
* stepped by the control block below.
.param lbase=0

* FOLLOWER BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
xdrv lo_p lo_n drive_p drive_n vbb vbn vdd vcc vdd 0 lo_driver
rlo_p lo_p 0 1meg
rlo_n lo_n 0 1meg
rdrive_p drive_p 0 1meg
rdrive_n drive_n 0 1meg

* STEP SOURCE
vstep step 0 dc 0.25 pwl(0 0.25 20p 0.25 21p 0.26) ac 1
rsource step in 150
csource in 0 40f
lbase in base {lbase}
xbuf base out vbb vbn vcc 0 lo_buffer
cload out 0 20f

* INPUT IMPEDANCE PROBE
* A second follower driven by a 1 A AC current, so v(probe) is its input impedance.
iprobe 0 probe dc 0 ac 1
rprobe probe 0 1g
xprobe probe probe_out vbb vbn vcc 0 lo_buffer
cprobe probe_out 0 20f

* Old data files are removed first, so the post script never reads a step that
* this run did not write. benches/follower.py reads the files and prints the figures.
.options method=gear reltol=1e-4
.control
shell rm -f follower_z.txt follower_step_*ph.txt
op
ac dec 40 1e9 200e9
wrdata follower_z.txt v(probe)

alterparam lbase=0
reset
tran 0.05p 300p
wrdata follower_step_0ph.txt v(out)

alterparam lbase=25p
reset
tran 0.05p 300p
wrdata follower_step_25ph.txt v(out)

alterparam lbase=50p
reset
tran 0.05p 300p
wrdata follower_step_50ph.txt v(out)

alterparam lbase=100p
reset
tran 0.05p 300p
wrdata follower_step_100ph.txt v(out)
.endc
.end
