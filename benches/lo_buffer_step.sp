henqg output follower step, block alone

* The step comes from the stage-2 output (R2 with its node capacitance, 150 ohm
* and 40 fF) through the base wiring, which extraction does not give. lbase is
* stepped by the control block below.
.param lbase=0

* FOLLOWER BIAS
* The bias network of lo_driver, built here from the same kit devices so that no
* other block takes part: vbb a little below vcc, and a reference current from vbb
* into an npn13G2 diode with the sink's kind of degeneration.
vvcc vcc 0 {vcc}
xrtop vcc vbb 0 rppd w=10u l=0.5u
xrmid vbb vbn 0 rppd w=1u l=9.5u
xqbn vbn vbn ebn 0 npn13G2 Nx=1
xrebn ebn 0 0 rppd w=1u l=6u
xcbb vbb 0 cap_cmim w=20u l=20u
xcbn vbn 0 cap_cmim w=20u l=20u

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
