# henqg quadrature LO generator

henqg generates the four LO phases for the I and Q mixers of a 60 GHz level-sensing radar receiver on IHP SG13G2. It covers 57 to 64 GHz. A differential LO enters through npn13G2 emitter followers and is AC-coupled into a two-stage RC polyphase filter. Four npn13G2 emitter followers, AC-coupled and rebiased, drive the mixer LO inputs.

The first filter stage is rsil and cap_cmim. The second stage uses sg13_lv NMOS devices in triode as its resistors, eight separate units a branch, and each gate is fed from the control voltage vc through an rhigh resistor so that the LO swing bootstraps VGS. A replica loop holds 100 mV across one more unit, centred on the filter common mode, while a 4-bit binary mirror sinks a scaled copy of the reference current from it. The code therefore sets the second-stage resistance, and the receiver trims the second-stage pole onto the band at each corner and temperature. An rppd neutralizer from the lagging stage-2 input to each output cancels the gate capacitance that bridges every triode resistor.

```
            vcc 1.5 V                                   vdd 1.2 V
 lo_p ──┐                                          iref ─┐  code[3:0]  en
 lo_n ──┤ lo_driver ──Cc── stage 1 ── stage 2 ──Cc── lo_buffer x4 ── i_p i_n q_p q_n
        │ (2 EF)           rsil+cmim  triode+cmim     (EF, rebiased)   (20 fF each)
        │                      ▲      +rppd neutralizer
        │                  vcm │          ▲ gates via rhigh, vc
        │                  ┌───┴──────────┴───────────────────────┐
        │                  │ replica_loop: loop_bias, replica,    │
        │                  │ code_mirror, opamp_miller            │
        │                  └──────────────────────────────────────┘
```

Every block is drawn and extracted. The macro's rows simulate the core, the driver and the followers from their extraction and the loop's three blocks from their schematics (the loop sets only the DC operating point, and its extraction made the ss_hot trim too slow for CI), with the wiring between the blocks estimated from the floorplan. The core is 51.7 um square, with four-fold rotational symmetry around the replica unit. The driver is 112.5 x 87.6 um and sits left of the core, and each of the four followers (31.8 x 12.7 um) abuts one of the core's output stubs. The op-amp (53.6 x 43.6 um), the code mirror (61.7 x 70.1 um) and the loop bias (108.8 x 80.5 um) have their own configurations with rows on the block alone.

The macro is assembled as a first cut in 332.8 x 144.2 um (47,993 um2), DRC clean and LVS matched, with a LEF abstract that signoff checks. Its own extraction fails phase_imbalance at tt and ss_cold and gain at ss_hot, through its unequal LO output lines and the coupling of the filter's input bars into the I followers, so it is not yet for use, and the rows simulate the blocks with estimated wiring (README, section "Top level").

![Macro layout](henqg_layout.png)

*Macro layout, first cut, rendered by `make layout-plots` from build/gds/henqg.gds. The driver is at the left, the core with its four followers in the middle under the op-amp, and the loop bias with the code mirror over it at the right.*

![Filter core layout](ppf_core_layout.png)

*Filter core layout, rendered by `make layout-plots` from build/gds/ppf_core.gds.*

![Input driver layout](lo_driver_layout.png)

*Input driver layout, rendered by `make layout-plots` from build/gds/lo_driver.gds.*

![Output follower layout](lo_buffer_layout.png)

*Output follower layout, rendered by `make layout-plots` from build/gds/lo_buffer.gds.*

![Op-amp layout](opamp_miller_layout.png)

*Op-amp layout, rendered by `make layout-plots` from build/gds/opamp_miller.gds.*

![Code mirror layout](code_mirror_layout.png)

*Code mirror layout, rendered by `make layout-plots` from build/gds/code_mirror.gds.*

![Loop bias layout](loop_bias_layout.png)

*Loop bias layout, rendered by `make layout-plots` from build/gds/loop_bias.gds.*

