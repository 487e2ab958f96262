import json
import sys

import numpy as np

from henqg import facts, fit, ngspice, ppf_model, trim

MISMATCH_RUNS = 200
MISMATCH_SEED = 60


def main():
    setting = ngspice.Setting()
    temperature = setting.temperature
    folder = setting.folder
    band = (facts.BAND[0], facts.BAND[1], trim.POINTS)
    try:
        runs, selected, _ = trim.search(setting)
        transistors = runs[selected].balance
        parameters, drive, loop, unit = fit.fit(setting, selected)
        osdi = ppf_model.compile_model(folder)
        # kept beside the run for the longer records of design/model_sweeps.py
        (folder / "model_parameters.json").write_text(json.dumps({"temperature": temperature, "drive": drive, "model": parameters}, indent=1))

        # agreement at the selected code
        frequency, (outputs,) = ppf_model.run(folder, "agreement", osdi, temperature, [parameters], drive, band)
        model = ppf_model.balance(frequency, outputs)
        at = int(np.argmin(np.abs(frequency - facts.CENTRE)))
        at_transistors = int(np.argmin(np.abs(transistors.frequency - facts.CENTRE)))
        error = abs(model.amplitude_db[at] - transistors.amplitude_db[at_transistors])

        # centre frequency at both ends of the code range
        ends = [ppf_model.tuned_stage(parameters, code) for code in (facts.CODES[0], facts.CODES[-1])]
        wide, results = ppf_model.run(folder, "tuning", osdi, temperature, ends, drive, ppf_model.WIDE, stage_inputs=True)
        centres = [ppf_model.centre_frequency(wide, ppf_model.stage2_rejection_db(vectors)) for vectors in results]

        # mismatch spread at the selected code
        sigma = fit.sigmas(setting, loop, unit)
        copies = ppf_model.draw_mismatch(parameters, sigma, MISMATCH_RUNS, MISMATCH_SEED)
        spread_band, spread = ppf_model.run(folder, "mismatch", osdi, temperature, copies, drive, band)
        worst = [float(np.min(ppf_model.balance(spread_band, outputs).image_rejection_db)) for outputs in spread]
    except (ValueError, ngspice.SimulationError, fit.FitError, KeyError) as error_found:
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
