Gain, mismatch and floor budgets
================================

The second cut runs the triode units at VCM 0.165 V (tt) with a 1.40 um unit width, stage 1 at R1 = 68 ohm, an rppd neutralizer from the lagging stage-2 input to each output, and driver sinks referenced to rppd. We took three budgets of the whole macro to see where its gain goes, which devices set its mismatch, and what holds image rejection at ss_hot below the two-stage floor (cases S1, S5 and S7 of "Design review of the henqg plan", section "Review of the first cut").

Run
---

Every figure in the next three sections comes from one run::

    make budgets COMMIT=3295238

on 2026-12-20 at 09:45 UTC. It ran design/budgets.py against the circuits of commit 3295238, whose circuits/sizes.inc header reads R1 68 ohm (rsil 1 x 8.60 um), C1 39.01 fF, R2 199 ohm from 8 units of 1594 ohm, C2 13.31 fF, unit width 1.40 um, neutralizer 903 ohm (rppd 2 x 6.75 um), gate rhigh 0.5 x 6.08 um and feeds 0.5 x 21.52 um. The circuits moved on twice while we worked (27b4963 and 373cbd1), so the run took its circuits from the commit. Without COMMIT the target reads the working tree and fails when a circuit changes during the run. The last section compares a run at 373cbd1.

Each entry is an ngspice .ac run of the whole macro from 57 to 64 GHz (15 points) in the trim's surroundings (50 ohm differential source, 20 fF loads, iref and code pins) with the kit's models at the corner. The script first repeats the trim's search without mismatch over all 16 codes and takes its rule for a code that counts. It selected code 8 at tt (-8.98 dB) and code 12 at ss_hot (-11.40 dB, 42.26 dB image rejection, 0.051 dB, 0.87 deg), which are the trim's codes and figures. The tables are written to build/budgets/3295238, and the decks and logs of every entry to build/work/budgets/3295238 under the record, case and code or seed that the text names.

Gain budget
-----------

Gain is taken from the input pins to the weaker differential output at 60 GHz, so the pins' own loading does not enter it. We idealized one element at a time in the order of the table, each on top of the ones before, and the last run leaves an ideal two-stage RC filter. Each entry is the gain lost to that element, so the entries and the ideal filter add up to the total by construction. A nodal solution of the ideal R and C left in that last netlist gives the same remainder to within 0.01 dB (0.38 dB at tt, -0.17 dB at ss_hot). The junctions come before the rest of stage 2 because an ideal resistor in place of a unit would take its junctions with it.

.. list-table::
   :header-rows: 1

   * - Idealized
     - How
   * - driver
     - input followers, their sinks and base stoppers replaced by a unity VCVS from each pin into the same coupling capacitor
   * - coupling capacitor
     - the 1.35 pF cap_cmim replaced by an ideal 1 nF
   * - stage 1
     - R1, C1 and the rhigh feeds as ideal R and C of their kit values at the corner (ohms at DC, farads at 60 GHz)
   * - unit junctions
     - filter units given near-zero source and drain areas (1e-18 m2, 1 nm perimeter)
   * - stage 2, bridge and neutralizer
     - each unit an ideal resistor equal to its operating-point channel resistance at the code, the neutralizers removed, C2 ideal
   * - output load
     - each output follower driven from an ideal copy of its core output, and the 2 fF wire loads removed
   * - output follower
     - each output follower replaced by a unity VCVS into the 20 fF load

The "alone" columns idealize each element by itself on the as-built macro. They do not add up, because the elements interact, and are given to show how much the order matters.

