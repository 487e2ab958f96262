import sys

import numpy as np

from henqg import fixture, quadrature, spice, trim
from henqg.quadrature import MeasureError

EDGE = 50e-9
RAMP = 1e-6  # supply ramp of the power-up run
STOP = 3.5e-6
SETTLE_BAND = 0.01


def enable_deck(setting, code):
    return setting.fill("enable.sp.template", **fixture.code_values(code), edge=f"{EDGE:g}", edge_end=f"{EDGE + 20e-12:g}",
                        idle_from=f"{EDGE / 2:g}", stop=f"{STOP:g}")


def power_up_deck(setting, code):
    """Both supplies and iref ramp from zero with en tied to vdd, from no operating point."""
    return setting.fill("power_up.sp.template", **fixture.code_values(code), ramp=f"{RAMP:g}", stop=f"{STOP:g}")


def settle_time(time, current, edge=EDGE):
    """Time from the edge until R stays within 1% of its final value."""
    with np.errstate(divide="ignore"):
        resistance = np.where(np.abs(current) > 1e-12, 1e-3 / np.abs(current), np.inf)
    tail = time > STOP - 0.5e-6
    final = float(np.median(resistance[tail]))
    if not np.isfinite(final) or np.ptp(resistance[tail]) > 0.2 * SETTLE_BAND * final:
        raise MeasureError("R has not settled by the end of the run")
    outside = np.nonzero(np.abs(resistance - final) > SETTLE_BAND * final)[0]
    last = time[outside[-1] + 1] if len(outside) else time[0]
    return max(last - edge, 0.0), final


def main():
    setting = spice.Setting()
    try:
        runs, selected, _ = trim.search(setting)
        counted = [run.code for run in runs.values() if run.counts]
        slowest, idle_most = 0.0, 0.0
        for code in sorted({selected, min(counted), max(counted)}):
            log = spice.run(enable_deck(setting, code), setting.folder, f"enable_{code}")
            found = spice.values(log)
            idle, vc_idle = spice.need(found, "idle_a", "vc_idle")
            table = quadrature.read_table(setting.folder / f"enable_{code}.txt", 2)
            settle, final = settle_time(table[:, 0], table[:, 1])
            slowest = max(slowest, settle)
            idle_most = max(idle_most, -idle)
            print(f"* code {code}: settles in {settle * 1e6:.3f} us to {final:.1f} ohm, vc {vc_idle * 1e3:.1f} mV and vdd current {-idle * 1e6:.1f} uA while en is low")

        # the loop bias has a state with no current, so it must start by itself
        spice.run(power_up_deck(setting, selected), setting.folder, f"power_up_{selected}")
        table = quadrature.read_table(setting.folder / f"power_up_{selected}.txt", 2)
        startup, final = settle_time(table[:, 0], table[:, 1], edge=RAMP)
        print(f"* power-up at code {selected}: R within 1% of {final:.1f} ohm {startup * 1e6:.3f} us after the supplies are up")
    except (MeasureError, spice.SimulationError) as error:
        sys.exit(f"loop_enable failed: {error}")
    print(f"settle_us = {slowest * 1e6:.4f}")
    print(f"startup_us = {startup * 1e6:.4f}")
    print(f"idle_vdd_ua = {idle_most * 1e6:.2f}")


if __name__ == "__main__":
    main()
