# henqg

henqg is a 57 to 64 GHz quadrature LO generator macro on IHP SG13G2 for the receiver of a 60 GHz level-sensing radar. A differential LO enters through npn13G2 emitter followers, is AC-coupled into a two-stage RC polyphase filter, and leaves as four phases through npn13G2 emitter followers that drive the mixer LO inputs. The second filter stage is made of sg13_lv NMOS devices in triode whose gates are fed through rhigh resistors, so the LO swing bootstraps VGS. A replica loop holds 100 mV across one unit device centred on the filter common mode, and a 4-bit binary mirror scales the reference current into it, so the code trims the second-stage pole onto the band at every corner. The topology follows the 28 nm feedback-controlled filter of Zhang, Taghivand and Rudell ("A 55-70GHz Two-Stage Tunable Polyphase Filter with Feedback Control for Quadrature Generation", Section II), moved to this process with rppd neutralizers against the bridged gate capacitance and emitter followers in place of the CMOS buffers.

```
            vcc 1.5 V                                   vdd 1.2 V
 lo_p ──┐                                          iref ─┐  code[3:0]  en
 lo_n ──┤ lo_driver ──Cc── stage 1 ── stage 2 ──Cc── lo_buffer x4 ── i_p i_n q_p q_n
        │ (2 EF)           rsil+cmim  triode+cmim     (EF, rebiased)   (20 fF each)
        │                      ▲      +rppd neutralizer
        │                  vcm │          ▲ gates via rhigh, vc
        │                  ┌───┴──────────┴───────────────────────┐
        │                  │ replica_loop: loop_bias (rppd string,│
        │                  │ VRT holder) ─ replica ─ code_mirror  │
        │                  │ opamp_miller (PMOS in, Miller)       │
        │                  └──────────────────────────────────────┘
```

## Results

The tables are spec/table.md of `signoff run` on each configuration, from `bash .ci/run` in a clean clone of commit 72b322c with an empty HOME and a read-only copy of the shared folder beside it, on 2026-12-21. "Extracted RF path" means the filter core, the input driver and the four output followers from their drawn layouts (capacitance only), with the wiring between the blocks estimated (circuits/henqg.spice), not the assembled macro's, and with the loop's blocks (op-amp, code mirror, loop bias) from their schematics, which signoff labels "on the schematic". The loop's blocks are drawn and pass their own configurations, and they stay schematic in these two configurations for CI time only (doc/design_review.rst, case L3). Rows with samples take the worst of 20 fixed-seed mismatch samples at each of the four corners (tt, ss_cold, ss_hot, ff_cold), and every other row is the worst of the four corners.

signoff/henqg.toml (kind models):

