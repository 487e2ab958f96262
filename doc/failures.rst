Design failures
===============

Each entry is a failure met in simulation, with its cause and the fix taken. Figures name the run that gave them. A row still missed after three recorded attempts stays on the pending list until the whole specification is built.

Gain below -12 dB
-----------------

Attempt 1, first cut (R1 = 150 ohm, R2 = 150 ohm, driver 6.5 mA). A development run of driver, core and followers at tt with vc forced gave -14.6 dB from the pins to the I output. ``signoff run signoff/henqg.toml`` on the first whole macro gave -14.9 dB at tt and -17.4 dB at ss_hot.

- Cause: stage 2 at the same impedance as stage 1 loads it by about 6 dB, because the stage-1 output impedance is R1/(1 + j) at the zero. Removing the neutralizing capacitors recovered 2.5 dB in the same run, so that loading is the second term. The driver loses 1 dB at tt and 1.9 dB at ss_hot, the followers 0.2 to 0.7 dB.
- Fix: R1 lowered to 100 ohm and R2 raised to 200 ohm (mirror LSB of 3 units against the 11-unit iref diode, so the replica sits at 1.6 kohm at the centre code). The driver carries 8.5 mA to hold the 600 mVpp swing into the lower R1. The development run at tt gave -12.4 dB with these values.

Attempt 2, R1 = 100 ohm and R2 = 200 ohm. ``signoff run signoff/henqg.toml`` gave -13.2 dB at tt, -13.4 dB at ss_cold, -15.7 dB at ss_hot and -12.1 dB at ff_cold, so the row is still missed at every corner.

- Cause, from development runs at ss_hot with vc forced to the selected code's value: replacing the four output followers by ideal unity buffers with 1 fF of load raises the gain from -14.9 dB to -12.2 dB. The followers' input (about 11 fF with a negative real part) costs 2 dB of loading at the core outputs and the followers lose 0.7 dB more. Raising the driver current by a third at ss_hot gains only 0.3 dB, and cutting the neutralizing capacitors by a third gains 0.5 dB at the price of 0.2 dB of amplitude error.
- Variants of the output follower tried in the same development deck gave no net gain: Nx of 1 or 2 at lower current raises the core output by up to 0.9 dB but the follower loses more, and a shorter base stopper or a larger coupling capacitor gains 0.2 dB at most.
- Next step: the filter and driver alone reach only -12.2 dB at ss_hot with ideal followers, so the next attempt must change the filter's loading (the impedance ratio of the stages, R1 within the power limit, or the neutralization), not the followers alone.

Attempt 3, second cut (unit width 1.40 um at VCM 0.165 V, R1 = 68 ohm, driver sinks on rppd, rppd neutralizer, two-emitter output followers). ``signoff sim signoff/henqg.toml trim --samples 0`` at each corner (2026-12-20) gave -8.50 dB at tt, -8.95 dB at ss_cold, -10.81 dB at ss_hot and -7.52 dB at ff_cold, on the schematic with no wiring on the core. The row is met on the schematic with 1.2 dB to spare at ss_hot.

- What moved what, from development runs at tt (code 8) and ss_hot (code 12) that put back one first-cut choice at a time into the second cut: the 2.50 um unit costs 1.1 dB at both corners, R1 of 100 ohm 0.7 dB at tt and 0.5 dB at ss_hot, the capacitor neutralizer 0.45 and 0.55 dB, the rsil-referenced driver 0.3 dB at ss_hot and nothing at tt, and the three-emitter follower with its 0.22 pF coupling 0.5 and 0.6 dB. The core's estimated wire loads (3 fF on each stage-2 node) were dropped when the core was drawn, which by itself is worth 0.8 dB.
- The plan's forecast for the driver did not hold. A quarter more driver current at ss_hot gains 0.2 dB, because its loss is its output impedance against the filter, not its bias. Fewer but denser driver devices lose gain (six emitters a side 0.5 dB, four 1.4 dB).
- Each femtofarad of wiring on a stage-2 output costs 0.17 dB at ss_hot and on a stage-2 input 0.08 dB, so the drawn core's wiring decides the margin that is left.