## Pins

The order is that of the subcircuit in circuits/henqg.spice.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| lo_p, lo_n | input | vcc | differential LO, biased inside through 290 ohm to vbb, to be driven AC-coupled from 50 ohm differential |
| i_p, i_n, q_p, q_n | output | vcc | quadrature LO, Q lags I by 90 degrees, each loaded by the mixer LO input (20 fF) |
| code0 to code3 | input | vdd | trim code, static CMOS levels, code0 is the LSB |
| en | input | vdd | enable, active high. While low, vc, vcm and vrb sit at vss, the driver's and followers' bias is off, and only iref flows |
| iref | input | vdd | 10 uA +-10% sunk into the pin and returned to vss inside the macro, from a source of at least 1 Mohm output resistance referred to vdd. The pin sits at 0.30 to 0.38 V and keeps drawing with en low |
| vcc | supply | | 1.5 V, followers and their bias |
| vdd | supply | | 1.2 V, replica loop |
| vss | ground | | substrate and both returns |

## Operating conditions

Every row of the specification is judged at these four corners. The supplies are each 5% either way, and the temperature spans -40 to 105 C. Slow is taken cold for headroom and hot for the largest filter RC (rsil rises by 3100 ppm/K), and fast and cold gives the smallest RC.

| Corner | MOS | rsil, rppd, rhigh | cap_cmim | npn13G2 | vdd | vcc | Temperature |
|---|---|---|---|---|---|---|---|
| tt | tt | typical | typical | typical | 1.20 V | 1.500 V | 27 C |
| ss_cold | ss | wcs | wcs | wcs | 1.14 V | 1.425 V | -40 C |
| ss_hot | ss | wcs | wcs | wcs | 1.14 V | 1.425 V | 105 C |
| ff_cold | ff | bcs | bcs | bcs | 1.26 V | 1.575 V | -40 C |

The testbenches apply these conditions, and the results below hold only under them.

- LO from 57 to 64 GHz, from a 50 ohm differential source through 2 pF on each pin, 200 mVpp differential for the transient figures and 100 to 600 mVpp for the drive row.
- 20 fF on each output.
- iref from a 10 uA current source with 1 Mohm to vdd in parallel (0.8 to 0.9 uA more), and from 9 and 11 uA at ss_cold and ss_hot in the iref rows. The control window holds over that range.
- Code and en driven through 1 kohm with static CMOS levels. The code must be one of the valid codes of the corner (see Trim code).
- en high for at least 2 us before the outputs are used (loop_settle row), with the driver and followers waking from en as well.
- A source whose impedance stays low with package inductance is allowed: the real part of each LO pin's impedance is positive from 1 to 200 GHz in both modes (doc/pin_stability.rst).

## Results

A figure comes from one of the runs below, named in the tables by its letter. "Extracted RF path" means the filter core, the input driver and the four output followers from their drawn layouts (capacitance only, no wiring inductance), with the wiring between the blocks estimated (circuits/henqg.spice), not the assembled macro's, and with the loop's blocks as schematic. "Model" means the Verilog-A model of the filter.

| Run | What was run |
|---|---|
| A | `bash .ci/run` in a clean clone with an empty HOME at commit 939dacd on 2026-12-20, which ran `signoff run` on every configuration (extracted RF path, 20 fixed-seed samples a corner where a row has samples). The per-corner figures below are read from that run's folders by `make datasheet-plots`. |
| H | `bash .ci/run` in a clean clone with an empty HOME at commit 72b322c on 2026-12-21, with the loop's blocks drawn and signed off in their own configurations but simulated from their schematics in the macro's rows. Every figure without mismatch equals run A's. The sample rows moved slightly, because the iref diode moved into the code mirror and ngspice draws the mismatch in another order. |
| E | `make budgets COMMIT=939f6a5`, on the second cut, before the driver and the followers were redesigned and drawn ("Gain, mismatch and floor budgets", section "At 939f6a5, the design as drawn"). |
| F | `make crossed` at commit 939f6a5 ("Crossed corners", section "Run"), second cut, no mismatch. |
| G | `signoff sim signoff/henqg.toml trim --corner ff_cold --samples 200 --schematic` at commit fc86c76 ("Mismatch at ff_cold over 200 samples", section "Run"), an earlier design with a schematic core. |

