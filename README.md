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

The table is spec/table.md of `signoff run signoff/henqg.toml`, run by `bash .ci/run` in a clean clone on 2026-12-19. Every figure comes from the schematic with estimated wire loads. No layout is drawn and the model is not built yet, so no figure is extracted or from the model. Rows with mismatch take the worst of 20 samples at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst \|I-Q phase - 90\| from 57 to 64 GHz at the code with the best worst-case image rejection | at most 2.5 | 1.6243 | deg | ss_hot sample 15 | 0.0979 | 1.6243 | met on the schematic |
| worst \|I/Q amplitude ratio\| from 57 to 64 GHz at the same selected code | at most 0.5 | 0.4679 | dB | ss_hot sample 20 | 0.0075 | 0.4679 | met on the schematic |
| change of I-Q phase imbalance from 100 to 600 mVpp input at 60 GHz, code 8 | at most 1 | 0.6674 | deg | ss_hot | 0.1475 | 0.6674 | met on the schematic |
| differential input pins to the weaker differential output at 60 GHz, selected code | at least -12 | -15.666 | dB | ss_hot | -15.666 | -12.072 | missed on the schematic |
| replica loop, worst over the codes at which it regulates | at least 55 | 73.12 | deg | ff_cold | 73.12 | 80.51 | met on the schematic |
| flipped voltage follower holding the replica drain, worst over the same codes | at least 55 | 95.34 | deg | ss_cold | 95.34 | 98.54 | met on the schematic |
| from enable until a filter device stays within 1% of its final resistance | at most 2 | 0.7369 | us | ss_hot | 0.4822 | 0.7369 | met on the schematic |
| both supplies together, 60 GHz 200 mVpp drive | at most 45 | 38.676 | mW | tt | 38.676 | 38.676 | met on the schematic |
| \|model - transistors\| amplitude imbalance at 60 GHz | at most 0.15 |  | dB |  |  |  | not measured |
| 60 GHz transient, 200 mVpp through 50 ohm, selected code, typical corner | at most 0.5 | 0.0026 | dB | tt | 0.0026 | 0.0026 | met on the schematic |
| the same 60 GHz transient at every corner | at most 0.5 | 0.138 | dB | ss_hot | 0.0026 | 0.138 | met on the schematic |
| lowest centre frequency over the codes | at most 55 |  | GHz |  |  |  | not measured (stretch) |
| highest centre frequency over the codes | at least 68 |  | GHz |  |  |  | not measured (stretch) |
| worst image rejection over a 200-run mismatch spread, 57 to 64 GHz | at least 30 |  | dB |  |  |  | not measured (stretch) |
| output follower into 20 fF, 10 mV step from 150 ohm and 40 fF, overshoot of the settled step | at most 10 | 0 | % | tt | 0 | 0 | met on the schematic |

The gain row is missed at every corner and stands on the pending list with its best figures, and the model rows wait for the model. doc/failures.rst records each attempt.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| lo_p, lo_n | input | vcc | differential LO, biased inside, driven AC-coupled from 50 ohm differential |
| i_p, i_n, q_p, q_n | output | vcc | quadrature LO, Q lags I by 90 degrees, each loaded by 20 fF |
| code0 to code3 | input | vdd | trim code, static CMOS levels, code0 is the LSB |
| en | input | vdd | loop enable, active high, vc is pulled to vss while low |
| iref | input | vdd | 10 uA reference current sunk into the macro |
| vcc | supply | | 1.5 V, 5%, followers and their bias |
| vdd | supply | | 1.2 V, 5%, replica loop |
| vss | ground | | substrate and both returns |

## Blocks

| Block | File | Contents |
|---|---|---|
| Input driver | circuits/lo_driver.spice | two npn13G2 followers, rsil-referenced emitter sinks, cap_cmim coupling, the bias of the output followers |
| Filter core | circuits/ppf_core.spice | stage 1 (rsil, cap_cmim), stage 2 (eight separate triode units a branch with rhigh gate resistors, cap_cmim, an rppd neutralizer from the lagging input), the replica unit, the rhigh common-mode feeds |
| Op-amp | circuits/opamp_miller.spice | PMOS-input two-stage Miller op-amp with enable |
| Code mirror | circuits/code_mirror.spice | base leg of 16 LSB and binary legs switched at their gates |
| Loop bias | circuits/loop_bias.spice | the iref reference held at VRB with its start-up device, rppd strings for VCM, VRB and VRT, the flipped-follower VRT holder, the vc pull-down |
| Replica loop | circuits/replica_loop.spice | connects the op-amp, mirror and bias around the replica |
| Output follower | circuits/lo_buffer.spice | cap_cmim coupling, rhigh rebias, a follower of two single-emitter npn13G2 |
| Top level | circuits/henqg.spice | connects the blocks and carries the estimated wire loads |

circuits/sizes.inc is generated by design/size.py from the device tables and is committed with it.

## Use

The project needs the `signoff` command, ngspice, KLayout (with its Python module), Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`, and the Python packages of requirements.txt (gdstk draws the core). signoff judges every figure against the locked limits in signoff/henqg.limits.toml and signoff/ppf_core.limits.toml, and for the drawn core it runs the kit's DRC, LVS and extraction. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending), which `make test` prints.

```
make typical    # trim, then the 60 GHz transient at the typical corner
make test       # unit tests, signoff run on every configuration, the pending list
```

Other targets:

| Target | What it does |
|---|---|
| make tables | gm/ID tables of sg13_lv and gm/IC tables of npn13G2 at every corner, into build/tables |
| make sizes | sizes the filter core from the tables into circuits/sizes.inc and checks the control window |
| make corners | every bench at every corner with the mismatch samples, then the trim with 200 samples at ff_cold |
| make crossed | the short benches of each block at five crossed corners, outside CI (doc/crossed_corners.rst) |
| make budgets | the gain, mismatch and ss_hot floor budgets from development runs, outside CI (doc/budgets.rst) |
| make layout | draws the filter core into build/gds/ppf_core.gds and renders doc/ppf_core_layout.png |
| make pex | extracts the drawn core and runs the typical bench on it |
| make unit | the Python tests alone |

The benches are command benches in benches/, built on henqg/. henqg/quadrature.py takes phase and amplitude from .ac data (the complex ratio of the differential outputs, every phase difference folded into -180 to 180 degrees) and from transients (a least-squares sine fit over whole periods). The trim runs each code in its own ngspice process and selects the code with the best worst-case image rejection over the band. A code counts only when its operating point converged and the loop regulates.

Design notes are in doc/: the review of the plan and of the changes since (doc/design_review.rst), the failures met on the way (doc/failures.rst), the gain and mismatch budgets (doc/budgets.rst), the crossed corners (doc/crossed_corners.rst) and the 200-sample run at ff_cold (doc/ff_cold_200.rst).