The drawn core then took most of that margin. The extracted figures below are the trim with no mismatch (``signoff sim signoff/henqg.toml trim --samples 0``, 2026-12-20) at ss_hot, each with the neutralizer sized for that layout's b to out wiring where noted.

.. list-table::
   :header-rows: 1

   * - Core
     - Wiring on out, b, b to out
     - Gain at ss_hot
   * - schematic, no wiring
     - none
     - -10.81 dB
   * - first drawing, 68.6 um square, shielded Metal3 buses
     - 14.1, 14.0, 3.3 fF
     - -13.90 dB
   * - compact drawing, 51.7 um square, units at 1.6 um pitch
     - 6.3, 10.0, 2.2 fF
     - -12.23 dB, -12.41 dB with the neutralizer resized
   * - output feeds dropped, units drained into the outputs, neutralizer resized
     - 6.1, 10.9, 2.3 fF
     - -11.96 dB
   * - follower coupling 0.4 to 0.6 pF, stopper 65 to 57 ohm
     - the same
     - -11.84 dB

- The outputs need no common-mode feeds of their own once the neutralizer is a resistor, because each output reaches VCM through it while en is low. Dropping them gained 0.2 dB.
- A unit of two fingers has one inner diffusion against two outer ones. With the inner one on the output, 1.7 um2 of junction area and 16 um of its perimeter move from the output to the stage-2 input of each branch, worth 0.24 dB.
- The b to out coupling (2.3 fF) sits mostly inside the units, between their inner and outer contact columns, so no wiring change removes it. It adds to the gate bridge, so design/size.py takes the extracted value into the neutralizer.
- The follower's smaller stopper leaves its base inductance margin smaller: at ff_cold it rings by 8% with 150 pH and oscillates with 200 pH, against 10.5% at 200 pH for the first follower.

Replica source offset rejected whole samples
--------------------------------------------

In the first ``signoff run``, 13 of the 80 mismatch samples of the trim had no code that counted. Every code of those samples regulated with the replica source 1.0 to 1.3 mV from VRB, which is the op-amp offset, while the plan admits a code only within 1 mV.

- Cause: the input pair and its mirror load were sized for gain, not offset.
- Fix: see the op-amp entry below.

Control window at the slow corners
----------------------------------

In the same run the loop stopped regulating above code 8 at ss_cold and above code 9 at ss_hot, and the trim selected a code at the end of the valid range at both corners. design/size.py had predicted codes near 12 with vc 10 mV under the ceiling.

- Cause: the first loop bias put VCM 20 to 30 mV above 0.25 V at the slow corners, which costs the triode devices the same overdrive, and the window check did not allow for op-amp offset or replica error.
- Fix: see the loop bias entry below, and design/size.py now requires the ceiling two codes either side of the predicted one.

Neutralization checked at ss_hot and ff_cold
--------------------------------------------

The bridged gate capacitance was checked by running the trim (``signoff sim signoff/henqg.toml trim --samples 0``) at ss_hot and ff_cold, once on the design and once on a copy whose neutralizing capacitors were cut to 0.01 um. The second design of R1 and R2 above was in place.

.. list-table::
   :header-rows: 1

   * - Corner
     - Neutralized: phase, amplitude, gain
     - Not neutralized: phase, amplitude, gain
   * - ss_hot
     - 1.12 deg, 0.17 dB, -15.5 dB
     - 2.32 deg, 0.69 dB, -13.6 dB
   * - ff_cold
     - 0.80 deg, 0.07 dB, -11.9 dB
     - 2.76 deg, 0.90 dB, -10.3 dB

