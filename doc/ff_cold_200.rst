Mismatch at ff_cold over 200 samples
====================================

ff_cold has the fewest codes of trim range below it and the largest bridge ratio, so it is the corner where the 20-sample rows of the specification leave the least evidence. We ran the trim there with 200 fixed-seed mismatch samples, each sample trimmed to its own best code as in the sign-off rows.

Run
---

``signoff sim signoff/henqg.toml trim --corner ff_cold --samples 200 --schematic`` on 2026-12-20, at commit fc86c76 with the schematic core (the drawn core was being compacted at the time). ``make corners`` runs the same trim on the configuration as it stands, with the extracted core.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Mean
     - Sigma
     - 95th percentile
     - Worst of 200
   * - Phase imbalance, 57 to 64 GHz
     - 2.5 deg
     - 0.86 deg
     - 0.19 deg
     - 1.20 deg
     - 1.37 deg (sample 183)
   * - Amplitude imbalance, 57 to 64 GHz
     - 0.5 dB
     - 0.112 dB
     - 0.042 dB
     - 0.192 dB
     - 0.247 dB (sample 183)

- Every sample meets both rows. The worst of 200 lies 2.7 sigma above the mean in phase and 3.2 sigma in amplitude, close to what a normal spread gives for 200 draws.
- The selected code runs from 0 to 7 over the samples (4 with no mismatch). Sample 161 selected code 0, the end of the range. Samples 21 and 97 lost a code in the middle of their range to a log check that read a recovered operating point as a failure, since mended (design failure notes, A recovered operating point read as a failure). The gain ranges from -7.79 to -7.35 dB.
- The worst of the 20-sample run at the same commit was 1.27 deg and 0.205 dB, so the 20 samples of the sign-off rows understate the tail by about 0.1 deg and 0.04 dB here.
