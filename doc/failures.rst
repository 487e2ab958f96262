Design failures
===============

Each entry is a failure met in simulation, with its cause and the fix taken. Figures name the run that gave them. A row still missed after three recorded attempts stays on the pending list until the whole specification is built.

Gain below -12 dB
-----------------

Attempt 1, first cut (R1 = 150 ohm, R2 = 150 ohm, driver 6.5 mA). A development run of driver, core and followers at tt with vc forced gave -14.6 dB from the pins to the I output. ``signoff run signoff/henqg.toml`` on the first whole macro gave -14.9 dB at tt and -17.4 dB at ss_hot.

- Cause: stage 2 at the same impedance as stage 1 loads it by about 6 dB, because the stage-1 output impedance is R1/(1 + j) at the zero. Removing the neutralizing capacitors recovered 2.5 dB in the same run, so that loading is the second term. The driver loses 1 dB at tt and 1.9 dB at ss_hot, the followers 0.2 to 0.7 dB.
- Fix: R1 lowered to 100 ohm and R2 raised to 200 ohm (mirror LSB of 3 units against the 11-unit iref diode, so the replica sits at 1.6 kohm at the centre code). The driver carries 8.5 mA to hold the 600 mVpp swing into the lower R1. The development run at tt gave -12.4 dB with these values.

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
