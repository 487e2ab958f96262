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

Review of the first cut
-----------------------

The first whole macro was read block by block with its bench logs at every corner, and the plan's second cut was worked through its device tables. These are the cases found, with what the second cut did about each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Gain missed at every corner (-13.2 dB at tt, -15.7 dB at ss_hot). The budget had no line for the followers' input or the units' junctions.
     - blocks
     - Second cut: unit width 2.50 to 1.40 um at VCM 0.165 V, R1 100 to 68 ohm, driver sinks on rppd, and an rppd neutralizer in place of the capacitor. Each change's share is in the third gain attempt of the failure notes.
     - gain row at every corner, the gain budget (budgets note), the failure notes
   * - S2
     - The overdrive alone leaves ss_hot near -13.4 dB.
     - blocks
     - All changes made together. With the other changes in place, going back to a 2.50 um unit costs 1.1 dB at ss_hot and 1.1 dB at tt in a development run, R1 of 100 ohm 0.5 dB, the capacitor neutralizer 0.5 dB and the rsil-referenced driver 0.3 dB.
     - gain row at ss_hot
   * - S3
     - The trim and loop_stb judged regulation against vdd - 0.1 V while the sizing moved to vdd - 50 mV.
     - blocks
     - One ceiling, henqg.fixture.VC_HEADROOM = 50 mV, imported by design/size.py and used by the trim and loop_stb. At 105 C the op-amp's weak-inversion output source loses its gain about 75 mV under vdd, so the sizing window is the lower of that ceiling and vdd - 2.3 kT/q (review item V6 below).
     - trim at ss_hot and ss_cold (codes_valid, code_high), loop_stb codes_regulating
   * - S4
     - The width search started at 2.0 um and could not reach the planned width, and the triode table was centred on the old VCM.
     - judged falsely
     - The search starts at 0.60 um in 40 nm steps and refuses a sizing whose first width passes. The triode table spans VCM from 0.10 to 0.25 V and the sizing reads it at each corner's own VCM, which follows rppd (0.161 V at tt, 0.178 V at ss_hot, 0.146 V at ff_cold).
     - make sizes output, unit test of the common-mode axis
   * - S5
     - Mismatch gains little from the overdrive, and another group carries most of the amplitude spread.
     - margin
     - The kit draws one area mismatch of 10% for a whole npn13G2 whatever its Nx. The output followers and the driver carried most of the amplitude spread. Each follower is now two single-emitter devices at 0.9 mA and each driver side ten. With every library mismatched, the worst of 12 samples at ss_hot fell from 0.38 dB (one three-emitter follower) to 0.15 dB in a development run. The device-group tables are in the budgets note.
     - trim with 20 samples at every corner, the mismatch budget, 200 samples at ff_cold
   * - S6
     - VRB under the code mirror's saturation voltage at ss_hot would change the mirror ratio.
     - margin
     - The iref diode closes over a cascode whose source holds its drain at VRB, with the cascode gate from a matched diode on a copy of the string. The units are 2u/4u so the iref pin leaves the cascode its headroom. A development operating point put the reference drain within 2 mV of VRB at every corner.
     - trim code and end flag at every corner with samples
   * - S7
     - ss_hot sat 3 dB under the two-stage floor (38.5 dB of image rejection at its best code).
     - margin
     - The capacitor neutralizer from the opposite phase leaves an amplitude error that grows where stage 1 is far off its zero. An rppd conductance from the lagging input cancels the bridge for the image and adds to the wanted output. Best-code image rejection at ss_hot with no mismatch went from 38.5 dB to 44.0 dB, and to 41.5 dB with the capacitor put back into the second cut (development run).
     - trim at ss_hot with --samples 0, the floor table of the budgets note
   * - S8
     - The follower's stability against base wiring inductance was unshown.
     - margin
     - The follower bench steps 0, 25, 50 and 100 pH in series with the base and reports the worst overshoot. No corner overshoots at 100 pH. The margin is a factor of 1.5: with the final follower, ff_cold rings by 8% at 150 pH and oscillates at 200 pH in a development run.
     - follower bench (follower_overshoot at every corner)
   * - S9
     - The driver's rsil-referenced bias fell to two thirds at ss_hot.
     - margin
     - The sink reference is (vcc - VGS) over rppd. The driver carries 8.5 mA a side at tt, 6.7 mA at ss_hot, 6.3 mA at ss_cold and 10.6 mA at ff_cold. A quarter more current at ss_hot gained only 0.2 dB, so the driver's loss is its output impedance, not its bias.
     - gain row, linearity (least driver emitter current)

