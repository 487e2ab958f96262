import sys

import numpy as np

from henqg import fixture, quadrature, spice, trim
from henqg.quadrature import MeasureError

EDGE = 50e-9
RAMP = 1e-6  # supply ramp of the power-up run
STOP = 3.5e-6
SETTLE_BAND = 0.01


PROBE = """
* probe unit: gate on vc, as every filter gate is through its rhigh, 1 mV across, centred on VCM
* The extracted core renames the filter gates, so the probe takes vc of the top level.
eprobe_g probe_g 0 xdut.vc 0 1
eprobe_d probe_d 0 xdut.vcm 0 1
vprobe_d probe_dm probe_d 0.5m
eprobe_s probe_sm 0 xdut.vcm 0 1
vprobe_s probe_s probe_sm -0.5m
xprobe probe_dm probe_g probe_s 0 sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
"""


def enable_deck(setting, code):
    vdd = setting.vdd
    body = f"""
{fixture.surroundings(code, vdd, enable=f"0 0 {EDGE:g} 0 {EDGE + 20e-12:g} {vdd:.4g}")}
{PROBE}
.options method=gear reltol=1e-4
.control
save vprobe_d#branch vvdd#branch v(xdut.vc)
tran 1n {STOP:g} 0 2n
meas tran idle_a avg vvdd#branch from={EDGE / 2:g} to={EDGE:g}
meas tran vc_idle find v(xdut.vc) at={EDGE:g}
wrdata enable_{code}.txt vprobe_d#branch
.endc
"""
    return setting.deck(f"henqg enable at code {code}", body)


def power_up_deck(setting, code):
    """Both supplies and iref ramp from zero with en tied to vdd, from no operating point."""
    vdd = setting.vdd
    surroundings = fixture.surroundings(code, vdd)
    for old, new in ((f"vvdd vdd 0 {{vdd}}", f"vvdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})"),
                     (f"vvcc vcc 0 {{vcc}}", f"vvcc vcc 0 pwl(0 0 {RAMP:g} {{vcc}})"),
                     ("iiref vdd iref 10u", f"iiref vdd iref pwl(0 0 {RAMP:g} 10u)"),
                     (f"ven en_s 0 {vdd:.4g}", "ven en_s vdd 0")):
        if old not in surroundings:
            raise spice.SimulationError(f"power-up: no line '{old}' in the surroundings")
        surroundings = surroundings.replace(old, new)
    body = f"""
{surroundings}
{PROBE}
.options method=gear reltol=1e-4
.control
save vprobe_d#branch
tran 1n {STOP:g} 0 2n uic
wrdata power_up_{code}.txt vprobe_d#branch
.endc
"""
    return setting.deck(f"henqg power-up at code {code}", body)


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
