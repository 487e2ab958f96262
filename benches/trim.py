import sys

from henqg import fixture, quadrature, spice, trim
from henqg.quadrature import MeasureError


def main():
    setting = spice.Setting()
    try:
        runs, code, at_edge = trim.search(setting)
    except (MeasureError, spice.SimulationError) as error:
        sys.exit(f"trim failed: {error}")
    chosen = runs[code]
    counted = [run.code for run in runs.values() if run.counts]

    print(f"phase_imbalance_deg = {chosen.balance.phase_imbalance_deg:.4f}")
    print(f"amp_imbalance_db = {chosen.balance.amp_imbalance_db:.4f}")
    print(f"gain_db = {trim.gain_at(chosen, fixture.LO_FREQUENCY):.3f}")
    print(f"irr_db = {chosen.worst_irr_db:.2f}")
    print(f"code = {code}")
    print(f"code_at_edge = {int(at_edge)}")
    print(f"codes_missing = {quadrature.neighbours_missing({run.code: run.code if run.counts else None for run in runs.values()}, code)}")
    print(f"codes_valid = {len(counted)}")
    print(f"code_low = {min(counted)}")
    print(f"code_high = {max(counted)}")
    print(f"vc_v = {chosen.loop['vc']:.4f}")


if __name__ == "__main__":
    main()