| Row | What | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| phase_imbalance | worst \|I-Q phase - 90\| from 57 to 64 GHz at the selected code, 20 samples a corner | at most 2.5 deg | 1.752 | ff_cold sample 13 | extracted RF path | met |
| amp_imbalance | worst \|I/Q amplitude ratio\| from 57 to 64 GHz at the selected code, 20 samples a corner | at most 0.5 dB | 0.3748 | ff_cold sample 13 | extracted RF path | met |
| phase_shift_vs_drive | change of phase imbalance from 100 to 600 mVpp at 60 GHz, code 8 and the selected code, from the large-signal bias | at most 1 deg | 0.1616 | ss_cold | extracted RF path | met |
| gain | input pins to the weaker differential output at 60 GHz, selected code | at least -12 dB | -11.924 | ss_hot | extracted RF path | met |
| loop_phase_margin | replica loop, worst over the regulating codes | at least 55 deg | 73.2 | ff_cold | extracted RF path | met |
| vrt_phase_margin | VRT holder, worst over the same codes | at least 55 deg | 93.77 | ss_cold | extracted RF path | met |
| loop_settle | from en rising, with the RF path waking too, until a filter device stays within 1% of its final resistance | at most 2 us | 0.9524 | ss_hot | extracted RF path | met |
| power | both supplies, 60 GHz 200 mVpp drive | at most 45 mW | 41.159 | tt | extracted RF path | met |
| model_agreement | \|model - transistors\| amplitude imbalance at 60 GHz, the transistors' selected code | at most 0.15 dB | 0.0209 | ff_cold | model against extracted RF path | met |
| quadrature_typical | 60 GHz transient, 200 mVpp through 50 ohm, selected code | at most 0.5 dB | 0.0017 | tt | extracted RF path | met |
| quadrature_corners | the same transient at every corner | at most 0.5 dB | 0.0495 | ff_cold | extracted RF path | met |
| tuning_low | lowest centre frequency over the codes (stretch) | at most 55 GHz | 50.84 | ff_cold | model | met |
| tuning_high | highest centre frequency over the codes (stretch) | at least 68 GHz | 65.52 | ss_hot | model | missed, stretch |
| image_rejection_mc | worst image rejection over 200 mismatch runs (stretch) | at least 30 dB | 36.29 | ff_cold | model | met |
| follower_overshoot | output follower step overshoot, 0 to 100 pH of base wiring | at most 10 % | 0 | every corner | driver and follower extracted | met |
| pin_resistance_diff | least real part of the differential LO pin impedance, 1 to 200 GHz | at least 1 ohm | 17.917 | ff_cold | extracted RF path | met |
| pin_resistance_cm | least real part of each LO pin's common-mode impedance, 1 to 200 GHz | at least 1 ohm | 6.0488 | ff_cold | extracted RF path | met |
| iref_phase_imbalance | phase_imbalance with iref at 9 and 11 uA, ss_cold and ss_hot | at most 2.5 deg | 0.8909 | ss_hot, 11 uA | extracted RF path | met |
| iref_amp_imbalance | amp_imbalance with iref at 9 and 11 uA | at most 0.5 dB | 0.1237 | ss_hot, 9 uA | extracted RF path | met |
| iref_gain | gain with iref at 9 and 11 uA | at least -12 dB | -11.905 | ss_hot, 9 uA | extracted RF path | met |
| iref_regulation | codes within two of the selected one at which the loop does not regulate, 9 and 11 uA | at most 0 | 0 | both slow corners | extracted RF path | met |
| idle_power | both supplies 3 us after en falls, iref's own source included | at most 50 uW | 13.84 | ff_cold | extracted RF path | met |
| bias_startup | from supplies and iref up until a filter device is within 1% of its resistance | at most 2 us | 0.8334 | ss_hot | extracted RF path | met |

Every binding row is met with each block's own extraction and the estimated wiring between them. The assembled macro's own extraction fails phase_imbalance at tt and ss_cold and gain at ss_hot (signoff/pending, macro_extracted). Gain is the row with the least margin, 0.08 dB at ss_hot, and with mismatch it ranges from -12.11 to -11.81 dB over the 20 samples at ss_hot (the row is judged without mismatch, as the specification sets it). Of the stretch rows, which gate nothing, tuning_high is missed: at ss_hot the selected code is 12 and code 15 centres the tuned stage at 65.5 GHz, so a range reaching 68 GHz there would take a fifth code bit or a coarser step. doc/failures.rst records how the gain row was kept with the RF path drawn.

The sample figures differ from the third cut's (1.721 deg and 0.3771 dB) only because the iref diode moved into the code mirror, which changes the order in which ngspice draws the mismatch; every figure without mismatch is unchanged.

signoff/lo_driver.toml (kind analog), DRC clean, LVS matched and extracted (9858 um2, 352 fF of wiring):

| Row | What | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| pin_resistance | driver into kit devices equal to the filter input, least real part of the differential and of each pin's common-mode impedance from 1 to 200 GHz | at least 1 ohm | 6.7017 | ff_cold | extracted driver | met |

signoff/lo_buffer.toml (kind analog), DRC clean, LVS matched and extracted (403 um2, 12.9 fF of wiring):

| Row | What | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| step_overshoot | drawn follower into 20 fF, 10 mV step from 150 ohm and 40 fF, overshoot of the settled step, worst over 0 to 100 pH of base wiring | at most 10 % | 0 | every corner | extracted follower | met |

signoff/opamp_miller.toml (kind analog), DRC clean, LVS matched and extracted (2336 um2, 227 fF of wiring):

| Row | What | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| open_loop_gain | drawn op-amp into the loop's load on vc, inputs at 0.10 and 0.13 V, vc from 0.82 V to the sizing ceiling | at least 30 dB | 35.80 | ss_hot | extracted op-amp | met |
| phase_margin | the same op-amp as a follower into that load, the same four operating points | at least 55 deg | 65.12 | ff_cold | extracted op-amp | met |