### Specification rows

Rows with samples take the worst of 20 fixed-seed mismatch samples at each of the four corners. Every other row is the worst of the four corners without mismatch. Imbalance is taken at the code that the trim selects at each corner, the one with the best worst-case image rejection from 57 to 64 GHz.

| Row | Condition | Limit | Result | Where | Netlist | Run |
|---|---|---|---|---|---|---|
| phase_imbalance | worst \|I-Q phase - 90\| from 57 to 64 GHz, 20 samples a corner | at most 2.5 deg | 1.752 deg | ff_cold sample 13 | extracted RF path | H |
| amp_imbalance | worst \|I/Q amplitude ratio\| from 57 to 64 GHz, 20 samples a corner | at most 0.5 dB | 0.375 dB | ff_cold sample 13 | extracted RF path | H |
| phase_shift_vs_drive | change of phase imbalance from 100 to 600 mVpp at 60 GHz, code 8 and the selected code, from the large-signal bias | at most 1 deg | 0.162 deg | ss_cold | extracted RF path | A |
| gain | input pins to the weaker differential output at 60 GHz | at least -12 dB | -11.92 dB | ss_hot | extracted RF path | A |
| loop_phase_margin | replica loop, worst over the regulating codes | at least 55 deg | 73.2 deg | ff_cold | extracted RF path | A |
| vrt_phase_margin | VRT holder, worst over the same codes | at least 55 deg | 93.8 deg | ss_cold | extracted RF path | A |
| loop_settle | from en rising, the RF path waking too, until a filter device stays within 1% of its final resistance | at most 2 us | 0.952 us | ss_hot | extracted RF path | A |
| bias_startup | from supplies and iref up (1 us ramps, en tied high) until a filter device stays within 1% | at most 2 us | 0.833 us | ss_hot | extracted RF path | A |
| power | both supplies, 60 GHz, 200 mVpp drive, at tt | at most 45 mW | 41.16 mW | tt | extracted RF path | A |
| idle_power | both supplies 3 us after en falls, iref's own source included | at most 50 uW | 13.84 uW | ff_cold | extracted RF path | A |
| quadrature_typical | 60 GHz transient, 200 mVpp through 50 ohm, amplitude imbalance at tt | at most 0.5 dB | 0.0017 dB | tt | extracted RF path | A |
| quadrature_corners | the same transient at every corner | at most 0.5 dB | 0.0495 dB | ff_cold | extracted RF path | A |
| follower_overshoot | output follower step into 20 fF, 0 to 100 pH of base wiring | at most 10 % | 0 % | every corner | driver and follower extracted | A |
| pin_resistance_diff | least real part of the differential LO pin impedance from 1 to 200 GHz | at least 1 ohm | 17.9 ohm | ff_cold | extracted RF path | A |
| pin_resistance_cm | least real part of each LO pin's common-mode impedance from 1 to 200 GHz | at least 1 ohm | 6.05 ohm | ff_cold | extracted RF path | A |
| iref rows | phase, amplitude, gain and regulation at ss_cold and ss_hot with iref at 9 and 11 uA | as the rows above | 0.891 deg, 0.124 dB, -11.91 dB, no code missing | ss_hot | extracted RF path | A |
| model_agreement | \|model - transistors\| amplitude imbalance at 60 GHz | at most 0.15 dB | 0.021 dB | ff_cold | model against extracted RF path | A |
| tuning_low (stretch) | lowest centre frequency over the codes | at most 55 GHz | 50.84 GHz | ff_cold | model | A |
| tuning_high (stretch) | highest centre frequency over the codes | at least 68 GHz | 65.52 GHz, missed | ss_hot | model | A |
| image_rejection_mc (stretch) | worst image rejection over 200 mismatch runs, 57 to 64 GHz | at least 30 dB | 36.29 dB | ff_cold | model | A |