.. list-table:: Gain from the input pins to the weaker output at 60 GHz (dB), records gain/tt and gain/ss_hot
   :header-rows: 1

   * - Element
     - tt, code 8
     - tt alone
     - ss_hot, code 12
     - ss_hot alone
   * - driver
     - -1.48
     - -1.48
     - -2.47
     - -2.47
   * - coupling capacitor
     - -0.54
     - -0.33
     - -0.42
     - -0.20
   * - stage 1
     - -0.36
     - -0.37
     - -0.34
     - -0.34
   * - unit junctions
     - -1.03
     - -1.01
     - -1.05
     - -1.02
   * - stage 2, bridge and neutralizer
     - -2.32
     - -3.26
     - -2.05
     - -2.98
   * - output load
     - -3.46
     - -2.59
     - -4.20
     - -3.20
   * - output follower
     - -0.18
     - -2.30
     - -0.69
     - -3.47
   * - ideal two-stage filter
     - +0.38
     -
     - -0.17
     -
   * - total
     - -8.98
     -
     - -11.40
     -

The entries are rounded, so a column may miss its total by 0.01 dB.

- The followers' input is the largest single loss, 3.5 dB at tt and 4.2 dB at ss_hot in the successive order and 2.6 to 3.2 dB alone. The plan counted about 2 dB for it.
- The driver still costs 2.5 dB at ss_hot with its sinks on rppd, against 1.5 dB at tt.
- The bridge with its neutralizer and the units' junctions together cost 3.1 to 3.4 dB.
- The second cut dropped the 3 fF estimated wire loads that the first cut carried on each of the eight core nodes, and the core's extraction is not yet in the signoff configuration. Adding the first cut's loads back costs 0.81 dB at tt and 0.74 dB at ss_hot (record gain, case wire-loads), which would put ss_hot at -12.14 dB, under the -12 dB limit. The gain margin at ss_hot must be judged on the extracted core.

Mismatch budget
---------------

We mismatched one device group at a time at ss_hot with the code held at 12, the code the trim selects there without mismatch, so the loop's share includes a detuning that the trim would partly remove. Each group ran the same 20 seeds (1 to 20). The script loads the kit's mismatch libraries and adds renamed copies of the mismatch subcircuits (sg13_lv_nmos, sg13_lv_pmos, rsil, rhigh, rppd, cap_cmim, npn13G2), written under build/budgets. Every device in the netlist points at a copy, and mm_ok switches its deviation on or off. A kit device with mm_ok=0 changes the draws of every device after it, so the copies always draw and scale the deviation by mm_ok instead. A group then sees in every sample exactly the draws it sees in the all-groups run. The script stops unless these checks pass:

- all groups on gives the kit's own mismatch result at seeds 1 and 2,
- every group off gives the nominal result,
- seeds 1 and 2 differ for every group, judged on gain as well as imbalance. The driver moves the gain (sigma 0.042 dB) but not the imbalance, because its mismatch reaches the filter as common mode, which cancels in each differential output.

.. list-table:: Groups
   :header-rows: 1

   * - Group
     - Devices
   * - triode units
     - the 32 filter units and the replica, each with its gate rhigh
   * - C2
     - the four stage-2 cap_cmim
   * - neutralizers
     - the four rppd neutralizers
   * - stage 1
     - R1, C1 and the rhigh common-mode feeds
   * - loop
     - op-amp, code mirror and loop bias
   * - followers
     - the four output followers (coupling, rebias, stopper, npn13G2, sink) and their bias in lo_driver
   * - driver
     - the rest of lo_driver

Amplitude and phase imbalance are the worst over 57 to 64 GHz at code 12. Sigma is the standard deviation over the 20 samples of the worst-case shift from the unmismatched run (0.051 dB and 0.867 deg), and worst of 20 is the largest imbalance itself, as the signoff rows take it.

