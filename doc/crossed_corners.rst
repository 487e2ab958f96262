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

The figures below come from ``make crossed`` on 2026-12-20 at commit 939f6a5, which runs::

    signoff sim design/crossed.toml trim loop_stb loop_enable follower \
        --corner sx_cold,sx_hot,fx_cold,fx_hot,ff_hot_low --samples 0 -j 3 --out build/work/crossed

The target writes the commit, the changed files and the sizes.inc header at the top of build/work/crossed.log. It fails when a bench gives no figure. A missed row is recorded and does not stop it.

The filter core is the extracted one and every other block is schematic, as in the sign-off configuration, and no figure has mismatch. The phase and amplitude rows take the worst of 20 mismatch samples, which --samples 0 leaves out, so their figures here are nominal and are compared with the limits only as a guide.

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
     - Start-up (us)
     - Overshoot (%)
   * - sx_cold
     - 3
     - no
     - 16
     - 0.82
     - 0.175
     - -10.21
     - 39.9
     - 74.4
     - 102.6
     - 16
     - 0.668
     - 0.855
     - 0
   * - sx_hot
     - 4
     - no
     - 14
     - 0.24
     - 0.010
     - -11.86
     - 53.4
     - 71.2
     - 112.1
     - 14
     - 0.784
     - 0.851
     - 0
   * - fx_cold
     - 12
     - no
     - 16
     - 0.21
     - 0.021
     - -8.11
     - 54.9
     - 81.2
     - 94.7
     - 16
     - 0.571
     - 1.083
     - 0
   * - fx_hot
     - 15
     - yes
     - 16
     - 0.94
     - 0.127
     - -9.13
     - 41.6
     - 73.3
     - 101.8
     - 16
     - 0.754
     - 1.003
     - 0
   * - ff_hot_low
     - 5
     - no
     - 16
     - 0.25
     - 0.008
     - -9.97
     - 53.4
     - 69.8
     - 110.3
     - 16
     - 0.703
     - 0.653
     - 0

No crossing misses a row and no block stops working. The rows judged were gain, loop_phase_margin, vrt_phase_margin, loop_settle, bias_startup and follower_overshoot.

- Gain is the closest row, with -11.86 dB at sx_hot against the -12 dB limit, close to the -11.84 dB of the locked ss_hot corner.
- At fx_hot (fast transistors, slow passives, 105 C) the trim selects code 15, the top of the range, with image rejection still rising. rsil and cap_cmim both high and hot put stage 1's zero lower there than at any locked corner, and the code range ends before the best code. The nominal figures still sit well inside the limits (0.94 deg, 0.13 dB), but a mismatch sample there has no code above its best. We list it as a margin case rather than a new row, because every figure meets its limit.
- At sx_hot the loop regulates up to code 13, well above the selected code 4.
- The follower shows no overshoot up to 100 pH of base inductance at any crossing.
- The loop bias starts from zero supplies within 1.1 us at every crossing.

First run
---------

The first run of the target (commit 5e00525 with the second cut's resizing uncommitted), before the op-amp and window changes, found the loop no longer regulating above code 9 at sx_hot and above code 12 at sx_cold. The regulation error followed the headroom of the op-amp's output source, whose gain fell from about 75 to 15 as its VSD fell from 115 mV to 46 mV at 105 C. The same cause reached the locked ss_hot corner, and its fix is described in the design failure notes (Regulation near the rail at 105 C).
