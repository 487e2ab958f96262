Drive transients from the large-signal bias
===========================================

The filter is DC-coupled from its inputs to its outputs and sits between the driver's and the followers' coupling capacitors, about 5 pF in all. Its only DC path is the four 70 kohm feeds from vcm, so its common mode settles with 75 to 95 ns. At 600 mVpp the driver's emitters and the followers' bases move their mean, the coupling carries that onto the filter, and its common mode sits 4 to 7 mV above VCM until the feeds pull it back. A 0.6 ns transient from the small-signal operating point therefore measures a state that the macro never runs in, and simulating the settling would take about 26 minutes a corner.

Method
------

Each transient of the typical and linearity benches (henqg/transient.py) is run twice.

- The free run starts from the operating point, as before. Over the fitted window (the last 12 of 36 periods) it gives the mean of the two filter inputs less VCM, which is the feeds' mean current times 17.5 kohm, and the mean of vc less its operating point.
- The charged run sets .ic on the filter's six top-level nodes (in_p, in_n, f0 to f3) at their operating point less the free run's common-mode offset. VCM is held at its own value, because the feeds would otherwise pull the string while the operating point is found. Its figures are the bench's.
- The drive also moves charge from the units' gates onto vc, which the op-amp's Miller network takes back only over nanoseconds (vc drifts +0.7 to +1.2 mV at 600 mVpp). The charged run starts vc low by the free run's drift, with the op-amp's first-stage output held at its operating point so that the op-amp starts with its output current balanced.
- The charged run must bring the window's common mode within 0.2 mV of VCM and vc within 0.2 mV of its operating point. Both move one for one with their starting values, so one charged run has been enough everywhere. A second, by the secant of the first two, follows only when the first misses, and a run that still misses fails the bench.

Every run prints its offsets from the operating point and after charging, the outputs' common mode and the drift over the window. The enable probe of loop_enable is centred on the mean of the filter's two inputs, so it sees the same lag after en rises.

Holding vc by itself did not work. In a development run at ff_cold, code 4, 600 mVpp, with vc set 0.67 mV low and the op-amp left free, the operating point put the op-amp's first stage where it balanced the forced output, and vc then sat 3.6 mV high over the window.

Results
-------

The shift of the I-Q phase from 100 to 600 mVpp at 60 GHz (row phase_shift_vs_drive, limit 1 deg), with no mismatch, on the extracted core. The first column is the bench from the operating point at commit 6953e4c (unit width 1.40 um), the other two are the free and charged runs of one run at commit 89852dc (unit width 1.44 um, loop power-down). Each corner gives its worst of code 8 and its selected code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - 6953e4c, from the operating point
     - 89852dc, from the operating point
     - 89852dc, large-signal bias
   * - tt
     - 8
     - 0.185 deg
     - 0.185 deg
     - 0.198 deg
   * - ss_cold
     - 8, 10
     - 0.456 deg
     - 0.457 deg
     - 0.458 deg
   * - ss_hot
     - 8, 12
     - 0.116 deg
     - 0.117 deg
     - 0.103 deg
   * - ff_cold
     - 4, 8
     - 0.528 deg
     - 0.529 deg
     - 0.305 deg

The runs are ``signoff sim signoff/henqg.toml linearity --samples 0 -j 2``, in a clean export of 6953e4c and at 89852dc. The worst corner moves from ff_cold (0.528 deg) to ss_cold (0.458 deg).

.. list-table::
   :header-rows: 1

   * - Corner, code at 600 mVpp
     - Common mode from the operating point
     - vc drift from the operating point
     - Common mode, charged
     - vc drift, charged
     - Phase from the operating point
     - Phase, charged
   * - tt, 8
     - +4.78 mV
     - +0.81 mV
     - +0.045 mV
     - +0.011 mV
     - 90.406 deg
     - 90.419 deg
   * - ss_cold, 10
     - +7.33 mV
     - +1.23 mV
     - +0.044 mV
     - +0.030 mV
     - 90.669 deg
     - 90.670 deg
   * - ss_hot, 12
     - +4.76 mV
     - +0.69 mV
     - +0.043 mV
     - +0.047 mV
     - 90.133 deg
     - 90.328 deg
   * - ff_cold, 4
     - +4.13 mV
     - +0.66 mV
     - +0.046 mV
     - +0.011 mV
     - 91.088 deg
     - 90.856 deg

- At 100 mVpp the common mode sits 0.10 to 0.16 mV above VCM from the operating point, and every charged run brought it within 1 uV.
- At ff_cold the large-signal bias removes 0.23 deg from code 4 at 600 mVpp, as the review of the finished macro forecast (0.27 deg for 4.2 mV). At ss_hot it moves the phase the other way, by 0.20 deg at code 12. At ss_cold the common-mode and vc errors nearly cancel.
- The outputs' common mode sits 0.3 to 0.7 mV under the inputs' at 600 mVpp in the settled window, because the units rectify. The feeds see the inputs, so the inputs are held to VCM.
- The window's common mode still falls by 0.11 to 0.17 mV over the 12 fitted periods, because the driver's bases (2.2 ns through their 1.1 kohm feeds) and the followers' bases (about 6 ns through 10 kohm) keep moving. Only the mean over the window is held.

Run time
--------

The longest run of any bench at one corner is now linearity at ss_cold, 259 s (a trim of 16 codes, then eight transients of 36 periods, four of them at 600 mVpp), against 107 s before (6953e4c, whose longest was ss_hot at 153 s). The charged runs double the transient time. In the same run tt took 144 s, ss_hot 255 s and ff_cold 238 s, with two corners running at once on two cores.