Every binding row is met in runs A and H, on the blocks with estimated wiring, and of the stretch rows only tuning_high is missed. The filter core's own configuration (signoff/ppf_core.toml) is DRC clean and LVS matched, and its rows stay open because its bench simulates the loop's blocks from their schematics (README, Results). The configurations of the driver, the follower, the op-amp, the code mirror and the loop bias pass in run H (README, Results).

### Per corner without mismatch

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| selected code | 8 | 10 | 12 | 4 |
| gain at 60 GHz, .ac (dB) | -10.00 | -10.46 | -11.92 | -9.11 |
| worst image rejection, 57 to 64 GHz (dB) | 54.1 | 54.8 | 41.2 | 41.3 |
| phase imbalance, .ac, 57 to 64 GHz (deg) | 0.225 | 0.210 | 0.708 | 0.971 |
| amplitude imbalance, .ac, 57 to 64 GHz (dB) | 0.016 | 0.020 | 0.132 | 0.136 |
| amplitude imbalance, 60 GHz transient (dB) | 0.0017 | 0.0048 | 0.0492 | 0.0495 |
| phase imbalance, 60 GHz transient (deg) | 0.219 | 0.214 | 0.216 | 0.564 |
| least driver emitter current at 600 mVpp, share of its mean | 0.34 | 0.16 | 0.43 | 0.25 |
| power, both supplies, 200 mVpp drive (mW) | 41.16 | 27.50 | 34.26 | 49.37 |
| least real part of the pin impedance, differential / common mode (ohm) | 21.1 / 6.7 | 25.1 / 8.1 | 24.9 / 7.8 | 17.9 / 6.0 |
| return loss from 57 to 64 GHz against 100 ohm differential (dB) | 1.77 | 2.18 | 2.32 | 1.50 |

- The gain row is judged at 60 GHz. At ss_hot the gain falls with frequency and crosses -12 dB just above 60 GHz, reaching -12.6 dB at 64 GHz.
- With mismatch the gain at ss_hot ranges from -12.11 to -11.81 dB over the 20 samples of run A. The gain row is judged without mismatch, and its margin at ss_hot is 0.08 dB.
- The power row is set at tt only. At ff_cold the macro draws 49.4 mW, almost all of it from vcc in the driver and followers.
- The LO pins are poorly matched to 100 ohm, because their input is mostly capacitive. They are stable from any passive source (doc/pin_stability.rst).

## Trim code

The loop regulates at a code when vc stays 50 mV under vdd and the replica source sits within 1 mV of where the loop holds it in that sample. A code outside that range may rail the loop, so the receiver must set a code from the range that is valid at its corner. The trim selects the code with the best worst-case image rejection from 57 to 64 GHz among the valid codes. The code is a static pin, and the on-chip imbalance detector that will search for it at start-up is a later block.

| Corner | Selected code | At an end | Valid codes | Valid in every sample | Selected code over 20 samples |
|---|---|---|---|---|---|
| tt | 8 | no | 0 to 15 | 0 to 15 | 4 to 14 |
| ss_cold | 10 | no | 0 to 15 | 0 to 13 | 6 to 15 |
| ss_hot | 12 | no | 0 to 15 | 0 to 13 | 9 to 15 |
| ff_cold | 4 | no | 0 to 15 | 0 to 15 | 0 to 7 |

All figures are from run A. With iref at 11 uA and 1 Mohm beside it, code 15 no longer regulates at the slow corners, and the selected code with two either side still does (iref rows).