signoff/code_mirror.toml (kind analog), DRC clean, LVS matched and extracted (4324 um2, 451 fF of wiring):

| Row | What | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| mirror_ratio_error | 11 uA into the diode, its drain and the output held at 0.10 and 0.13 V, worst error of the output over the ideal 3 (16 + code) / 12 over the sixteen codes | at most 0.5 % | 0.176 | ss_hot | extracted mirror | met |

signoff/loop_bias.toml (kind analog), DRC clean, LVS matched and extracted (8764 um2, 432 fF of wiring):

| Row | What | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| replica_centring | from 10 uA and 1 Mohm with the replica's 44 to 84 uA drawn from vrt, worst error of (VRT - VCM) - (VCM - VRB) over the codes | at most 10 mV | 7.33 | ff_cold | extracted loop bias | met |

signoff/ppf_core.toml (kind analog): DRC clean and LVS matched for the core, the driver and the follower, and extracted, with its planted layout fault caught. Its bench simulates the loop's blocks from their schematics (case L3 of doc/design_review.rst), so signoff holds its rows open ("met on the schematic") and they stand on the pending list with that reason. It ends SIGNOFF OPEN.

| Row | What | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| core_amp_imbalance | worst \|I/Q amplitude ratio\| from 57 to 64 GHz at the selected code | at most 0.5 dB | 0.1362 | ff_cold | extracted RF path | met, pending (loop as schematic) |
| core_phase_imbalance | the same phase, 20 samples a corner | at most 2.5 deg | 1.752 | ff_cold sample 13 | extracted RF path | met, pending (loop as schematic) |
| core_amp_imbalance_mc | the same amplitude, 20 samples a corner | at most 0.5 dB | 0.3748 | ff_cold sample 13 | extracted RF path | met, pending (loop as schematic) |
| core_gain | input pins to the weaker differential output at 60 GHz | at least -12 dB | -11.924 | ss_hot | extracted RF path | met, pending (loop as schematic) |

The five block configurations end SIGNOFF PASS, signoff/henqg.toml ends SIGNOFF PASS with its two planted faults caught, and `make macro` passes DRC, LVS and LEF on the assembled macro. The run took 45 minutes on 8 cores: the macro's rows 25 minutes and its faults 3, the core's rows 10 and its fault 3, the five blocks under a minute each, the macro's checks 2, tables, sizes and layout about 3.

## Layout

Every block is drawn, each by a short gdstk script in layout/ from the kit's cells (PCells drawn one at a time by KLayout through layout/devices.py, and the npn13G2 fixed cell of sg13g2_pr.gds), with helpers shared in layout/kit.py. `make layout` writes build/gds/BLOCK.gds for each, and `make layout-plots` renders doc/BLOCK_layout.png. Every block has its own configuration of kind analog (signoff/NAME.toml) that checks DRC and LVS and simulates its own rows on the extracted block, and the macro's configuration simulates the core, the driver and the followers from their extraction. The loop's three blocks are simulated from their schematics there and in the core's configuration, because with their extraction (about 680 devices against 324) a trim at ss_hot takes about 4 minutes a sample against about 2, which CI cannot carry yet (doc/design_review.rst, case L3). The rows simulate the blocks, not the assembled top level, so circuits/henqg.spice still carries estimated wire loads between them.

### Filter core

The filter core is drawn by layout/ppf_core.py with gdstk, and `make layout` writes build/gds/ppf_core.gds and doc/ppf_core_layout.png. Every kit device comes from its own PCell, drawn alone by KLayout (layout/devices.py), and the script reads circuits/sizes.inc on every run. The four branches form a pinwheel around a square hole, and each branch is branch 0 turned by a multiple of 90 degrees, wiring included. A branch is a strip along one side of the hole, with a corner square at the strip's end.

