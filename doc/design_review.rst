Design review
=============

Before design work the plan was reviewed with only the requirements beside it. Each finding below is a failing case from that review, with the fix taken into the design and the bench or run that covers it. Severity is one of: blocks (a row cannot be met or is judged falsely), margin (a row is at risk), or none.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A plain source follower cannot hold the replica drain at VCM + 50 mV. Its VGS puts it 0.55 V away from the tap and moves with the code current, so R2 would follow the code through VGS.
     - blocks
     - VRT is held by a flipped voltage follower whose input device runs at a fixed current, with its VGS copied from a matched diode in a second rppd branch.
     - loop_stb (vrt_phase_margin, VRT against code at every corner)
   * - O2
     - The .ac phase of each output is principal-valued. With I at -97 degrees and Q at +173 degrees the difference reads 270 degrees, a false fail.
     - blocks
     - Phase is taken from the complex differential I and Q and every difference is folded into (-180, 180] in henqg/quadrature.py.
     - unit test of the wrap case, trim at tt
   * - O3
     - With R1 of 45 to 70 ohm the driver must deliver 6 to 10 mA peak a side at 600 mVpp, and a resistor-biased emitter cuts off every cycle.
     - margin
     - R1 near 150 ohm, driver sinks referenced to rsil, bias sized at ff_cold.
     - linearity prints the least driver emitter current over the 600 mVpp cycle against its bias, power row
   * - O4
     - The code span and the vc ceiling cannot both hold at the slow corners with a code span of 25% each way.
     - blocks
     - Window rules in design/size.py, VCM at 0.25 V, op-amp output to vdd - 0.1 V.
     - make sizes window check, trim prints the code and its end flag at every corner
   * - O5
     - The floating gate leaves about a quarter of the gate capacitance across each triode resistor. That error is reactive, so no code removes it.
     - blocks
     - Neutralizing cap_cmim from stage-2 input k+2 to output k.
     - trim at ss_hot and ff_cold with and without the neutralizing capacitors (doc/failures.rst)

Limits and mode changes
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss_cold the threshold seen from VCM leaves little overdrive under the vc ceiling, and at ss_hot the low mobility pushes vc up as well.
     - blocks
     - Window checked at ss_cold, ss_hot and ff_cold from the tables, VCM low, unit width chosen to keep vc below vdd - 0.1 V at the codes selected there.
     - make sizes window check, loop_stb at every corner
   * - L2
     - The bridged gate capacitance leaves 0.4 to 0.8 dB of amplitude error at ss_hot and ff_cold at the best code.
     - blocks
     - Neutralizing capacitor equal to the bridge, to be trimmed on the extracted core.
     - trim at ss_hot and ff_cold, schematic now and extracted core later
   * - L3
     - A base leg of 32 units gives +25% and only -15% of range, so ss_hot clamps at code 15.
     - margin
     - Base leg N0 = 16, code 8 near the centre of current, end flag printed.
     - trim at every corner
   * - L4
     - Triode mismatch alone used the whole mismatch share of phase (L drawn once per instance, 2 nm sigma).
     - margin
     - Eight separate unit instances per branch and the replica one more unit.
     - trim with 20 samples at every corner, 200 samples at ff_cold in make corners
   * - L5
     - A code loop inside one deck goes on after a failed operating point or a failed measure with stale values.
     - blocks
     - Trim is a command bench with one ngspice process per code. A code counts only when its operating point converged and the loop regulates, and the bench exits non-zero when none does.
     - unit tests of the selection with a failed code in the middle and at each end

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The overdrive needed at ss_hot was never checked against the vc ceiling.
     - blocks
     - ss_hot is in the window check. The kit sweep showed that the threshold drift largely cancels the mobility drift, so the window binds at ss_cold.
     - make sizes window check, trim at ss_hot
   * - B2
     - With the bridge, stage 1's image ratio at ff_cold turns into 0.5 to 1 dB of pure amplitude error, and a model with R alone reads 0 dB.
     - blocks
     - Neutralizing capacitor, and a bridge term in the Verilog-A model.
     - trim at ff_cold, model_agreement (model not built yet)
   * - B3
     - Stage-2 mismatch at 150 ohm gives a worst of 20 of about 1.6 degrees and 3.1 degrees with the other shares.
     - blocks
     - Eight instances per branch, more gate area.
     - trim with samples at ff_cold, 200 samples in make corners
   * - B4
     - The code span cannot reach 25% each way, and op-amp offset was not in it.
     - margin
     - N0 = 16, offset and replica error in the span.
     - trim at every corner with samples (code figure)
   * - B5
     - The driver current did not fit 12 mW at 600 mVpp.
     - margin
     - Driver bias referenced to rsil, power re-budgeted to 36 mW.
     - power row, linearity at ff_cold