## Supply current

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| power with en high, 200 mVpp drive (mW) | 41.16 | 27.50 | 34.26 | 49.37 |
| power with en low, both supplies (uW) | 13.10 | 12.28 | 12.50 | 13.84 |

The idle figures are read from the end of a 3 us transient after en falls (run A), with code 8 and the LO source at rest, because ngspice replaces a failed operating point with a transient one without an error. They include iref's own source and its 1 Mohm, which make almost all of them. The vcc side prints as 0.0000 mW, under 0.1 uW, at every corner. The bench fails unless every bias and loop node ends within 2 mV of the power-down operating point. The four LO outputs are the exception: with the follower and its sink both off they keep their charge (0.61 V at ff_cold after 3 us), which the bench prints and does not judge.

## Curves

The plots are made by `make datasheet-plots`, which runs doc/plots.py on the folder that a signoff run or sim left. Each plot names its run at its lower edge. The plots below come from run A, apart from the 200-sample plot.

![Imbalance against frequency](imbalance.png)

*Amplitude ratio and phase error against frequency at the selected code of each corner, no mismatch (run A).*

![Gain against frequency](gain.png)

*Gain from the input pins to the weaker differential output at the selected code, no mismatch (run A).*

![Image rejection against code](image_rejection_vs_code.png)

*Worst image rejection from 57 to 64 GHz against code. The bold lines are the corners without mismatch and the faint lines the 20 samples of each corner. A star marks the selected code (run A).*

![Mismatch histograms](mismatch_20.png)

*Worst amplitude and phase imbalance at each sample's own selected code, 20 samples a corner, stacked by corner (run A).*

![Mismatch at ff_cold over 200 samples](mismatch_ff_cold_200.png)

*The same at ff_cold over 200 samples (run G, schematic core at commit fc86c76). Every sample meets both rows, with 1.37 deg and 0.247 dB worst.*

## Budgets

We took the gain and mismatch of the whole macro apart at tt (code 8) and ss_hot (code 12) in run E, on the second cut, before the driver and the followers were redesigned and drawn. The gain notes of the third cut (design failures, gain with the RF path drawn) say where the redesign moved it. That run simulates the schematic core, which lacks the drawn wiring that the neutralizer is sized against, so its shares differ a little from the extracted figures above. The drawn wiring costs 1.4 dB of gain at tt and 1.3 dB at ss_hot against it.

Gain, idealizing one element after another (dB):

