import sys

from henqg import spice, transient, trim
from henqg.quadrature import MeasureError

DRIVE = 0.2


def main():
    setting = spice.Setting()
    try:
        runs, code, at_edge = trim.search(setting)
        result, power, _ = transient.run(setting, code, DRIVE, "tran_typical")
    except (MeasureError, spice.SimulationError) as error:
        sys.exit(f"typical failed: {error}")

    print(f"code = {code}")
    print(f"code_at_edge = {int(at_edge)}")
    print(f"ac_amp_imbalance_db = {runs[code].balance.amp_imbalance_db:.4f}")
    print(f"tran_amp_imbalance_db = {result.amp_imbalance_db:.4f}")
    print(f"tran_phase_imbalance_deg = {result.phase_imbalance_deg:.4f}")
    print(f"tran_gain_db = {float(result.gain_db[0]):.3f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    main()