Review of the changes beyond the second cut
-------------------------------------------

Development runs led to five changes that the plan did not have: VCM below the plan's 0.20 V floor, a wider op-amp output source with a tighter sizing window at 105 C, an rppd neutralizer from the lagging phase, the mirror reference held at VRB, and driver sinks on rppd. They were reviewed with only the requirements, the plan and a description of the change. The review found these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - With rppd-referenced sinks the least bias against R1 moved from ff_cold to ss_cold, where 150 mV peak per emitter asks 1.07 to 1.12 times the bias.
     - margin
     - None. The linearity bench at ss_cold (600 mVpp) gives a least emitter current of 11.7% of the mean, above the 10% that the plan set, and a phase shift of 0.42 deg against the 1 deg limit.
     - linearity at ss_cold (driver_min_ratio)
   * - V2
     - With 4u/2u mirror units the iref pin sat at 0.22 V at ss_hot, which left the cascode in triode and the reference drain 12 mV under VRB.
     - margin
     - Units changed to 2u/4u, the same area. The iref pin now sits at 0.30 to 0.38 V and the reference drain within 2 mV of VRB at every corner.
     - development operating point at the four corners, trim at every corner
   * - V3
     - The cascode gate comes from strings that the cascoded copy feeds, so the bias has a state with no current, and no bench started it from zero.
     - blocks
     - A weak start-up device from vdd to the cascode gate, gated by the iref pin, which rises toward vdd while nothing conducts and sits 0.3 V under the cascode gate in operation. A power-up run with the device removed stayed at zero current.
     - loop_enable power-up run (bias_startup row at every corner)
   * - V4
     - The replica held six string units of 11 uA, 110 mV at tt, not the 100 mV stated.
     - none
     - The string unit is now 1.51 kohm, so six units hold 100 mV at tt (105 mV measured, 98 to 112 mV over corners), and the mirror LSB is 3 of 12 units so R2 stays near 200 ohm.
     - development operating point of VRT - VRB at the four corners
   * - V5
     - The neutralizer's sizing rule was misquoted in the review request.
     - none
     - design/size.py sets g = r G2 / 1.1 with r the middle of the corners' bridge ratio. The factor 1.1 is from trims at ss_hot and ff_cold, because the rppd and its units' junctions add their own share.
     - make sizes output
   * - V6
     - Replica mismatch moves the needed vc by about 10 mV, so the top code at ss_hot can drop out in a sample.
     - margin
     - None beyond the window. The trim prints code_high in each sample, and the datasheet takes the valid range from the worst sample.
     - trim at ss_hot with 20 samples (code_high 14 to 15)

Changes while drawing the core
------------------------------

The extracted core first cost 3 dB of gain (failure notes, third gain attempt). These changes followed, each checked against the case it could open.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - Id
     - Change and the case checked
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The four output feeds were dropped. With en low every unit is off, which is why the outputs once had feeds.
     - none
     - Each output reaches VCM through its rppd neutralizer and the input feed of the lagging branch, so the operating point with en low still converges.
     - loop_enable (operating point with en low, idle current)
   * - D2
     - The units' inner diffusion now goes to the stage-2 output. The replica keeps its old orientation, and a triode device is symmetric at DC.
     - none
     - The schematic names the output as each unit's drain, so LVS checks the orientation.
     - ppf_core lvs, trim at every corner
   * - D3
     - The follower's stopper fell from 65 to 57 ohm and its coupling rose to 0.6 pF, which leaves less margin against base inductance.
     - margin
     - None. At ff_cold it rings by 8% with 150 pH and oscillates with 200 pH in a development run, against the 100 pH that the row covers.
     - follower bench (0 to 100 pH at every corner)
   * - D4
     - The extracted core renames its inner nets, so the enable bench's probe, whose gate followed the gate of one filter unit, was left floating and the operating point failed.
     - blocks (false fail)
     - The probe's gate follows vc, which every filter gate follows through its rhigh.
     - loop_enable on the extracted core
   * - D5
     - The b to out coupling inside the drawn units (2.3 fF a branch) adds to the gate bridge, which the neutralizer was sized for alone (review finding L2).
     - blocks amplitude at ss_hot
     - design/size.py adds the extracted coupling to the bridge before it sizes the neutralizer (529 ohm at tt). At ss_hot the best-code amplitude error is 0.12 dB with it and 0.29 dB without.
     - core bench and trim at every corner on the extracted core

The model and the benches
-------------------------

