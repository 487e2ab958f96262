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

The figures below come from ``make crossed`` on 2026-12-20 at commit b6afb31, which runs::

    signoff sim design/crossed.toml trim loop_stb loop_enable follower \
        --corner sx_cold,sx_hot,fx_cold,fx_hot,ff_hot_low --samples 0 -j 3 --out build/work/crossed

The target writes the commit, the changed files and the sizes.inc header at the top of build/work/crossed.log. It fails when a bench gives no figure or when a circuit or bench changes during the run. A missed row is recorded and does not stop it.

Every figure is from the schematic core, without mismatch. The phase and amplitude rows take the worst of 20 mismatch samples, which --samples 0 leaves out, so their figures here are nominal and are compared with the limits only as a guide.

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
     - 2
     - no
     - 16
     - 0.94
     - 0.118
     - -9.37
     - 41.7
     - 74.4
     - 102.6
     - 16
     - 0.626
     - 0.712
     - 0
   * - sx_hot
     - 3
     - no
     - 14
     - 0.15
     - 0.015
     - -10.98
     - 57.7
     - 71.2
     - 112.1
     - 14
     - 0.742
     - 0.689
     - 0
   * - fx_cold
     - 12
     - no
     - 16
     - 0.12
     - 0.008
     - -7.03
     - 59.6
     - 81.2
     - 94.6
     - 16
     - 0.572
     - 0.821
     - 0
   * - fx_hot
     - 14
     - no
     - 16
     - 0.70
     - 0.088
     - -8.07
     - 42.0
     - 73.3
     - 101.8
     - 16
     - 0.713
     - 0.737
     - 0
   * - ff_hot_low
     - 5
     - no
     - 16
     - 0.09
     - 0.014
     - -8.90
     - 59.8
     - 69.8
     - 110.3
     - 16
     - 0.665
     - 0.503
     - 0

No crossing misses a row and no block stops working. The rows judged were gain, loop_phase_margin, vrt_phase_margin, loop_settle, bias_startup and follower_overshoot.

- Gain is the closest row, with -10.98 dB at sx_hot against the -12 dB limit.
- Image rejection at the selected code is lowest at sx_cold and fx_hot, the crossings that move the stage-1 zero furthest from the band. No code can correct stage 1 there.
- At sx_hot the loop regulates up to code 13, well above the selected code 3. At fx_hot the trim selects code 14, one code under the top.
- The follower shows no overshoot up to 100 pH of base inductance at any crossing.
- The loop bias starts from zero supplies within 0.82 us at every crossing.

First run
---------

The first run of the target, on the second cut before its op-amp and window changes, found the loop no longer regulating above code 9 at sx_hot and above code 12 at sx_cold. The regulation error followed the headroom of the op-amp's output source, whose gain fell from about 75 to 15 as its VSD fell from 115 mV to 46 mV at 105 C. The same cause reached the locked ss_hot corner, and its fix is described in the design failure notes (Regulation near the rail at 105 C).
