import sys

from henqg import ngspice, transient, trim

DRIVE = 0.2


def main():
    setting = ngspice.Setting()
    try:
        runs, code, at_edge = trim.search(setting)
        tone = transient.run(setting, code, DRIVE, "tran_typical")
    except (ngspice.MeasureError, ngspice.SimulationError) as error:
        sys.exit(f"typical failed: {error}")

    print(f"code = {code}")
    print(f"code_at_edge = {int(at_edge)}")
    print(f"ac_amp_imbalance_db = {runs[code].balance.amp_imbalance_db:.4f}")
    print(f"tran_amp_imbalance_db = {tone.balance.amp_imbalance_db:.4f}")
    print(f"tran_phase_imbalance_deg = {tone.balance.phase_imbalance_deg:.4f}")
    print(f"tran_gain_db = {float(tone.balance.gain_db[0]):.3f}")
    print(f"cm_offset_mv = {1e3 * tone.bias.common_mode:.4f}")
    print(f"vc_drift_mv = {1e3 * tone.bias.vc_drift:.4f}")
    print(f"power_mw = {tone.power * 1e3:.3f}")


if __name__ == "__main__":
    main()