The Verilog-A model, its fit and the bench decks were checked against the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - A model fitted from the very circuit it is compared with tracks most slips, so model_agreement cannot catch a slip that every block bench also sees.
     - none
     - The model takes the filter's conductance from the replica loop and the unit's own AC over DC ratio, which is the design's premise that the replica equals a filter unit. A slip against that premise (a replica of another length) moves the transistors and not the model.
     - planted fault replica_long (model_agreement at every corner)
   * - M2
     - The schematic unit (two fingers in one device) carries 19% less gate bridge than the two single-finger devices that the extraction gives, and the wiring on a unit's gate follows the LO. A model fitted from a schematic unit missed the extracted core by 0.12 dB at ff_cold.
     - blocks (false fail)
     - The unit bench takes one unit as the core's netlist draws it, with its gate resistor and every capacitor on its gate net. Wiring between named nets goes to the model's wiring classes, and the input's wiring straight to the outputs is kept.
     - model bench at every corner (failure notes, model fit)
   * - M3
     - The model's mismatch holds the filter's devices only. The followers' and the loop's shares (0.305 and 0.265 deg of the 0.531 deg phase sigma at ss_hot) are left out, so image_rejection_mc reads high against the transistors.
     - margin
     - None. The row is a stretch row of the filter, and the transistor rows with 20 samples a corner judge the whole macro.
     - model bench (irr_min_db), trim with 20 samples
   * - M4
     - The model's drive sweep holds the units' large-signal conductance but a linear driver and no followers. It gives 0.06 deg of shift from 100 to 600 mVpp at ff_cold against the transistors' 0.53 deg.
     - none
     - The drive row is judged on transistors (linearity bench). The record says what the model leaves out.
     - make sweep-drive (doc/drive_sweep.rst)
   * - M5
     - en low switches only the loop. The driver and the output followers stay biased from vcc, so the macro draws nearly its full power while disabled (27 to 50 mW over corners).
     - none
     - The receiver gates vcc to idle the LO path. en defines the filter's state while the loop is off, which is what the specification asks of it.
     - idle bench (datasheet, Supply current)

Review of the finished macro and the third cut
----------------------------------------------

