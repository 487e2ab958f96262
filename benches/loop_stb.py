import sys

import numpy as np

from henqg import fixture, quadrature, spice, stability
from henqg.quadrature import MeasureError

LOOPS = ("loop", "vrt")  # the replica loop at the op-amp output, and the VRT holder


FIRST_CODE = 8


def stb_deck(setting, code, start=None, dump=False):
    return setting.fill("loop_stb.sp.template", **fixture.code_values(code), **spice.start_lines(start, dump))


def margins(folder, code):
    found = {}
    for name in LOOPS:
        frequency, (v_forward, v_return) = quadrature.read_complex(folder / f"stb_{code}_{name}_v.txt", 2)
        _, (i_source,) = quadrature.read_complex(folder / f"stb_{code}_{name}_i.txt", 1)
        gain = stability.loop_gain(v_forward, v_return, i_source)
        found[name] = stability.phase_margin(frequency, gain)
    return found


def main():
    setting = spice.Setting()
    results, vrt, loops = {}, {}, {}
    started = False
    for code in (FIRST_CODE, *(code for code in fixture.CODES if code != FIRST_CODE)):
        try:
            start = spice.start_point(setting.folder, code, setting.vdd) if started else None
            log = spice.run(stb_deck(setting, code, start, dump=code == FIRST_CODE), setting.folder, f"stb_{code}")
            started = started or code == FIRST_CODE
            found = spice.values(log)
            vc, vrs, vrb, vrt_code = spice.need(found, "vc_op", "vrs", "vrb", "vrt")
        except spice.SimulationError as error:
            print(f"* code {code:2d}: does not count ({error})")
            continue
        loops[code] = {"vc": vc, "vrs": vrs, "vrb": vrb, "vrt": vrt_code}
    offset = fixture.loop_offset(loops.values(), setting.vdd)
    for code, loop in sorted(loops.items()):
        if not fixture.regulates(loop, setting.vdd, offset):
            print(f"* code {code:2d}: does not regulate (vc {loop['vc']:.3f} V, rs-VRB {1e3 * (loop['vrs'] - loop['vrb']):.2f} mV)")
            continue
        vc, vrt_code = loop["vc"], loop["vrt"]
        try:
            results[code] = margins(setting.folder, code)
        except (MeasureError, stability.StabilityError) as error:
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
