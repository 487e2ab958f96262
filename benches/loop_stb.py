import sys

import numpy as np

from henqg import fixture, quadrature, spice, stability
from henqg.quadrature import MeasureError

LOOPS = {
    # name: (series source between return and forward nodes, forward node)
    "loop": ("vz_loop vc amp_out", "vc"),
    "vrt": ("vz_vrt fvf_gate fvf_drain", "fvf_gate"),
}


def stb_deck(setting, code):
    """The replica loop built from its leaf blocks, as replica_loop.spice wires them, with both loops opened."""
    vdd = setting.vdd
    pins = []
    for bit, level in enumerate(fixture.code_bits(code)):
        pins += [f"vcode{bit} code{bit}_s 0 {vdd * level:.4g}", f"rcode{bit} code{bit}_s code{bit} 1k"]
    sources = []
    for name, (series, forward) in LOOPS.items():
        sources += [f"{series} dc 0 ac {{inj_v_{name}}}", f"iz_{name} 0 {forward} dc 0 ac {{inj_i_{name}}}"]
    runs = []
    for name in LOOPS:
        settings = {f"inj_{kind}_{other}": 0 for kind in ("v", "i") for other in LOOPS}
        for kind in ("v", "i"):
            values = dict(settings, **{f"inj_{kind}_{name}": 1})
            runs.append("\n".join(f"alterparam {key}={value}" for key, value in values.items()))
            runs.append("reset")
            runs.append("ac dec 40 1e2 1e10")
            vector = f"v({LOOPS[name][1]}) v({LOOPS[name][0].split()[2]})" if kind == "v" else f"i({LOOPS[name][0].split()[0]})"
            runs.append(f"wrdata stb_{code}_{name}_{kind}.txt {vector}")
    parameters = " ".join(f"inj_{kind}_{name}=0" for kind in ("v", "i") for name in LOOPS)
    body = f"""
.param {parameters}
vvdd vdd 0 {{vdd}}
iiref vdd iref 10u
riref vdd iref 1meg
{chr(10).join(pins)}
ven en_s 0 {vdd:.4g}
ren en_s en 1k
xcore in_p in_n f0 f1 f2 f3 vc vcm vrt rs 0 ppf_core
xbias iref en vc vcm vrb vrt ibias fvf_drain fvf_gate vdd 0 loop_bias
xamp vrb rs amp_out en ibias vdd 0 opamp_miller
xmirror rs iref code0 code1 code2 code3 vdd 0 code_mirror
{chr(10).join(sources)}
* wire loads of the top level
cw_vc vc 0 20f
cw_vrt vrt 0 5f
cw_rs rs 0 5f
.control
op
let vc_op = v(vc)
let vrs = v(rs)
let vrb = v(vrb)
let vrt = v(vrt)
print vc_op vrs vrb vrt
{chr(10).join(runs)}
.endc
"""
    return setting.deck(f"henqg loop stability at code {code}", body, parents=[])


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
    for code in fixture.CODES:
        try:
            log = spice.run(stb_deck(setting, code), setting.folder, f"stb_{code}")
            found = spice.values(log)
            vc, vrs, vrb, vrt_code = spice.need(found, "vc_op", "vrs", "vrb", "vrt")
        except spice.SimulationError as error:
            print(f"* code {code:2d}: does not count ({error})")
            continue
        loops[code] = {"vc": vc, "vrs": vrs, "vrb": vrb, "vrt": vrt_code}
    offset = fixture.loop_offset(loops.values(), setting.vdd)
    for code, loop in loops.items():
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