The finished macro was read again block by block with its operating points at every corner, and the change that answers it (the RF path made stable and drawn, a power-down mode) was worked through with short decks on the kit's corner libraries. These are the cases found, with what the third cut did about each. Cases R6 to R8 (the core's rows waiting for the loop's layout, facts typed in several places, and the main command writing committed files) belong to the drawing of the loop and the assembly of the macro, which come next.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The kit's cap_cmim carries no plate parasitic, so the undrawn driver and followers put none of their Metal5 plates on the filter. Counted at the kit's Magic coefficients, the plates and the 0.6 pF follower coupling took gain at ss_hot from -11.84 to about -12.7 dB.
     - blocks
     - The driver and the followers are drawn and simulated from their extraction in every row of the macro. The driver's plate sits on its emitter, the follower coupling is 0.2 pF with its plate on the filter output, and the gain this costs was found again in the driver and the followers (doc/failures.rst, gain with the RF path drawn).
     - gain row with the driver, the core and the followers extracted
   * - R2
     - The driver's followers, loaded by the filter, gave the LO pins a negative differential resistance from 27 to 82 GHz at ff_cold, and the macro oscillated from a 5 ohm, 0.6 nH source. The driver's comment claimed stability whatever the package adds.
     - blocks (product hazard)
     - Each pin has a 290 ohm rppd shunt to vbb and a 17 ohm rppd stopper, which do not grow at ss_hot. The comment now states what the network covers.
     - pin_resistance_diff and pin_resistance_cm (macro), the driver's own pins row, kicks from 5 ohm and 0.1 to 1 nH (doc/pin_stability.rst)
   * - T1
     - The pins also went negative in common mode (42 to 120 GHz at ff_cold with the plates counted), which a differential check cannot see, and a differential shunt does nothing there.
     - blocks (product hazard)
     - The shunt acts on each pin, and the rows judge each pin's common-mode impedance as well as the differential one.
     - pin_resistance_cm at every corner, common-mode kicks (doc/pin_stability.rst)
   * - T2
     - Turning the driver's capacitors gains nothing, because 1.35 pF is 2 ohm at 60 GHz. The plates' fix alone leaves ss_hot near -12.7 dB.
     - blocks
     - Development runs found where the RF path loses gain to capacitance: the driver's sinks (0.48 dB at ss_hot), the follower's NMOS sink (1.25 dB) and the rsil stoppers that double at ss_hot. The driver has 40 um sinks and a mostly PTAT reference, the follower an npn13G2 sink and an rppd stopper. Each attempt is recorded with its figures.
     - gain row, doc/failures.rst
   * - R3
     - VCM and vc follow the absolute iref (about 23 mV per uA at ss_hot). At 11 uA with 1 Mohm beside it, codes 14 and 15 stopped regulating at ss_hot.
     - margin
     - iref is specified as 10 uA +-10% from at least 1 Mohm. design/size.py checks the window at the top of that range with the source resistance's current (11.8 uA), which widens the units from 1.40 to 1.44 um.
     - iref_phase_imbalance, iref_amp_imbalance, iref_gain and iref_regulation at ss_cold and ss_hot with 9 and 11 uA, make sizes output
   * - T3
     - Centring the strings on 10 uA alone would not hold the window over 9 to 11 uA, because the sizing puts vc as high as the window allows at the centre current.
     - margin
     - As R3, the check is made at the top of the range, with the pin's voltage at each corner taken from the trim's operating point.
     - iref_regulation
   * - R4
     - The drive row was measured 0.6 ns after the small-signal operating point, while the filter's common mode settles through its 70 kohm feeds in about 90 ns. At ff_cold, code 4, 600 mVpp, the window sat 4.2 mV above VCM, worth 0.27 deg of the 0.528 deg signed off.
     - blocks (judged in the wrong state)
     - Each drive transient is run twice. The second run starts the filter's nodes and vc where the first shows they settle, and must bring the common mode and vc within 0.2 mV, or the bench fails. The enable probe follows the filter's own common mode.
     - linearity and typical at every corner (doc/settled_bias.rst), loop_enable
   * - T4
     - Simulating the settling would take about 26 minutes a corner.
     - margin (CI time)
     - The charged run reaches the bias in one extra 0.6 ns run. The longest run is now linearity at ss_cold, 259 s against 107 s before.
     - CI wall time
   * - R5
     - en switched only the loop, so the macro drew 38 mW at tt and 50 mW at ff_cold while disabled.
     - product gap
     - en low now switches the driver's sink reference and the followers' bias off through sg13_hv headers driven by a level shifter at vcc, and the loop's mirror copies and strings off in the vdd domain. iref's own source keeps flowing.
     - idle_power at every corner, loop_settle and bias_startup with the RF path waking from en
   * - T5
     - NMOS pull-downs alone would leave 2.5 mA at ff_cold, because the reference resistors conduct into them, and a series NMOS at the bottom would let the sink gate float toward vcc.
     - margin
     - PMOS headers of sg13_hv at the top of each vcc reference, with a cross-coupled level shifter that draws no static current, and pull-downs on the gates they leave.
     - idle_power, the driver's enable bench
   * - F1
     - While en is low the output followers' emitters (the macro's LO outputs) have no driven path: the follower and its sink are both off, so the node rests near vss through junction leakage alone.
     - none
     - None in this cut. An output keeps the charge it had when en fell (0.61 V at ff_cold after 3 us). A pull-down on each output needs an enable line into every follower and costs gain at 0.085 dB/fF, and the mixer input that the pin drives is idle with the macro. It is taken up when the followers are placed at the macro's edge.
     - idle bench (output_rest_mv, printed and not judged)
   * - F2
     - The extracted driver merges its ten followers a side and numbers them anew, so the drive bench's emitter-current probe on a named device read nothing and the bench crashed.
     - blocks (false fail)
     - The bench finds one follower of each side in the netlist by its nodes, with unit tests on a schematic and an extracted netlist.
     - linearity (driver_min_ratio), tests/test_templates.py

The loop drawn and the fourth cut
---------------------------------