.. list-table:: Mismatch at ss_hot, code 12, 20 samples a group, record mismatch
   :header-rows: 1

   * - Mismatched
     - Amplitude sigma (dB)
     - Amplitude worst (dB)
     - Phase sigma (deg)
     - Phase worst (deg)
   * - triode units
     - 0.041
     - 0.192
     - 0.329
     - 1.34
   * - C2
     - 0.008
     - 0.068
     - 0.062
     - 0.97
   * - neutralizers
     - 0.001
     - 0.054
     - 0.027
     - 0.93
   * - stage 1
     - 0.000
     - 0.052
     - 0.006
     - 0.88
   * - loop
     - 0.006
     - 0.062
     - 0.215
     - 1.19
   * - followers
     - 0.191
     - 0.451
     - 0.339
     - 1.59
   * - driver
     - 0.000
     - 0.051
     - 0.000
     - 0.87
   * - root-sum-square of the groups
     - 0.195
     -
     - 0.523
     -
   * - all groups together
     - 0.192
     - 0.431
     - 0.499
     - 1.60
   * - follower transistors only
     - 0.190
     - 0.463
     - 0.266
     - 1.61
   * - follower sinks and their bias only
     - 0.021
     - 0.092
     - 0.130
     - 1.13
   * - follower coupling, stopper and rebias only
     - 0.004
     - 0.062
     - 0.103
     - 1.03
   * - unit transistors only
     - 0.041
     - 0.193
     - 0.329
     - 1.34
   * - unit gate resistors only
     - 0.001
     - 0.052
     - 0.004
     - 0.88

The groups add as independent terms. Their root-sum-square is within 2% (amplitude) and 5% (phase) of the all-groups sigma, and sample by sample the sum of the group shifts at 60 GHz matches the all-groups shift to 0.003 dB and 0.02 deg rms. The worst image rejection of the 20 all-groups samples is 31.4 dB.

Where area would pay:

- Amplitude is the followers', and within them the npn13G2's. They carry 0.191 of the 0.192 dB sigma, so every other group together adds less than 0.05 dB in quadrature. The kit's npn13G2 mismatch is one area factor with a 10% sigma for the whole device, whatever its Nx, so a larger emitter buys nothing. Separate devices in parallel do pay, because each draws its own factor.
- Phase is shared by the unit transistors (0.33 deg), the follower transistors (0.27 deg), the loop at a fixed code (0.22 deg) and the follower sinks (0.13 deg). Only the units and the sinks scale with area. Four times the unit area would roughly halve the units' share and take the root-sum-square from 0.52 to about 0.44 deg, but the unit junctions and bridge already cost 3.1 to 3.4 dB of gain and would grow with the width. Four times the sink area would take only about 0.01 deg off.
- C2, the neutralizers, stage 1, the gate resistors and the driver are already negligible, and area spent there would not show.

Against the limits, the all-groups worst of 20 at a fixed code is 0.431 dB of 0.5 dB and 1.60 deg of 2.5 deg, so amplitude is the tight one and it belongs to the follower transistors.

The kit's resistor mismatch draws its terms as gauss(1, 1), so the resistor samples are centred above the nominal value, not on it. The offset is common to every resistor of a type and hardly moves the imbalance, but a sample is not a spread around the nominal run.

ss_hot floor
------------

Without mismatch, the best code at ss_hot gave 38.5 dB of image rejection in the first cut and gives 42.26 dB now. Following case S7, we idealized one element at a time on the as-built macro (not successively), each time taking the best code from 10 to 15 by the trim's rule, and ran the first cut's circuits (commit 5e00525) the same way. The ideal resistors and capacitors take the kit's values at ss_hot, and a stronger or weaker neutralizer scales the ideal element's conductance or capacitance.

