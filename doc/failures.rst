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