Without neutralization the amplitude row fails at both corners before any mismatch, as the review predicted. The capacitors cost 1.6 to 1.9 dB of gain, which is part of the gain entry above.

VRT holder phase margin
-----------------------

The first VRT holder gave 38 to 43 degrees in loop_stb at every corner, with the crossover near 45 MHz.

- Cause: the follower drain carried the dominant pole on a 2 pF cap to vdd, and the shunt PMOS gate added a second pole close to it.
- Fix: the holder is compensated by 1 pF from the follower drain to vrt instead. Block runs gave 96 to 100 degrees at every corner and code.

Loop disabled at the operating point
------------------------------------

The first loop_enable runs could not find an operating point with en low (gmin and source stepping both failed, and ngspice fell back to a transient operating point).

- Cause: with vc pulled to vss every triode unit is off, so the four stage-2 outputs had no DC path, since their only other connections are capacitors.
- Fix: four more rhigh feeds from vcm to the outputs. They carry no current in operation, because both ends of each unit sit at VCM.

Regulation near the rail at 105 C
---------------------------------

With the vc ceiling moved to vdd - 50 mV, the first second-cut sizing put the code that ss_hot needs (12) at vc 1.086 V. The trim then counted codes only up to 10 at ss_hot and selected code 10 at the end of the range, with 36.6 dB of image rejection where the best code gives 41 dB.

- Cause: the op-amp's output source ran in moderate inversion and lost its gain about 0.15 V under vdd. A weak-inversion source keeps its gain only with about 2.3 kT/q across it, which is 75 mV at 105 C, so no sizing of that device reaches vdd - 50 mV when hot. VCM also followed rppd up to 0.226 V at ss_hot, 23 mV above what the sizing assumed.
- Fix: the output source and its bias are four times wider, deep in weak inversion. VCM is ten 1.51 kohm units (0.165 V at tt, 0.18 V at ss_hot), the sizing reads the triode table at each corner's own VCM, and its window is the lower of the shared ceiling and vdd - 2.3 kT/q. At ss_hot the trim now counts codes up to 14 or 15 and selects 12.
- A longer input pair (40u/4u) halved the regulation error as well, but its gate capacitance on the replica source cost 14 deg of loop phase margin at ff_cold (59 deg), so it was put back to 20u/2u.

Zero-current state of the loop bias
-----------------------------------

Holding the code mirror's reference at VRB needs a cascode whose gate comes from a string that the PMOS mirror feeds, and the mirror's input runs through a cascode from the same gate. That leaves a state in which no current flows. A power-up run (supplies and iref ramped from zero, no operating point) stayed there with VRB at 0.06 mV. An uncascoded copy instead carried 30% more current than the reference, because of the VDS difference, and lifted VCM to 0.217 V.

- Fix: a weak start-up device from vdd to the cascode gate, gated by the iref pin. While nothing conducts the external source pulls the pin toward vdd and the device lifts the cascode gate. In operation its gate sits 0.3 V under its source. The power-up run is part of loop_enable (row bias_startup).

Bipolar mismatch in the amplitude spread
----------------------------------------

The first 20-sample trim of the second cut gave 0.41 dB of amplitude imbalance at ss_hot. Development runs with one device library mismatched at a time put most of it on the bipolars (worst of 10 samples 0.42 dB with bipolar mismatch alone, 0.14 dB with MOS alone).

- Cause: the kit draws one area factor with 10% sigma for a whole npn13G2, whatever its Nx, so a single three-emitter follower varies its capacitances and gain by 10%.
- Fix: each output follower is separate single-emitter devices and each driver side ten. With two emitters at 0.9 mA, the follower's gain is also less sensitive to the draw, and 12 samples at ss_hot gave 0.15 dB worst with every library mismatched, against 0.38 dB for three emitters at 0.6 mA.

ss_hot under the two-stage floor
--------------------------------

