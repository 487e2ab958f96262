Crossed corners
===============

The four locked corners move the MOS devices, the npn13G2 and the passives in the same direction. The specification's ranges also allow them to move apart, and the filter is sensitive to exactly that, because the trim moves only stage 2 while stage 1 follows rsil and cap_cmim. Before we count the corners as closed, we ran the shortest bench of each block once at five crossings. The locked corners are unchanged, and the crossings are not sign-off rows.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - hbt
     - res
     - cap
     - Temperature
     - vdd
     - vcc
   * - sx_cold
     - ss
     - wcs
     - bcs
     - bcs
     - -40 C
     - 1.14 V
     - 1.425 V
   * - sx_hot
     - ss
     - wcs
     - bcs
     - bcs
     - 105 C
     - 1.14 V
     - 1.425 V
   * - fx_cold
     - ff
     - bcs
     - wcs
     - wcs
     - -40 C
     - 1.26 V
     - 1.575 V
   * - fx_hot
     - ff
     - bcs
     - wcs
     - wcs
     - 105 C
     - 1.26 V
     - 1.575 V
   * - ff_hot_low
     - ff
     - bcs
     - bcs
     - bcs
     - 105 C
     - 1.14 V
     - 1.425 V

The crossings are defined in design/crossed.toml, which includes the project configuration and adds these five corners. It is kept out of signoff/ because every configuration there is run by CI and must pass the lock.

Run
---

The figures below come from ``make crossed`` on 2026-12-20, which runs::

    signoff sim design/crossed.toml trim loop_stb loop_enable follower \
        --corner sx_cold,sx_hot,fx_cold,fx_hot,ff_hot_low --samples 0 -j 3 --out build/work/crossed

The design was commit 5e00525 with the resizing work still uncommitted, and circuits/sizes.inc gave R1 68 ohm, C1 39.01 fF, R2 199 ohm from 8 units, a unit width of 1.36 um and neutralizing cap_cmim of 1.41 um square. The target writes the commit, the changed files and the sizes.inc header at the top of build/work/crossed.log. It fails when a bench gives no figure or when a circuit or bench changes during the run. A missed row is recorded and does not stop it.

Every figure is from the schematic with estimated wire loads and without mismatch. The phase and amplitude rows take the worst of 20 mismatch samples, which --samples 0 leaves out, so their figures here are nominal and are compared with the limits only as a guide.

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - At edge
     - Valid codes
     - Phase imbalance (deg)
     - Amplitude imbalance (dB)
     - Gain (dB)
     - Image rejection (dB)
     - Loop margin (deg)
     - VRT margin (deg)
     - Regulating codes
     - Settle (us)
     - Overshoot (%)
   * - sx_cold
     - 2
     - no
     - 13
     - 0.78
     - 0.033
     - -10.06
     - 43.1
     - 77.6
     - 102.9
     - 13
     - 0.470
     - 0
   * - sx_hot
     - 3
     - no
     - 10
     - 0.10
     - 0.007
     - -11.83
     - 60.3
     - 74.7
     - 107.9
     - 10
     - 0.527
     - 0
   * - fx_cold
     - 11
     - no
     - 16
     - 0.10
     - 0.012
     - -8.01
     - 60.0
     - 83.2
     - 96.5
     - 16
     - 0.445
     - 0
   * - fx_hot
     - 13
     - no
     - 16
     - 0.71
     - 0.101
     - -9.16
     - 41.6
     - 77.2
     - 100.0
     - 16
     - 0.527
     - 0
   * - ff_hot_low
     - 4
     - no
     - 16
     - 0.13
     - 0.003
     - -9.76
     - 59.1
     - 72.8
     - 106.1
     - 16
     - 0.510
     - 0

No crossing misses a row. The rows judged were gain, loop_phase_margin, vrt_phase_margin, loop_settle and follower_overshoot, and the nominal phase and amplitude imbalances stay well under 2.5 deg and 0.5 dB.

- Gain is the closest row, with -11.83 dB at sx_hot against the -12 dB limit.
- Image rejection at the selected code is lowest at sx_cold and fx_hot. These are the crossings that move the stage-1 zero furthest from the band, low R1 and C1 at -40 C and high R1 and C1 at 105 C, and no code can correct stage 1.
- At fx_hot the trim selects code 13 with image rejection still rising towards it, so only two codes are left above. A mismatch sample can push the best code to 15, where the trim would report it at the edge.
- The follower shows no overshoot up to 100 pH of base inductance at any crossing. Its in-band input resistance is most negative at fx_cold (-60.8 ohm). A wider sweep at fx_cold gave 5 % overshoot at 200 pH and 21 % at 300 pH, so the margin above 100 pH is about a factor of two.

Upper codes at the slow crossings
---------------------------------

The loop stops regulating above code 12 at sx_cold and above code 9 at sx_hot. The selected codes (2 and 3) are far below, so the band is covered at both crossings, but the cause also reaches the locked ss_hot corner.

At sx_cold the codes fail the vc ceiling of vdd - 50 mV, which the fixture applies. At sx_hot they fail earlier, on the 1 mV regulation test, with vc still 20 mV under the ceiling. We reran the trim decks of sx_hot with the op-amp nodes printed and found that the regulation error follows the headroom of the op-amp's output source (xsource in opamp_miller):

.. list-table::
   :header-rows: 1

   * - Code
     - vc (V)
     - VSD of xsource (mV)
     - rs from its hold (mV)
   * - 6
     - 1.025
     - 115
     - -0.12
   * - 8
     - 1.049
     - 91
     - -0.49
   * - 9
     - 1.061
     - 79
     - -0.77
   * - 10
     - 1.072
     - 68
     - -1.12
   * - 12
     - 1.094
     - 46
     - -2.07

xsource runs in weak inversion at the bias unit's density, and the VSD it needs to stay saturated grows with kT/q. As its VSD falls, the gain of the output stage falls with it. Taken as the change of vc over the change of the error between neighbouring codes, the op-amp's gain drops from about 75 at code 6 to 15 at code 12. At -40 C the loop still regulated with 51 mV of VSD (code 12 of sx_cold), while at 105 C it failed with 68 mV, so the ceiling of vdd - 50 mV holds only when cold.

A trim run at the locked ss_hot corner on the same design (``signoff sim signoff/henqg.toml trim --corner ss_hot --samples 0``) showed the effect there. Codes above 10 did not regulate, the trim selected code 10 at the edge with image rejection still rising (36.6 dB), and the gain was -12.04 dB. design/size.py predicts code 12.6 at ss_hot with vc near 1.07 V, which is where the loop stops regulating.

We propose that the sizing window uses a ceiling of vdd - 0.1 V at the hot corners, as the design review set it (Design review, Ordinary operation, O4), so that the unit is sized for a lower vc at ss_hot. The alternative is an op-amp output stage that keeps its gain within 50 mV of vdd at 105 C, which the present weak-inversion source does not.