.. list-table:: Best worst-case image rejection over 57 to 64 GHz at ss_hot, codes 10 to 15, record floor
   :header-rows: 1

   * - Idealized alone
     - Second cut code
     - Second cut (dB)
     - First cut code
     - First cut (dB)
   * - nothing (as built)
     - 12
     - 42.26
     - 12
     - 38.50
   * - output followers (unity VCVS)
     - 12
     - 42.26
     - 12
     - 38.50
   * - driver
     - 12
     - 42.26
     - 12
     - 38.50
   * - neutralizer (ideal R, first cut ideal C)
     - 12
     - 42.06
     - 12
     - 38.50
   * - unit junctions
     - 12
     - 42.26
     - 12
     - 38.50
   * - C2 (ideal capacitor)
     - 12
     - 42.26
     - 12
     - 38.49
   * - rhigh feeds
     - 12
     - 42.26
     - 12
     - 38.50
   * - rhigh gate resistors
     - 12
     - 41.78
     - 11
     - 41.56
   * - all seven above
     - 12
     - 41.67
     - 11
     - 41.54
   * - stage 1 (R1, C1, feeds)
     - 12
     - 42.26
     - 12
     - 38.51
   * - stage 2 (units as ideal R, C2 ideal, no neutralizer)
     - 11
     - 44.08
     - 11
     - 42.75
   * - neutralizer 25% stronger
     - 11
     - 41.64
     - 13
     - 32.82
   * - neutralizer 20% weaker
     - 12
     - 41.38
     - 11
     - 43.78
   * - core wire loads (second cut: first cut's added, first cut: removed)
     - 12
     - 42.26
     - 12
     - 38.50

The stage-1 zero at ss_hot is 39.1 GHz from the kit's R1 (94.9 ohm) and C1 (42.9 fF) at that corner, 39.0 GHz in the first cut. With that zero, the ideal RC polyphase formula (image ratio (f - fz)/(f + fz) per stage) gives a two-stage floor of 44.31 dB with the stage-2 zero free at 60.9 GHz. The nodal ideal filter with each code's own R2 gives 44.1 dB at code 11 in the second cut and 42.8 dB in the first cut, because the codes fall differently around the best R2.

- Nothing outside stage 2 limits ss_hot. Followers, driver, junctions, feeds, C2 and the whole of stage 1 move it by 0.01 dB at most, because a shunt load on a node does not move the zeros of an RC polyphase stage. The same holds for the core wire loads. The neutralizer as an ideal resistor loses 0.2 dB, since its size was trimmed with its own parasitics in place.
- With stage 2 ideal, the macro reaches 44.08 dB at code 11, the ideal filter at that code. The 1.8 dB between that and 42.26 dB is the bridged gate capacitance that the neutralizer leaves. The neutralizer is at its best strength, since 25% stronger and 20% weaker both lose 0.6 to 0.9 dB. We read the remainder as the bridge's rise with frequency, which the flat conductance of an rppd neutralizer cancels at one frequency only, but we have not separated it further.
- The gate resistors are part of the bridge at 60 GHz. Making them ideal changes the gate's shunt to ground and so the bridge that the neutralizer must match, which costs 0.5 dB in the second cut and gains 3.1 dB in the first.
- The first cut's 38.5 dB came from a neutralizer too strong for the bridge at ss_hot. Its capacitor was sized to the tt bridge of eight units, and 20% less of it gives 43.78 dB. The second cut's neutralizer was set from trims at ss_hot and ff_cold on the whole circuit, which is what moved the floor to 42.26 dB. A further 0.2 dB is lost to the code step (44.08 dB at code 11 against the 44.31 dB floor).

The floor at ss_hot can therefore rise only by a neutralizer that tracks the bridge over frequency or by a smaller bridge, not by work on the followers, the driver or stage 1.

At 373cbd1
----------

The followers and driver were since split into separate single-emitter npn13G2 devices (two per output follower, ten per driver side), and the output follower runs two emitters at 0.9 mA behind a 0.4 pF coupling capacitor. We ran ``make budgets`` on the working tree at 373cbd1 with its circuits as committed, on 2026-12-20 at 09:51 UTC (build/budgets/worktree). The trim's search again selected code 8 at tt and code 12 at ss_hot.

.. list-table:: 3295238 against 373cbd1
   :header-rows: 1

   * - Figure
     - 3295238
     - 373cbd1
   * - gain, tt and ss_hot (dB)
     - -8.98, -11.40
     - -8.50, -10.81
   * - output load entry, tt and ss_hot (dB)
     - -3.46, -4.20
     - -2.88, -3.58
   * - gain at ss_hot with the first cut's core wire loads (dB)
     - -12.14
     - -11.58
   * - amplitude sigma, all groups, followers, triode units (dB)
     - 0.192, 0.191, 0.041
     - 0.059, 0.046, 0.046
   * - phase sigma, all groups, followers, triode units (deg)
     - 0.499, 0.339, 0.329
     - 0.468, 0.172, 0.423
   * - worst of 20, amplitude and phase (dB, deg)
     - 0.431, 1.60
     - 0.154, 1.61
   * - ss_hot image rejection as built (dB, code)
     - 42.26, 12
     - 44.04, 12
   * - ss_hot image rejection with stage 2 ideal (dB, code)
     - 44.08, 11
     - 42.14, 12

- The split and the lighter follower took the followers' amplitude sigma down by a factor of four, and the worst amplitude of 20 from 0.431 to 0.154 dB.
- The triode units now lead phase (0.42 of 0.47 deg) and share amplitude with the followers. Area at the units is the remaining lever for phase, at the gain cost given above. Within the followers the transistors (0.034 dB) and the sinks (0.023 dB, 0.15 deg) remain, the first for more separate devices and the second for area.
- ss_hot now sits at 44.04 dB, within 0.3 dB of the 44.31 dB floor. With stage 2 ideal the same codes give only 42.14 dB, so the ideal R2 of every code now falls away from the best one. We read this as the bridge moving the effective R2 by about one code, which at 373cbd1 happens to bring code 12 close to the best R2. The floor at ss_hot is then set by where the codes fall, and it will move with any change to the loop's strings or mirror.

At 939f6a5, the design as drawn
-------------------------------

``make budgets COMMIT=939f6a5`` (2026-12-20 12:16 UTC) reran the three records on the design that CI signs off, with the units drained into the outputs, no output feeds, the 0.6 pF follower coupling and 57 ohm stopper, and the neutralizer (529 ohm) sized for the gate bridge plus the 2.3 fF of b to out wiring that the drawn core adds. The script simulates the schematic core, which has none of that wiring, so its neutralizer is too strong there. At ss_hot the schematic core gives 37.5 dB of image rejection and 0.23 dB of amplitude error at code 12, while the extracted core in the trim gives 41.5 dB and 0.12 dB (``signoff sim signoff/henqg.toml trim --samples 0``, the same day). The gain and mismatch shares below are read with that in mind.

.. list-table::
   :header-rows: 1

   * - Entry
     - tt, code 8
     - ss_hot, code 12
   * - driver
     - -1.48 dB
     - -2.46 dB
   * - coupling capacitor
     - -0.54 dB
     - -0.42 dB
   * - stage 1
     - -0.13 dB
     - -0.15 dB
   * - unit junctions
     - -0.75 dB
     - -0.84 dB
   * - stage 2, bridge and neutralizer
     - -2.77 dB
     - -2.55 dB
   * - output load (followers' input)
     - -2.80 dB
     - -3.50 dB
   * - output follower
     - -0.09 dB
     - -0.49 dB
   * - ideal two-stage filter that remains
     - +0.39 dB
     - -0.16 dB
   * - total, schematic core
     - -8.18 dB
     - -10.57 dB

The extracted core gives -9.56 dB at tt and -11.84 dB at ss_hot in the clean-clone run, so the drawn wiring costs 1.4 dB at tt and 1.3 dB at ss_hot.

.. list-table::
   :header-rows: 1

   * - Mismatched at ss_hot, code 12
     - Amplitude sigma
     - Phase sigma
   * - triode units
     - 0.030 dB
     - 0.376 deg
   * - loop
     - 0.008 dB
     - 0.265 deg
   * - followers
     - 0.045 dB
     - 0.305 deg
   * - C2, neutralizers, stage 1
     - 0.005 dB or less
     - 0.076 deg or less
   * - driver
     - 0
     - 0
   * - all groups
     - 0.051 dB
     - 0.531 deg

- Phase now spreads from the triode units, the followers and the loop in about equal parts, and amplitude from the followers and the units. Within the followers, the transistors and the current sinks with their bias share it (0.042 and 0.028 dB).
- Area would pay first at the triode units for phase, at the gain cost of their bridge, and at the follower sinks for amplitude, at no gain cost.