- The eight triode units of a branch sit in one row at 1.6 um pitch, each gate resistor straight above its unit and the vc ring over the resistor heads.
- The units' inner diffusions share a 0.21 um Metal1 strap under the row, which is the output node, so the output carries the smaller junction. The outer diffusions rise over the gate strap to a 0.2 um Metal2 line above the row, which is the stage-2 input. The two buses run more than 1 um apart on different levels.
- The rings, the common-mode feeds and R1 lie between the row and the hole. The feeds carry their vcm heads into the corner square.
- Each corner square holds C2 and C1 of the lagging branch and the neutralizer of its own branch, at the ends of the buses. The output port leaves the C2 plate for the outer edge on Metal5, and the inputs rise from the C1 top plates to TopMetal2 bars around the core.
- The replica unit sits in the hole, and its vc spoke crosses the row of branch 0 through a gap between units.

The core is 51.7 um square. `signoff extract signoff/ppf_core.toml ppf_core` gives 6.1 fF of wiring on each output node and 10.9 fF on each stage-2 input, equal over the four branches within 0.05 fF. Of this, 2.3 fF lies between the input and output of the same branch, mostly within the units, and design/size.py adds it to the gate bridge when it sizes the neutralizer.

| Port | Drawn as | Label layer |
|---|---|---|
| inp, inn | TopMetal2 bars outside the core | TopMetal2 |
| out0 to out3 | a stub from each C2 plate to the outer edge of its corner square | Metal5 |
| vc, vcm, vss | rings around the hole | Metal2 |
| vrt, rs | drain and source stubs of the replica | Metal2 |

The planted layout fault (tests/faults/ppf_core_out2_detour.patch) sends out2 to its port through a loop of about 110 um of 3 um wide Metal1. DRC and LVS accept it, and the 20 fF that it adds to out2 alone must fail core_amp_imbalance.

### Input driver

layout/lo_driver.py draws the driver in 112.5 x 87.6 um. The two sides are mirror images about the horizontal axis. Each side's ten single-emitter followers stand in two rows that share one base line, with the 40 um sink beside them and the 30 um coupling capacitor at the right edge, its Metal5 plate on the emitter. The bias column on the left holds the PTAT sink reference, the level shifter and the sg13_hv headers, and the followers' bias with its npn13G2 diode. The outputs leave the top plates on TopMetal2 at the height of the core's input bars. `signoff extract signoff/lo_driver.toml lo_driver` gives 29 fF on each emitter (the Metal5 plate included), 9.1 fF on each base line and 6.5 fF on each output.

### Output follower

layout/lo_buffer.py draws one follower in 31.8 x 12.7 um, and the macro uses the same cell four times. The 0.2 pF coupling capacitor sits at the left edge with its Metal5 plate as the input, so a core output stub lands on it directly. Its top plate reaches the rppd stopper through TopMetal1 and a via stack, and the two-emitter follower and the npn13G2 sink share the row to the right, with the output bar on Metal2 above the base strap.

### Op-amp

layout/opamp_miller.py draws the op-amp in 53.6 x 43.6 um, vdd along the top edge and vss along the bottom. The four 10 uA PMOS bias units (the reference, the tail and the two output sources) are copies of one cell in a row under vdd on one gate line. The input pair is four 10 um halves in ABBA with a dummy at each end, in its own well on the tail, and the two loads are four 4 um devices in ABBA with dummies. The 1 pF Miller capacitor sits over the output sources, whose drains rise into its bottom plate (out), and the zero resistor lies between the loads and the pair. stage1, pbias, tail and mirror are labelled, so the testbenches find them in the extraction.

### Code mirror

layout/code_mirror.py draws the mirror in 61.7 x 70.1 um. Its 105 units (the iref diode of 12, the base leg of 48 and the bit legs of 3, 6, 12 and 24) form one array seven across and fifteen high inside a ring of 48 dummies, placed in pairs about the centre so that each group's centroid lies on the array's centre across and within 0.07 um of it up and down. The diode's units are spread through the array. Gate lines run on Metal2 in the channels between row pairs and join on Metal3 spines at the left, the drains on Metal3 spines at the right. Each bit's inverter, pass and off devices stand in a strip on the left.

### Loop bias

layout/loop_bias.py draws the loop bias in 108.8 x 80.5 um. Its 30 rppd string units lie side by side in one row with a dummy at each end, the VRT string, the VCM and VRB string and the cascode-gate string in turn. The six 16u/4u PMOS mirror units stand side by side on one gate strap under vdd, the three cascodes and the four 8u/2u devices each together in the NMOS row, and the 2u/4u copies and sinks in an array of four rows by net. The 2.4 pF and 1 pF capacitors fill the right-hand column. Every inner net that the idle bench reads is labelled.