| Element | tt, code 8 | ss_hot, code 12 |
|---|---|---|
| driver | -1.48 | -2.46 |
| coupling capacitor | -0.54 | -0.42 |
| stage 1 | -0.13 | -0.15 |
| unit junctions | -0.75 | -0.84 |
| stage 2, bridge and neutralizer | -2.77 | -2.55 |
| output load (followers' input) | -2.80 | -3.50 |
| output follower | -0.09 | -0.49 |
| ideal two-stage filter that remains | +0.39 | -0.16 |
| total, schematic core | -8.18 | -10.57 |

Mismatch at ss_hot and code 12, one device group at a time over 20 samples:

| Group | Amplitude sigma (dB) | Phase sigma (deg) |
|---|---|---|
| triode units | 0.030 | 0.376 |
| loop | 0.008 | 0.265 |
| output followers | 0.045 | 0.305 |
| C2, neutralizers, stage 1 | 0.005 or less | 0.076 or less |
| driver | 0 | 0 |
| all groups | 0.051 | 0.531 |

- The followers' input and the bridged stage 2 take most of the gain. The followers lose little themselves.
- Phase spreads from the triode units, the followers and the loop in about equal parts. Amplitude spreads from the followers and the units.
- The driver's mismatch reaches the filter as common mode and cancels in each differential output.
- Area would pay first at the triode units for phase, at the gain cost of their larger bridge, and at the follower sinks for amplitude.

## Crossed corners

The locked corners move MOS, npn13G2 and passives together. Run F moved them apart at five crossings on the second cut (before the driver and followers were redesigned), with the extracted core and no mismatch, and every row judged there was met. These are not sign-off corners, and the crossings have not been run on the third cut.

| Crossing | MOS, hbt | res, cap | Temperature, vdd | Code | At an end | Gain (dB) | Image rejection (dB) | Phase (deg) | Amplitude (dB) |
|---|---|---|---|---|---|---|---|---|---|
| sx_cold | ss, wcs | bcs | -40 C, 1.14 V | 3 | no | -10.21 | 39.9 | 0.82 | 0.175 |
| sx_hot | ss, wcs | bcs | 105 C, 1.14 V | 4 | no | -11.86 | 53.4 | 0.24 | 0.010 |
| fx_cold | ff, bcs | wcs | -40 C, 1.26 V | 12 | no | -8.11 | 54.9 | 0.21 | 0.021 |
| fx_hot | ff, bcs | wcs | 105 C, 1.26 V | 15 | yes | -9.13 | 41.6 | 0.94 | 0.127 |
| ff_hot_low | ff, bcs | bcs | 105 C, 1.14 V | 5 | no | -9.97 | 53.4 | 0.25 | 0.008 |

- Gain at sx_hot (-11.86 dB) is as close to the limit as at the locked ss_hot corner.
- At fx_hot, slow and hot passives put the stage-1 zero lower than at any locked corner, and the trim selects code 15 with image rejection still rising. A mismatch sample there has no code above its best, so this crossing is the margin case of the code range.
- Loop and VRT holder margins stay above 69 and 94 degrees, settling under 0.8 us and start-up under 1.1 us at every crossing.

## Changes from the 28 nm design

henqg takes its topology from "A 55-70GHz Two-Stage Tunable Polyphase Filter with Feedback Control for Quadrature Generation with <2 deg and <0.32 dB Phase/Amplitude Imbalance in 28nm CMOS Process" by Zhang, Taghivand and Rudell. Section II gives the two-stage filter whose second-stage resistors are triode NMOS with a resistor in series with each gate, and the replica loop that sets R from V/(N I). Section IV and Table I give its figures (2 deg and 0.32 dB measured over a 7 GHz band whose centre tunes from 55 to 70 GHz, 3.5 dB insertion loss and 150 ohm in parallel with 18 fF at the input in extracted simulation, 81 uW for the feedback loop and its op-amp). We kept the topology and changed what SG13G2, the radar receiver and the specification forced.

| Item | 28 nm design | henqg | Why |
|---|---|---|---|
| Bridged gate capacitance | not treated | rppd neutralizer (529 ohm) from stage-2 input k+1 to output k | A 130 nm triode device carries far more gate capacitance for the same conductance, and that capacitance bridges each resistor at 60 GHz (bridge ratio 0.20 to 0.28 over corners, 0.17 more from the drawn wiring). It is reactive, so no code removes it. Without neutralization the amplitude row failed at ss_hot and ff_cold before any mismatch (0.69 and 0.90 dB). A capacitor from the opposite phase was tried first. The rppd conductance from the lagging phase cancels the bridge for the image and adds to the wanted output, which raised best-code image rejection at ss_hot from 38.5 to 44.0 dB and gained about 0.5 dB. |
| Overdrive and common mode | triode devices at the 28 nm supply, 100 mV across the replica | VCM near 0.16 V at tt (0.146 to 0.178 V over corners), vc ceiling vdd - 50 mV, unit 1.40 um wide where the first cut had 2.50 um | A unit's parasitics and its bridge ratio scale with its width, which scales with 1/Vov. The low common mode gives the most overdrive that fits a 1.14 V loop supply. The specification asked for VCM near 0.25 V, and the first cut at 0.25 V missed the gain row by up to 3.7 dB. |
| Buffers | linear CMOS buffers on the test chip before and after the filter (Section III) | npn13G2 emitter followers: ten single-emitter devices each driver side behind an rppd pin network, and at each output one two-emitter device with an npn13G2 sink and a 100 ohm rppd base stopper | The specification sets emitter followers at both ends of the filter. The kit draws one 10% area mismatch for a whole npn13G2 whatever its Nx, so the driver is made of separate single-emitter devices. Every fF on a follower's output costs gain at 60 GHz, so its sink is an npn13G2, which puts 4 fF on the output against 10.5 fF for an NMOS sink, and the two-emitter device saves the wiring between two. A capacitively loaded follower has a negative input resistance near 60 GHz, which the stoppers and the pin shunts cover at every corner. |
| Impedance levels | 150 ohm in parallel with 18 fF at the input | R1 68 ohm (rsil), C1 39.0 fF, R2 197 ohm (eight units of 1574 ohm), C2 13.5 fF, both zeros at 60 GHz | The gain row counts the followers' input (about 11 fF a node) as load. R2 near three times R1 keeps stage 2 from loading stage 1. R1 is as low as the driver can carry 600 mVpp into it at every corner within the power row. Raising R2 instead gains nothing, because C2 shrinks against fixed loads. |
| Gate resistor | 2 kohm poly in series with each gate | 20 kohm rhigh | The resistor keeps the gate bootstrapped from 57 GHz up, and its value is chosen against the drive row (100 to 600 mVpp). |
| Control | three cascoded replicas, external control current of 55 to 90 uA, V_RBIAS of 100 mV | one replica unit at 100 mV from an rppd string centred on VCM, VRT held by a flipped voltage follower, a 4-bit binary mirror with a base leg of N0 = 16 LSB sinking I_unit (16 + code) | The code is a pin driven by the receiver's registers. The 100 mV and the replica current both come from iref, so R2 depends neither on the absolute iref nor on vdd. rsil drifts by 3100 ppm/K, so the stage-1 zero moves from 38.5 GHz (ss_hot) to 97.7 GHz (ff_cold) and stage 2 is retrimmed against it. N0 = 16 spreads the codes over rppd and cap_cmim tolerance, op-amp offset and replica error, where 32 left too little range at ss_hot. |
| Mirror reference and start-up | not described | the iref diode closes over a cascode that holds its drain at VRB, with a weak start-up device from vdd | VRB sits under the mirror's saturation voltage at ss_hot, so the reference drain must sit at the legs' own voltage to keep the ratio. The cascoded bias has a state with no current, which the start-up device leaves (bias_startup row). |
| Enable | not described | en low pulls vc, vcm and vrb to vss, switches the loop's copies off, and turns the driver's and followers' bias off through sg13_hv headers driven by a level shifter at vcc | A level-sensing radar duty-cycles its front end, so the macro must draw next to nothing between measurements (under 50 uW with en low, iref's own source included). The level shifter swings the header gates over the rating of sg13_lv devices, so it and the headers are thick-oxide devices. |
| Units and layout | not described (an L-compensated filter layout, Section IV) | eight separate units a branch, pinwheel core around the replica | The kit draws L once per instance, so separate units average their draws (copies made with m share one). The four branches are rotations of one drawn branch. |
| Supplies and power | 1.8 V op-amp supply, 81 uW for the loop and its op-amp | 1.5 V followers and 1.2 V loop, about 41 mW at tt | The figures are not comparable. The 28 nm figure leaves out the buffers, while almost all of henqg's power is in its driver and followers. |

