import sys

from henqg import facts, ngspice, trim


def main():
    setting = ngspice.Setting()
    try:
        runs, code, at_edge = trim.search(setting)
    except (ngspice.MeasureError, ngspice.SimulationError) as error:
        sys.exit(f"trim failed: {error}")
    chosen = runs[code]
    counted = [run.code for run in runs.values() if run.counts]

    print(f"phase_imbalance_deg = {chosen.balance.phase_imbalance_deg:.4f}")
    print(f"amp_imbalance_db = {chosen.balance.amp_imbalance_db:.4f}")
    print(f"gain_db = {trim.gain_at(chosen, facts.CENTRE):.3f}")
    print(f"irr_db = {chosen.worst_irr_db:.2f}")
    print(f"code = {code}")
    print(f"code_at_edge = {int(at_edge)}")
    print(f"codes_missing = {trim.missing_near(runs, code)}")
    print(f"codes_valid = {len(counted)}")
    print(f"code_low = {min(counted)}")
    print(f"code_high = {max(counted)}")
    print(f"vc_v = {chosen.loop['vc']:.4f}")


if __name__ == "__main__":
    main()