The review of the finished macro left three cases for the fourth cut. Drawing the loop changed the plan in two places, the iref diode's block and the way every bench reaches its operating point, and each change was worked through against the case it could open.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - The core's four rows stood pending, first as 'tool:' rows and then as parts not built, because the core's bench holds the loop's blocks and signoff judges a row of kind analog only on the extraction of every cell of its bench.
     - blocks (judged falsely)
     - The op-amp, the code mirror and the loop bias are drawn, each with its own configuration and rows on the block alone. Listed in the core's configuration with the other three, they made its rows extracted, but the trim at ss_hot then cost too much CI time (case L3), so the core's and the macro's configurations simulate the loop from its schematics for now, and the core's four rows stay pending with that reason.
     - signoff run on signoff/ppf_core.toml, signoff/opamp_miller.toml, signoff/code_mirror.toml and signoff/loop_bias.toml
   * - R8
     - ``make typical`` rebuilt the device tables and rewrote circuits/sizes.inc and the layout pictures before it simulated.
     - costs upkeep
     - ``make layout`` writes only build/gds, ``make layout-plots`` renders the pictures, and typical, corners, model, pex and signoff read the committed sizes. ``make check-sizes`` (part of ``make test``) sizes into build/ and fails when the committed file does not follow from the tables.
     - make check-sizes in CI; ``make typical`` in the clean clone of 72b322c after its CI run took 3 min 14 s and left git status clean
   * - L1
     - The iref diode sat in the loop bias while the legs it sets sat in the code mirror, so the two could not be drawn from one interleaved unit, and their ratio would carry the gradient between two blocks.
     - margin (trim range)
     - The diode moved into the code mirror, with its drain a port (ref_drain) that the cascode in the loop bias holds at VRB. The netlist is the same circuit, and loop_stb at tt gave 73.5 deg and 98.6 deg before and after the move. A ratio error scales the replica current only, which the code trims.
     - the mirror's ratio row (signoff/code_mirror.toml), iref_regulation
   * - L2
     - Every code of the trim and of loop_stb solved its operating point from scratch with dynamic gmin stepping (about 500 iterations), and the drawn blocks, which carry each unit as its own device, made loop_stb at tt take 5 minutes. A start point could in principle steer the solver to another operating point, such as the bias loop's state with no current.
     - margin (CI time)
     - The first code is solved from scratch, and the other codes start from its node voltages as a .nodeset, with the code pins, their inverters and the mirror legs' gates set to the code's levels. The nodeset is released after the first solution, so the result is a solved operating point. At ss_cold with two samples the figures agreed within the solver's tolerance (vc within 0.2 mV) and the trim took 2.0 min against 6.0 min. loop_stb also alters its injection sources in place, where alterparam made ngspice parse the netlist again for each of its four runs, and gave identical loop-gain data.
     - trim, loop_stb, the fingerprint check of every sample (each code of one sample must draw the same vcc current)
   * - L3
     - With the loop drawn the macro carries about 680 devices against 324 (the mirror's 105 units and 48 dummies, the loop bias's unit arrays), and an operating point at ss_hot needs dynamic gmin stepping (about 740 iterations) for every code, from scratch or from a .nodeset of the solved point, even with the internal nodes of every device set and with itl1 raised to 1000. At 27 C the same start converges in 16 iterations. A trim at ss_hot took about 12 minutes a sample on a loaded machine.
     - margin (CI time)
     - The trim runs the sixteen codes of a sample in one ngspice process (setting each code by altering its sources), which removes fifteen netlist parses a sample and gave the same figures at ss_cold with two samples (1.9 min against 2.7 min). At ss_hot a start from scratch steps gmin in fewer iterations than a start from the solved point, so the trim and loop_stb drop the start when a run with it stepped gmin; a trim at ss_hot then took 2.2 min against 5.5 min with the loop as schematic, with the same figures. With the loop extracted it still took about 4 minutes a sample, so the macro's and the core's configurations keep the loop as schematic. The cause at ss_hot is not found: the solver does not converge directly even from the solved point with every internal node set, with itl1 at 1000, with rshunt at 1e9 ohm, with gmin at 1e-10 or with gear integration, and the kit's npn13G2 reports a NaN in its self-heating temperature limit while it iterates. At 27 C the same start converges in 16 iterations.
     - CI wall time
   * - A2
     - The LO outputs were given no wire load in the macro's rows. A trim at ss_hot with 25.5 fF on each output in place of 20 fF gives -12.475 dB against -11.925 dB, so the followers lose about 0.1 dB a femtofarad of output wire, and the gain row has 0.08 dB of margin.
     - blocks (gain once the rows take the macro's extraction)
     - None yet. Each follower's output must be its pin at the macro's edge with well under a femtofarad of wire, or the gain must be found elsewhere first.
     - signoff sim signoff/henqg.toml trim --corner ss_hot with the loads raised, a development run
   * - A1
     - The loop column beyond the out3 follower gives q_p and q_n more output wire than i_p and i_n. With the input bars' coupling into the I followers, the macro's own extraction fails phase_imbalance at tt and ss_cold.
     - blocks (phase_imbalance and gain on the assembled macro)
     - None yet. The assembled macro and its LEF are not for use, and the rows keep the blocks' extraction with the estimated wiring.
     - signoff extract design/macro.toml henqg (wiring by net); the macro's rows once they simulate it