## Verilog-A model

model/ppf.va models both filter stages for system simulation (module henqg_ppf, ports inp, inn, out0 to out3 and the stage-2 inputs b0 to b3 for probing). It compiles with OpenVAF and runs in ngspice from `pre_osdi`. The model bench fits it at each corner from block benches through the corner's own header and netlist, so every parameter below comes from a simulation at that corner. Figures are from run A.

| Parameter group | Fitted from |
|---|---|
| R1, C1, C2, the neutralizer and the string unit, with their temperature laws | the passives at -40, 27 and 105 C |
| loop error, G = (16 + code) m / (6 R_string) (1 + e0 + e1 (code - 8)) | the replica loop at every code (replica current over VRT - rs) |
| unit ratio of its 60 GHz conductance at VCM to the replica's DC conductance, gate bridge, junctions | one unit as the core's netlist draws it, with its gate resistor and gate wiring, at each code's bias |
| large-signal factor of the unit (common mode with the gate following, and swing across) | the same unit at DC over 200 mV of common mode and 150 mV across |
| driver as R with a series L and C behind its open-circuit gain, followers' input as G and C | the driver and one follower from 57 to 64 GHz |
| wiring between the named nets of the core, by class | the capacitors of the core's netlist |
| branch mismatch sigmas | 100 separate instances of each device under the kit's mismatch models |

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| transistors' selected code | 8 | 10 | 12 | 4 |
| amplitude imbalance at 60 GHz, model (dB) | +0.003 | +0.005 | +0.035 | +0.074 |
| amplitude imbalance at 60 GHz, transistors (dB) | -0.001 | +0.001 | +0.043 | +0.053 |
| model_agreement, their difference (dB) | 0.004 | 0.004 | 0.008 | 0.021 |
| worst image rejection in band without mismatch, model / transistors (dB) | 55.2 / 54.1 | 55.7 / 54.7 | 41.5 / 41.2 | 40.8 / 41.3 |
| centre of the tuned stage at code 0 (GHz) | 42.97 | 38.48 | 36.73 | 50.84 |
| centre of the tuned stage at code 15 (GHz) | 76.13 | 69.18 | 65.52 | 89.01 |
| worst image rejection over 200 mismatch runs (dB) | 41.4 | 41.0 | 37.0 | 36.3 |
| loop error at code 8 against the ideal ratio | -5.8 % | +1.5 % | -2.8 % | -8.8 % |
| sigma of one unit's conductance | 4.5 % | 4.7 % | 3.6 % | 5.2 % |

