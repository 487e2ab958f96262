import json
import sys

import numpy as np

from henqg import blocks, fixture, ppf_model, spice, trim

# as the code mirror and the loop's strings are built
N0 = 16
MIRROR = 3 / 12
STRING_UNITS = 6
UNIT_COUNT = 8
FEED_OHMS = 70e3
MISMATCH_RUNS = 200
MISMATCH_SEED = 60


def fit(setting, selected):
    """Model parameters at this corner from the block benches."""
    folder = setting.folder
    netlist = setting.netlist.read_text()
    string_w = blocks.kit_value(netlist, "xrrt1", "w")
    string_l = blocks.kit_value(netlist, "xrrt1", "l")

    # passives
    found = spice.values(spice.run(blocks.passives_deck(setting, string_w, string_l), folder, "passives"))
    laws = {}
    for name in ("r1", "rn", "str", "c1", "c2"):
        values = spice.need(found, *(f"{name}_t{index}" for index in range(len(blocks.TEMPERATURES))))
        laws[name] = blocks.temperature_law(values)
    r1_end, rn_end = spice.need(found, "r1_cend", "rn_cend")

    # replica loop against code
    loops = blocks.run_loop(setting)
    codes = np.array(sorted(loops))
    shift = setting.temperature - blocks.TNOM
    string_r = laws["str"][0] * (1 + laws["str"][1] * shift + laws["str"][2] * shift ** 2)
    ideal = (N0 + codes) * MIRROR / (STRING_UNITS * string_r)
    replica = np.array([loops[code]["replica_a"] / (loops[code]["vrt"] - loops[code]["vrs"]) for code in codes])
    loop_e1, loop_e0 = np.polyfit(codes - 8, replica / ideal - 1, 1)

    # the filter unit at the loop's bias
    unit_netlist = blocks.FilterUnit(netlist)
    if unit_netlist.count != UNIT_COUNT:
        raise blocks.FitError(f"branch 0 has {unit_netlist.count} units, not {UNIT_COUNT}")
    spice.run(blocks.unit_deck(setting, loops, unit_netlist), folder, "unit")
    unit_found = spice.values((folder / "unit.log").read_text())
    units = {code: blocks.read_unit(folder, code, unit_found[f"dc_{code}"]) for code in codes}
    ac_ratio = np.array([units[code].g_ac / units[code].g_dc for code in codes])
    ac_e1, ac_e0 = np.polyfit(codes - 8, ac_ratio - 1, 1)
    nearest = int(codes[np.argmin(np.abs(codes - selected))])
    unit = units[nearest]
    swing = blocks.large_signal(setting, loops[nearest], unit_netlist)

    # ports and wiring
    drive = blocks.read_ports(folder, spice.run(blocks.ports_deck(setting), folder, "ports"))
    parent = (spice.ROOT / "circuits" / "henqg.spice").read_text()
    wire = blocks.wiring(netlist, parent, unit_netlist)

    parameters = {
        "code": selected, "n0": float(N0), "mirror": MIRROR, "string_units": float(STRING_UNITS),
        "string_r": laws["str"][0], "string_tc1": laws["str"][1], "string_tc2": laws["str"][2],
        "loop_e0": float(loop_e0), "loop_e1": float(loop_e1), "ac_e0": float(ac_e0), "ac_e1": float(ac_e1),
        "r1": laws["r1"][0], "r1_tc1": laws["r1"][1], "r1_tc2": laws["r1"][2], "r1_cpar": 2 * r1_end,
        "c1": laws["c1"][0], "c1_tc1": laws["c1"][1], "c1_tc2": laws["c1"][2],
        "unit_count": float(UNIT_COUNT), "bridge_c": unit.bridge_c,
        "unit_cin": unit.c_in, "unit_gin": unit.g_in, "unit_cout": unit.c_out, "unit_gout": unit.g_out,
        "c2": laws["c2"][0], "c2_tc1": laws["c2"][1], "c2_tc2": laws["c2"][2],
        "rn": laws["rn"][0], "rn_tc1": laws["rn"][1], "rn_tc2": laws["rn"][2], "rn_cpar": 2 * rn_end,
        "cm1": swing["cm1"], "cm2": swing["cm2"], "ds2": swing["ds2"],
        "feed_r": FEED_OHMS,
        "load_g": drive["load_g"], "load_c": drive["load_c"] + wire.pop("top_out", 0.0),
    }
    wire["wire_in"] += wire.pop("top_in", 0.0)
    parameters.update(wire)

    print(f"* loop error {100 * loop_e0:+.2f} % at code 8, {100 * loop_e1:+.3f} % a code, over codes {codes.min()} to {codes.max()}")
    print(f"* unit at 60 GHz over the replica {100 * ac_e0:+.2f} % at code 8, {100 * ac_e1:+.3f} % a code")
    print(f"* unit at code {nearest}: {1e3 * unit.g_ac:.4f} mS, bridge {1e15 * unit.bridge_c:.3f} fF, "
          f"input {1e15 * unit.c_in:.3f} fF, output {1e15 * unit.c_out:.3f} fF")
    print(f"* gate follows {100 * swing['bootstrap']:.1f} % of a common-mode swing; G over its value at rest: "
          f"{swing['cm1']:+.3f} /V and {swing['cm2']:+.2f} /V2 of common mode, {swing['ds2']:+.2f} /V2 across")
    series = "" if drive["driver_c"] is None else f" in series with {1e15 * drive['driver_c']:.0f} fF"
    print(f"* driver gain {drive['driver_gain']:.3f}, output {drive['driver_r']:.2f} ohm + {1e12 * drive['driver_l']:.2f} pH"
          f"{series}, follower {1e3 * drive['load_g']:.3f} mS + {1e15 * drive['load_c']:.2f} fF")
    print("* wiring " + ", ".join(f"{key} {1e15 * value:.2f} fF" for key, value in sorted(wire.items())))
    return parameters, drive, loops[nearest], unit_netlist