### Floorplan

The driver sits left of the core with a 15 um channel between them, in which the follower of out1 stands. Each driver output crosses the channel on TopMetal2 to its input bar, and each follower's coupling plate abuts its core output stub. circuits/henqg.spice carries the wire loads that this floorplan gives, 1.0 fF on each filter input and 0.11 fF on each output, beside the loop's estimated wiring, until the rows simulate the drawn top level.

### Top level

layout/henqg.py places the six blocks on that floorplan and draws the wires between them as named straight segments, in 332.8 x 144.2 um (47,993 um2). The loop bias stands right of the out3 follower with its ports toward the core, the code mirror above it, and the op-amp over the core, so that its output drops about 9 um onto the vc ring. Supply and bias buses run on Metal4 along the top and bottom edges, and every pin is labelled at the edge (lo_p and lo_n on TopMetal2 at the left, the LO outputs on Metal3 at the top and bottom, the code, en and iref pins at the top, the supplies on Metal4 at the left). Block cells take their block's name as a prefix, because each block's script names its own kit devices. `make macro` draws it and runs DRC and LVS on it through the development configuration design/macro.toml, against circuits/henqg.spice without its estimated loads.

This is a first cut, and the macro's rows still simulate the blocks' own extraction with the estimated wiring. Its extraction (`signoff extract design/macro.toml henqg`) puts 0.25 to 0.37 fF of top-level wire on each filter output and 1.45 and 1.86 fF on in_p and in_n, near the estimates, and 5.4 fF on vc against 20 fF estimated. The LO output lines are not yet equal: i_p and i_n carry 2.3 and 1.3 fF, q_p and q_n 4.8 and 5.5 fF, because the loop column closes the right edge beyond the out3 follower. With these lines, and the filter's input bars coupling into the i_p and i_n followers, the macro's own extraction fails phase_imbalance at tt and ss_cold and gain at ss_hot, so the assembled macro and its LEF are not yet for use. `make lef` writes build/lef/henqg.lef from the drawn macro (CLASS BLOCK, its size, each pin's shapes on their metal with direction and use, and every other metal merged layer by layer as obstruction), and `make macro` hands the macro over with it, so signoff checks the LEF against the layout.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| lo_p, lo_n | input | vcc | differential LO, biased inside through 290 ohm to vbb, driven AC-coupled from 50 ohm differential. The real part of each pin's impedance stays positive from 1 to 200 GHz in both modes (doc/pin_stability.rst) |
| i_p, i_n, q_p, q_n | output | vcc | quadrature LO, Q lags I by 90 degrees, each loaded by 20 fF |
| code0 to code3 | input | vdd | trim code, static CMOS levels, code0 is the LSB |
| en | input | vdd | enable, active high. While low, vc, vcm and vrb sit at vss, the driver's and followers' bias is off behind sg13_hv headers, and only iref flows (under 50 uW from both supplies at every corner) |
| iref | input | vdd | 10 uA +-10% sunk into the pin and returned to vss inside the macro, from a source of at least 1 Mohm output resistance referred to vdd (the testbenches put 1 Mohm to vdd beside the source, which adds 0.8 to 0.9 uA). The pin sits at 0.30 to 0.38 V and keeps drawing with en low |
| vcc | supply | | 1.5 V, 5%, followers and their bias |
| vdd | supply | | 1.2 V, 5%, replica loop |
| vss | ground | | substrate and both returns |

## Blocks

| Block | File | Contents |
|---|---|---|
| Input driver | circuits/lo_driver.spice | rppd pin shunts and stoppers, ten single-emitter npn13G2 followers a side, 40 um NMOS sinks from a mostly PTAT reference, cap_cmim coupling, the bias of the output followers, and the power-down (a level shifter at vcc and sg13_hv headers) |
| Filter core | circuits/ppf_core.spice | stage 1 (rsil, cap_cmim), stage 2 (eight separate triode units a branch with rhigh gate resistors, cap_cmim, an rppd neutralizer from the lagging input), the replica unit, the rhigh common-mode feeds of the stage-2 inputs |
| Op-amp | circuits/opamp_miller.spice | PMOS-input two-stage Miller op-amp with enable |
| Code mirror | circuits/code_mirror.spice | the iref diode, a base leg of 16 LSB and binary legs switched at their gates, all from one unit |
| Loop bias | circuits/loop_bias.spice | the cascode that holds the iref diode at VRB with its start-up device, rppd strings for VCM, VRB and VRT, the flipped-follower VRT holder, the vc pull-down |
| Replica loop | circuits/replica_loop.spice | connects the op-amp, mirror and bias around the replica |
| Output follower | circuits/lo_buffer.spice | 0.2 pF cap_cmim coupling, rhigh rebias, rppd base stopper, a two-emitter npn13G2 follower and an npn13G2 sink |
| Top level | circuits/henqg.spice | connects the blocks and carries the floorplan's wire loads |

circuits/sizes.inc is generated by design/size.py from the device tables and is committed with it.

## Use

The project needs the `signoff` command, ngspice, KLayout (with its Python module), Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`, and the Python packages of requirements.txt (gdstk draws the blocks). signoff judges every figure against the locked limits in signoff/*.limits.toml, and for each drawn block it runs the kit's DRC, LVS and extraction. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending), which `make test` prints.

```
make typical    # trim, then the 60 GHz transient at the typical corner, from the committed sizes and layout scripts
make test       # unit tests, signoff run on every configuration, the pending list
```

Other targets:

| Target | What it does |
|---|---|
| make tables | gm/ID tables of sg13_lv and gm/IC tables of npn13G2 at every corner, into build/tables |
| make sizes | sizes the filter core from the tables into circuits/sizes.inc and checks the control window |
| make check-sizes | sizes into build/ and fails when the committed circuits/sizes.inc does not follow from the tables (part of make test) |
| make corners | every bench at every corner with the mismatch samples, then the trim with 200 samples at ff_cold |
| make crossed | the short benches of each block at five crossed corners, outside CI (doc/crossed_corners.rst) |
| make budgets | the gain, mismatch and ss_hot floor budgets from development runs, outside CI (doc/budgets.rst) |
| make layout | draws every block into build/gds |
| make layout-plots | renders each block's picture into doc/ |
| make lef | draws the macro and writes its LEF abstract into build/lef |
| make macro | the macro and its LEF, DRC, LVS and LEF checks (design/macro.toml, part of make test) |
| make pex | extracts the drawn core and runs the typical bench on it |
| make model | compiles model/ppf.va with OpenVAF, then fits and compares it at every corner with the model bench |
| make sweep-tuning | the model's centre frequency at every code and corner (doc/tuning.rst, doc/tuning.png) |
| make sweep-drive | the model's phase and amplitude at 50 to 800 mVpp of drive at every corner (doc/drive_sweep.rst) |
| make datasheet-plots | the datasheet's curves from the folder of a signoff run (RUN=..., LABEL=...) |
| make unit | the Python tests alone |

### Testbenches

Every deck that drives the macro includes benches/setup.inc, which holds the supplies, the iref source with 1 Mohm to vdd, the code and en pins driven through 1 kohm, the 50 ohm differential LO source with its 2 pF coupling, the macro and its four 20 fF loads. The deck sets every parameter below with .param before the include, and the corner's header gives vdd and vcc.

| Parameter | Meaning |
|---|---|
| code | trim code, 0 to 15, driven on code0 to code3 |
| iref | current of the iref source, in A |
| en | en level at DC, 0 or 1 |
| en_edge | when above zero, a transient starts with en at the other level and steps to en at this time, in 20 ps |
| ramp | when above zero, both supplies and iref rise from zero over this time and en is tied to vdd |
| lo_source | 1 for the LO source, 0 to leave the LO pins open |
| lo_ac | differential AC drive of the source, in V |
| lo_vpp | differential peak-to-peak sine of the source, in V |
| lo_frequency | frequency of the sine, in Hz |

The decks are named by block and analysis (henqg_ac, henqg_transient, henqg_enable, henqg_power_up, henqg_idle, henqg_ports). The loop's decks (loop_stb, replica_loop) and the driver and follower decks (lo_ports, follower) instantiate their blocks directly and keep their own sources. Decks that need the trim's selected code are filled from templates (benches/*.sp.template) by command benches in benches/, which are short mains over the package henqg/:

| Module | Contents |
|---|---|
| henqg/facts.py | band, centre, code range, N0, mirror ratio, unit count, string units, feed resistance, vc ceiling, iref, and the corners read from signoff/henqg.limits.toml |
| henqg/probes.py | the inner nets that the benches probe, by their names under xdut |
| henqg/ngspice.py | decks, runs, log values and data files |
| henqg/balance.py | I/Q phase, amplitude and gain from .ac data and from transients (a least-squares sine fit over whole periods) |
| henqg/trim.py | the code rule: which codes count, the loop offset, and the selected code |
| henqg/loop.py | loop stability and the settling after en and after power-up |
| henqg/transient.py | the large-signal transient and its bias window |
| henqg/idle.py | the power-down state |
| henqg/fit.py, henqg/ppf_model.py | the block benches, the fit and the runs of the Verilog-A model |

The trim runs each code in its own ngspice process and selects the code with the best worst-case image rejection over the band. The trim first solves the operating point of code 8 from scratch and prints every node, then runs the sixteen codes in one ngspice process, setting each code by altering the code sources and starting from that operating point as a .nodeset. Each code's part of the log must show a new operating-point plot and a new .ac plot, or the code does not count. From the .nodeset an operating point takes about a dozen Newton iterations instead of about 500 at tt, ss_cold and ff_cold. At ss_hot the direct solution does not converge even from the solved point and ngspice steps gmin, which takes longer than a start from scratch, so the trim runs code 0 alone first and drops the start for the other codes when that run stepped gmin. loop_stb starts its codes from the first code's operating point under the same rule. A code counts only when its operating point converged, vc stays 50 mV under vdd and the replica source sits within 1 mV of where the loop holds it in that sample. model/ppf.va and the plain deck henqg_ports.sp cannot read henqg/facts.py, so tests/test_facts.py checks their constants against it. When the top level is drawn and extracted, the names in henqg/probes.py are the ones to follow.

## Model

model/ppf.va is a Verilog-A model of both filter stages for system simulation. Stage 1 is R1 and C1 with their temperature laws. Stage 2 takes its conductance from the replica loop, G = (N0 + code) m / (6 R_string) with the loop's fitted error and the unit's ratio of 60 GHz to DC conductance, and carries the gate bridge G (1 + j r), the neutralizer, the units' junctions, the drawn core's wiring by class and the followers' input as load. Each branch has its own mismatch parameters, and parameters alone carry the corner. A large-signal factor of the units' conductance (common mode with the gate following, and swing across) serves the drive sweep.

The model bench (benches/model.py) runs at each corner. It runs the transistor trim, then the block benches through the same header and netlist (the passives at three temperatures, the replica loop at every code, one filter unit as the core's netlist draws it at each code's bias, the driver's output and the follower's input), fits the model, and compares. It prints model.amp_imbalance_error_db at the transistors' selected code, the centre of the tuned stage at codes 0 and 15, and the worst image rejection over 200 fixed-seed mismatch runs of the model with sigmas measured on 100 separate instances of each device under the kit's mismatch models.

## Planted faults

Each is a patch under tests/faults/ that signoff applies to a copy of the project, and the named row must then fail at some corner. The figures in brackets are from `signoff sim` of the row's bench on a patched copy, made while the faults were written; CI checks only that the row fails.

| Patch | Slip | Row that catches it |
|---|---|---|
| follower_no_stopper.patch | the output follower's base stopper left out, in schematic and layout | follower_overshoot (2325% at ff_cold with 50 pH, an oscillation) |
| replica_long.patch | the replica drawn at 0.30 um in schematic and layout while the filter units stay at 0.13 um | model_agreement (0.17 dB at ss_hot, 0.15 dB at ff_cold) |
| ppf_core_out2_detour.patch | out2 taken to its port through a long loop of wide Metal1 | core_amp_imbalance |

Design notes are in doc/: the datasheet (doc/datasheet.md), the review of the plan and of the changes since (doc/design_review.rst), the failures met on the way (doc/failures.rst), the gain and mismatch budgets (doc/budgets.rst), the crossed corners (doc/crossed_corners.rst), the 200-sample run at ff_cold (doc/ff_cold_200.rst), and the model's tuning and drive records (doc/tuning.rst, doc/drive_sweep.rst).