Not reached by the first review
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 46 8 28 18

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Op-amp and bias nodes while en is low and through the enable edge.
     - margin
     - Every op-amp node has a defined level while disabled, vc is pulled to vss.
     - loop_enable (transient from en rising)
   * - Each output follower is a capacitively loaded emitter follower, whose input resistance turns negative near 60 GHz.
     - margin
     - Follower sized and checked for input resistance from 1 to 200 GHz and for step ringing.
     - block runs of lo_buffer, recorded in doc/failures.rst
   * - Layout coupling between the branches.
     - margin
     - Four-fold symmetric core with the replica at the centre.
     - core bench on the extracted layout (not built yet)
   * - CPU time of the trim at full scale.
     - margin
     - One process a code, only the needed nodes saved.
     - CI wall time, trim process count

Second review
-------------

Two further cases were found by reading the plan, without simulation. Both held for the plan and are entered here with the runs that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The extracted core is judged only on amplitude without mismatch. Wiring capacitance at ff_cold can take phase to 2.7 degrees and gain to -12.5 dB while every schematic row passes.
     - blocks
     - The core bench runs the full trim with mismatch samples on the extracted core, with phase, amplitude and gain rows at the specification's limits in the core's own configuration.
     - core bench (not built yet, on the pending list)
   * - R2
     - Linearity at code 8 misses the corner's own code, where the overdrive can be 30% lower. loop_enable named no code.
     - blocks
     - linearity runs code 8 and the selected code and reports the larger shift. loop_enable runs the selected code and both ends of the valid range and reports the slowest.
     - linearity, loop_enable. In the clean-clone run of .ci/run, ff_cold selected code 4, whose shift of 0.61 deg is larger than the 0.57 deg at code 8, and code 15 settled last at every corner.

Changes after the review
------------------------

The first whole-macro runs changed the plan in the places below. Each change was worked through against the failing case that it could open, as the review was.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - Id
     - Change and the case checked
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - R1 lowered from 150 to 100 ohm and R2 raised from 150 to 200 ohm for gain. The case of O3 and B5 comes back: at ff_cold R1 is 31% low, so the driver's peak current at 600 mVpp rises by half.
     - margin
     - Driver raised to 8.5 mA at tt, still referenced to rsil so it rises at ff_cold with the load. Power at tt stays under the limit.
     - linearity prints the least driver emitter current over the 600 mVpp cycle, power row
   * - C2
     - The plan admits a code only with the replica source within 1 mV of VRB. With the op-amp offset of a mismatch sample near 1 mV, some codes of one sample counted and others did not, and the trim selected a code four steps from its best (5.8 degrees at ss_hot). With an offset above 1 mV no code counted at all.
     - blocks
     - A code counts when the replica source is within 1 mV of where the loop holds it in that sample (the median of rs - VRB over the codes below the vc ceiling) and vc is 0.1 V under vdd. An offset above 10 mV counts no code.
     - unit tests of the judgment, trim with 20 samples at every corner
   * - C3
     - With en low every triode unit is off and the four stage-2 outputs had no DC path.
     - blocks
     - rhigh feeds from vcm to the outputs as well as to the stage-1 outputs.
     - loop_enable
   * - C4
     - VCM was centred for an ideal 10 uA. The bench's iref source carries 1 Mohm in parallel, which adds 0.7 uA at tt and lifted VCM to 0.267 V, so vc broke its ceiling at the slow corners.
     - margin
     - The strings are centred for the bench's source (VCM 0.25 V at tt, 0.234 V with an ideal 10 uA).
     - trim at ss_cold and ss_hot (codes_valid and vc_v)