def sigmas(setting, loop, unit):
    header = setting.folder / "header_mismatch.spice"
    header.write_text(blocks.mismatch_header(setting.header.read_text()))
    log = spice.run(blocks.sigma_deck(setting, header, loop, unit), setting.folder, "sigma")
    return blocks.read_sigmas(log)


def main():
    setting = spice.Setting()
    temperature = setting.temperature
    folder = setting.folder
    try:
        runs, selected, _ = trim.search(setting)
        transistors = runs[selected].balance
        parameters, drive, loop, unit = fit(setting, selected)
        osdi = ppf_model.compile_model(folder)
        # kept beside the run for the longer records of design/model_sweeps.py
        (folder / "model_parameters.json").write_text(json.dumps({"temperature": temperature, "drive": drive, "model": parameters}, indent=1))

        # agreement at the selected code
        frequency, (outputs,) = ppf_model.run(folder, "agreement", osdi, temperature, [parameters], drive,
                                              (trim.BAND[0], trim.BAND[1], trim.POINTS))
        model = ppf_model.balance(frequency, outputs)
        at = int(np.argmin(np.abs(frequency - fixture.LO_FREQUENCY)))
        at_transistors = int(np.argmin(np.abs(transistors.frequency - fixture.LO_FREQUENCY)))
        error = abs(model.amplitude_db[at] - transistors.amplitude_db[at_transistors])

        # centre frequency at both ends of the code range
        ends = [ppf_model.tuned_stage(parameters, code) for code in (0, 15)]
        wide, results = ppf_model.run(folder, "tuning", osdi, temperature, ends, drive, ppf_model.WIDE, stage_inputs=True)
        centres = [ppf_model.centre_frequency(wide, ppf_model.stage2_rejection_db(vectors)) for vectors in results]

        # mismatch spread at the selected code
        sigma = sigmas(setting, loop, unit)
        copies = ppf_model.draw_mismatch(parameters, sigma, MISMATCH_RUNS, MISMATCH_SEED)
        band, spread = ppf_model.run(folder, "mismatch", osdi, temperature, copies, drive,
                                     (trim.BAND[0], trim.BAND[1], trim.POINTS))
        worst = [float(np.min(ppf_model.balance(band, outputs).image_rejection_db)) for outputs in spread]
    except (ValueError, spice.SimulationError, blocks.FitError, KeyError) as error_found:
        sys.exit(f"model failed: {error_found}")

    print("* sigma of one device: " + ", ".join(f"{name} {100 * value:.3f} %" for name, value in sigma.items()))
    print(f"* at 60 GHz, code {selected}: model {model.amplitude_db[at]:+.4f} dB {model.phase_deg[at]:.3f} deg, "
          f"transistors {transistors.amplitude_db[at_transistors]:+.4f} dB {transistors.phase_deg[at_transistors]:.3f} deg")
    print(f"* worst image rejection in band, no mismatch: model {np.min(model.image_rejection_db):.1f} dB, "
          f"transistors {np.min(transistors.image_rejection_db):.1f} dB")
    print(f"code = {selected}")
    print(f"amp_imbalance_model_db = {model.amplitude_db[at]:.4f}")
    print(f"amp_imbalance_transistors_db = {transistors.amplitude_db[at_transistors]:.4f}")
    print(f"amp_imbalance_error_db = {error:.4f}")
    print(f"fc_min_ghz = {min(centres) / 1e9:.2f}")
    print(f"fc_max_ghz = {max(centres) / 1e9:.2f}")
    print(f"irr_min_db = {min(worst):.2f}")
    print(f"irr_median_db = {float(np.median(worst)):.2f}")


if __name__ == "__main__":
    main()