With no mismatch, the first cut's best code at ss_hot gave 38.5 dB of image rejection, where an ideal trimmed stage 2 behind stage 1's zero at 38.5 GHz reaches 44.0 dB. The table gives the best-code image rejection of ``signoff sim signoff/henqg.toml trim --samples 0`` (2026-12-20) on the first cut (commit 5e00525) and on the second cut, beside the floor of two ideal RC stages with stage 1's zero at that corner and stage 2's zero placed for the least worst-case image from 57 to 64 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage-1 zero
     - Two-stage floor
     - First cut
     - Second cut
   * - tt
     - 60.0 GHz
     - 61.6 dB
     - 59.6 dB (code 8)
     - 60.8 dB (code 8)
   * - ss_cold
     - 60.3 GHz
     - 61.5 dB
     - 57.1 dB (code 11)
     - 60.7 dB (code 10)
   * - ss_hot
     - 38.5 GHz
     - 44.0 dB
     - 38.5 dB (code 12)
     - 44.0 dB (code 12)
   * - ff_cold
     - 97.7 GHz
     - 43.4 dB
     - 42.2 dB (code 4)
     - 41.0 dB (code 4)

- Cause: the capacitor neutralizer from the opposite phase cancels the bridge's susceptance but leaves an amplitude error wherever stage 1 sits far from its zero, and ss_hot is the farthest. A development run of the second cut with the capacitor put back gave 41.5 dB at ss_hot.
- Fix: an rppd conductance from the lagging input (r G2, sized for the middle of the corners' bridge) cancels the bridge for the image and adds to the wanted output. ss_hot now sits at its floor. ff_cold lost 1.2 dB, because its bridge ratio (0.28) is the farthest above the middle and rppd sits 11% low there.

A recovered operating point read as a failure
---------------------------------------------

In the 200-sample run at ff_cold, two samples lost one code in the middle of their range (code 3 of sample 21, code 5 of sample 97), and the trim flagged their selected code as sitting at an end. Their logs show that ngspice's gmin stepping failed and source stepping then converged, and the .ac ran on that operating point.

- Cause: henqg/spice.py treated "gmin stepping failed" as a failed run.
- Fix: only a failed source step or a transient operating point counts as a failure, with tests on both logs.

Model fit on the extracted core
-------------------------------

The model bench (``signoff sim signoff/henqg.toml model``, four corners, 2026-12-20) passed at every stage below, but the first two fits agreed with the transistors for the wrong reasons or not closely.

- First fit: the unit bench used a schematic unit, and the extracted core's capacitors were summed between named nets with every other net as ground. Amplitude imbalance at 60 GHz agreed within 0.037 dB, but the I-Q phase at tt was 90.00 deg in the model against 90.22 deg on the transistors.
- Second fit: the wiring from the input straight to the outputs (0.01 to 0.06 fF) was added, which closed the phase at tt, and the wiring to each gate net was split by the gate's bootstrap factor into ground and bridge. The amplitude error rose to 0.12 dB at ff_cold and 0.11 dB at ss_hot.
- Cause: the extraction gives each unit as two single-finger devices with their own diffusion areas, which carry 19% more gate bridge than the two-finger device of the schematic (0.43 against 0.36 fF at tt, from a deck of both forms at the loop's bias), and a gate net's wiring does not follow the simple split. On the schematic core, the first fit agreed within 0.004 dB and 0.04 deg at every corner, so the model's equations were not the cause.
- Fix: the unit bench takes one unit as the core's netlist gives it, its devices, its gate resistor and every capacitor on its gate net. The worst amplitude error is now 0.021 dB (ff_cold) and the phase agrees within 0.05 deg.

Gain with the RF path drawn
---------------------------

The gain row was met with the core drawn and the driver and followers as schematic (-11.84 dB at ss_hot). The kit's cap_cmim carries no plate parasitic, so those two blocks put none of their Metal5 plates on the filter until they were drawn. Every figure below is ``signoff sim signoff/henqg.toml trim --samples 0`` (no mismatch, extracted core) in development copies on 2026-12-20, unless it says otherwise.

Attempt 1, plates counted. The driver's 30 um coupling plates (9.7 fF a side by the kit's Magic coefficients) and a 0.2 pF follower coupling with its plate (2.15 fF) were added as estimated loads to the design of 6953e4c. Gain read -10.30 dB at tt, -10.70 dB at ss_cold, -12.58 dB at ss_hot and -9.26 dB at ff_cold, so the row was missed at ss_hot.

- What moved it, from single-code runs at ss_hot, code 12, each change made alone: the driver's sinks replaced by ideal current sources at the same 6.74 mA gave +0.48 dB (each 80 um sink put 17 fF of drain junction and 33 fF of gate-drain overlap on the emitter), the follower's NMOS sink replaced the same way gave +1.25 dB, and 10 fF more on an ideal-sink follower's output cost 0.87 dB. The driver's sink current falls from 8.5 mA at tt to 6.7 mA at ss_hot, and holding it gave +0.25 dB. An rsil stopper of 57 ohm at tt replaced by 60 ohm that does not grow at ss_hot gave +0.27 dB.
- What did not help: pin shunts with no stoppers (+0.05 dB), smaller driver coupling (-0.26 dB at 20 um square), five or fifteen driver devices a side against ten, resistive part-sinks or a resistor between emitter and sink (-0.2 to -0.6 dB), a longer follower sink, and one single-emitter follower at 1.4 mA instead of two (-0.46 dB). A follower collector bootstrapped by an RC from its emitter collapsed the output, because the base sits near vcc and leaves no headroom.

Attempt 2, the levers on the schematic, plates still estimated. The driver got 290 ohm rppd pin shunts and 17 ohm rppd stoppers, 40 um sinks and a mostly PTAT sink reference (8.45 mA at ss_hot). The follower got an npn13G2 sink with 50 ohm degeneration, a 100 ohm rppd stopper and 0.2 pF coupling with its plate on the filter output. The units widened from 1.40 to 1.44 um for the iref range. Gain read -9.36 dB at tt, -9.72 dB at ss_cold, -11.23 dB at ss_hot and -8.51 dB at ff_cold. Drawing the follower as two single-emitter devices then took ss_hot to -12.59 dB (with the driver of 6953e4c, the followers' bias on an npn13G2 diode).

- Cause: the drawn follower's base (1.13 fF) costs 0.35 dB/fF, its coupling's top plate node (2.34 fF, of which about 1.6 fF is the fringe of TopMetal1 that Magic counts to the substrate over the Metal5 plate) 0.18 dB/fF, and its output (2.05 fF) 0.085 dB/fF.
- Variants of the drawn follower: coupling of 7.5 to 16 um squares (11.5 um best), stoppers of 60 to 133 ohm (100 ohm best, and 45 ohm or less rings by 1.9 to 37% at ff_cold), and the sink's degeneration (100 ohm puts its collector-base junction 0.48 V forward at ss_hot, so 50 ohm).

Attempt 3, the follower as one npn13G2 of Nx=2, the driver drawn, and the top level placed. One two-emitter device in place of two single-emitter ones gives the same gain on the schematic within 0.01 dB and took the drawn base from 1.03 to 0.75 fF and the output from 1.30 to 0.90 fF (-12.42 dB at ss_hot with the old driver). The drawn driver costs 0.23 dB against its schematic (29 fF on each emitter with its plate, 9.1 fF on the bases, 6.5 fF on the outputs). The floorplan puts the followers against the core's output stubs and the driver across a 15 um channel, so the estimated top-level loads fall from 2 to 0.11 fF on each filter output and from 4 to 1.0 fF on each input. With the driver, the core and the followers extracted, ss_hot reads -11.92 dB (commit beceef2), and the row is met again with 0.08 dB to spare. The figures at every corner are those of the clean-clone run in the README.

- The follower's mismatch rises with one device (one 10% area draw instead of two averaged), and the 20-sample rows carry it.

Other failures of the third cut
-------------------------------

- Pin network. Shunts of 293 ohm with no stopper left the pins negative from 56 to 200 GHz (-14 ohm differential, -11 ohm common mode at ff_cold), so an rppd stopper stays. A 19 ohm rsil stopper with the shunt was stable but 0.13 dB worse at ss_hot. Shunts of 190 ohm cost 1.3 dB from the source, so they were raised to 290 ohm, which leaves 5.8 ohm in common mode at ff_cold.
- Driver current at ss_hot. A longer-channel diode, an rhigh reference and a two-stage low-density reference did not hold the current, because vcc and rppd spread over the corners as well. The PTAT mirror's output first went into triode at ss_hot (0.81 of its tt current), and was widened. 40 um sinks on the old reference resistor lost 1.35 mA a side through their higher VGS until the resistor was retuned. The first hv headers (4 um) dropped 0.5 V, and were widened.
- Driver layout. The first drawing put 11.5 fF on each base (-11.62 dB with the 0.6 pF followers). Reflecting the lower follower row so that both rows share one base line gave 9.1 fF (-11.57 dB).
- iref range. At 1.40 um and 11 uA codes 14 and 15 stopped regulating at ss_hot (rs 1.31 mV from its hold), so the units went to 1.44 um, the least width that holds the selected code and two either side at 9 and 11 uA at both slow corners.
- Settled transients. Charging the filter alone left vc drifting by +0.66 to +1.25 mV and failed at ss_cold, because the drive moves charge from the 33 unit gates onto vc. Starting vc low with the op-amp free left vc 3.6 mV high. Holding the op-amp's first stage as well brought both within 0.05 mV.
- Loop wake. With the loop's copies switched off, three ways of parking the cascode gate (to vss, at the pin voltage, to vdd with the string foot switched by en) each left the bias with no current for about 0.45 us after en rose (loop_settle up to 1.74 us at ss_hot). The string foot is now gated by the PMOS mirror's own gate, so it closes only once the mirror runs. A foot of 8 um dropped 8.3 mV at ss_hot and moved the trim from code 12 to 13, so it is 64 um. Diode nodes left to leakage ended 4.5 to 87 mV off after 2.9 us, so they have pull devices.
- Operating point with the RF path drawn. The extraction gives each resistor body a net of its own, tied to ground by 1e15 ohm. With the drawn driver and followers, code 10 at ss_hot found no operating point, and ngspice ran on in a transient operating point for minutes. 1e12 ohm from every node (rshunt) converges it in seconds and moves vc by under 0.1 mV. The macro's configurations now set it.
- Drive bench with the extracted driver. The bench read the emitter current of the driver's first follower by its schematic name, which the extraction drops when it merges the ten parallel devices, so the ratio divided by zero. It now finds a follower of each side in the netlist by its nodes.
- Model fit of the new driver. The model bench described the driver's output as R and L, and the first clean-clone run of the third cut (commit 0b17e8f) stopped it at ss_hot, where the drawn driver with its pin network is capacitive in the band. The fit now takes a series L and C by least squares over the band, each term only where it is positive, and model_agreement reads 0.0079 dB at ss_hot and 0.0042 dB at tt (``signoff sim signoff/henqg.toml model``, development runs).
- Layout build beside a fault's build. The project's CI run on commit e1409bc failed in the replica_long fault: its copy's ``make layout`` stopped in the kit's PCell library with no file /tmp/bondpad_code_pre.py. The library writes that fixed file in the temporary folder as KLayout starts and deletes it after, so two KLayout runs at once (the product's and a fault copy's) can delete each other's. Every KLayout run of the layout scripts and of ``make layout`` now has a temporary folder of its own.