- model_agreement is met at every corner, with 0.021 dB worst at ff_cold against 0.15 dB. On the schematic core the model agrees within 0.004 dB and 0.04 deg at every corner, which shows that the residual on the extracted core is in the wiring classes.
- The centre is where the image rejection of the tuned stage peaks (image sequence at the outputs over that at the stage-2 inputs). The whole filter has a second peak at the fixed stage-1 zero. tuning_low is met at every corner (50.84 GHz worst, ff_cold). tuning_high, a stretch row, is missed at ss_hot, where code 15 reaches 65.5 GHz against 68 GHz. The code range sits high at ss_hot (selected code 12), and a wider range would take a fifth code bit or a coarser step.
- image_rejection_mc, a stretch row, is met with 36.3 dB worst (ff_cold) against 30 dB. The model's mismatch holds the filter's devices only, so it reads high against the whole macro, whose followers and loop add about as much phase spread again (Budgets).

![Tuning curve](tuning.png)

*Centre of the tuned stage against code at each corner, from `make sweep-tuning` on the second cut (doc/tuning.rst names its run).*

The drive sweep from 50 to 800 mVpp (`make sweep-drive`, doc/drive_sweep.rst) runs the model in transient at the selected code of each corner, and was last run on the second cut. The model's phase error moved by less than 0.1 deg from 100 to 600 mVpp at every corner, against 0.53 deg on the transistors of that cut at ff_cold, measured then from the small-signal operating point. Measured from the large-signal bias, the same transistors shifted by 0.31 deg at ff_cold (doc/settled_bias.rst), and those of the third cut shift by 0.16 deg at most (phase_shift_vs_drive, run A).

![Drive sweep](drive_sweep.png)

*I-Q phase error at 60 GHz against drive, model (doc/drive_sweep.rst names its run).*
