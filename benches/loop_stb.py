import sys

import numpy as np

from henqg import facts, loop, ngspice, trim


def main():
    setting = ngspice.Setting()
    results, vrt, loops = {}, {}, {}
    for code, log in loop.stb_runs(setting, facts.CODES).items():
        try:
            if isinstance(log, ngspice.SimulationError):
                raise log
            found = ngspice.values(log)
            vc, vrs, vrb, vrt_code = ngspice.need(found, "vc_op", "vrs", "vrb", "vrt")
        except ngspice.SimulationError as error:
            print(f"* code {code:2d}: does not count ({error})")
            continue
        loops[code] = {"vc": vc, "vrs": vrs, "vrb": vrb, "vrt": vrt_code}
    offset = trim.loop_offset(loops.values(), setting.vdd)
    for code, found in loops.items():
        if not trim.regulates(found, setting.vdd, offset):
            print(f"* code {code:2d}: does not regulate (vc {found['vc']:.3f} V, rs-VRB {1e3 * (found['vrs'] - found['vrb']):.2f} mV)")
            continue
        vc, vrt_code = found["vc"], found["vrt"]
        try:
            results[code] = loop.margins(setting.folder, code)
        except (ngspice.MeasureError, loop.StabilityError) as error:
            sys.exit(f"loop_stb failed at code {code}: {error}")
        vrt[code] = vrt_code
        replica, holder = results[code]["loop"], results[code]["vrt"]
        print(f"* code {code:2d}: vc {vc:.3f} V, VRT {vrt_code * 1e3:.2f} mV, loop {replica[0]:.1f} deg at {replica[1] / 1e6:.3g} MHz, "
              f"holder {holder[0]:.1f} deg at {holder[1] / 1e6:.3g} MHz")
    if not results:
        sys.exit("loop_stb failed: the loop regulates at no code")

    print(f"phase_margin_deg = {min(result['loop'][0] for result in results.values()):.2f}")
    print(f"vrt_phase_margin_deg = {min(result['vrt'][0] for result in results.values()):.2f}")
    print(f"vrt_spread_mv = {1e3 * np.ptp(list(vrt.values())):.3f}")
    print(f"codes_regulating = {len(results)}")


if __name__ == "__main__":
    main()
