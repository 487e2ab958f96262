from dataclasses import dataclass, field

import numpy as np

from henqg import fixture, quadrature, spice

BAND = (57e9, 64e9)
POINTS = 15


@dataclass
class CodeRun:
    code: int
    counts: bool
    reason: str = ""
    loop: dict = field(default_factory=dict)
    balance: quadrature.Balance | None = None

    @property
    def worst_irr_db(self):
        return float(np.min(self.balance.image_rejection_db))


FIRST_CODE = 8


def ac_deck(setting, code, start=None, dump=False):
    return setting.fill("trim_ac.sp.template", **fixture.code_values(code), points=POINTS, band_low=f"{BAND[0]:g}", band_high=f"{BAND[1]:g}",
                        **spice.start_lines(start, dump))


def run_code(setting, code, start=False, dump=False):
    """Operating point and .ac of one code. Whether the code counts is judged later, against the other codes."""
    folder = setting.folder
    try:
        nodeset = spice.start_point(folder, code, setting.vdd) if start else None
        log = spice.run(ac_deck(setting, code, nodeset, dump), folder, f"code_{code}")
        found = spice.values(log)
        spice.need(found, "vc", "vrs", "vrb", "vrt", "vcm", "fingerprint")
    except spice.SimulationError as error:
        return CodeRun(code, False, str(error))
    frequency, nodes = quadrature.read_complex(folder / f"ac_{code}.txt", 6)
    drive = nodes[4] - nodes[5]
    result = quadrature.balance(frequency, *nodes[:4], drive=drive)
    return CodeRun(code, True, "", found, result)


def judge(runs, vdd):
    """Drop the codes at which the loop does not regulate, and return the sample's offset."""
    converged = [run for run in runs.values() if run.counts]
    offset = fixture.loop_offset([run.loop for run in converged], vdd)
    for run in converged:
        if not fixture.regulates(run.loop, vdd, offset):
            error = run.loop["vrs"] - run.loop["vrb"] - (offset or 0.0)
            run.counts = False
            run.reason = f"loop does not regulate: vc {run.loop['vc']:.3f} V, rs {1e3 * error:+.2f} mV from its hold"
    return offset


def search(setting, report=print):
    """Run every code, select the best, and print what each did."""
    first = run_code(setting, FIRST_CODE, dump=True)
    runs = {code: first if code == FIRST_CODE else run_code(setting, code, start=first.counts) for code in fixture.CODES}
    offset = judge(runs, setting.vdd)
    if offset is not None:
        report(f"* loop offset rs - VRB {1e3 * offset:+.2f} mV")
    for run in runs.values():
        if run.counts:
            report(f"* code {run.code:2d}: vc {run.loop['vc']:.3f} V, worst image rejection {run.worst_irr_db:.1f} dB")
        else:
            report(f"* code {run.code:2d}: does not count ({run.reason})")
    counted = [run for run in runs.values() if run.counts]
    # every code of one sample must see the same mismatch draw
    prints = [run.loop["fingerprint"] for run in counted]
    if prints and np.ptp(prints) > 1e-6 * abs(np.mean(prints)):
        raise spice.SimulationError(f"the codes saw different circuits: supply current spread {np.ptp(prints):.3g} A")
    code, at_edge = quadrature.select_code({run.code: run.worst_irr_db if run.counts else None for run in runs.values()})
    return runs, code, at_edge


def gain_at(run, frequency):
    """Gain from the input pins to the weaker differential output, at the point nearest frequency."""
    index = int(np.argmin(np.abs(run.balance.frequency - frequency)))
    return float(run.balance.gain_db[index])
