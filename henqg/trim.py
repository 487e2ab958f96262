from dataclasses import dataclass, field

import numpy as np

from henqg import balance as iq
from henqg import facts, ngspice
from henqg.ngspice import MeasureError

POINTS = 15
FIRST_CODE = 8

# A code counts when its operating point converged, vc stays under the ceiling and the
# replica source sits within REGULATION_VOLTS of where the loop holds it in that sample.
REGULATION_VOLTS = 1e-3
OFFSET_LIMIT = 10e-3  # beyond this the loop is broken, not offset


@dataclass
class CodeRun:
    code: int
    counts: bool
    reason: str = ""
    loop: dict = field(default_factory=dict)
    balance: iq.Balance | None = None

    @property
    def worst_irr_db(self):
        return float(np.min(self.balance.image_rejection_db))


# RUNS

def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def code_values(code):
    """The code and its bits, for the decks of the loop's blocks, which keep their own set-up."""
    return {"code": code, **{f"bit{bit}": level for bit, level in enumerate(code_bits(code))}}


def ac_deck(setting, code, start=None, dump=False):
    return setting.fill("henqg_ac.sp.template", code=code, points=POINTS,
                        band_low=f"{facts.BAND[0]:g}", band_high=f"{facts.BAND[1]:g}",
                        **ngspice.start_lines(start, dump))


def run_code(setting, code, start=False, dump=False):
    """Operating point and .ac of one code. Whether the code counts is judged later, against the other codes."""
    folder = setting.folder
    try:
        nodeset = ngspice.start_point(folder, code, setting.vdd) if start else None
        log = ngspice.run(ac_deck(setting, code, nodeset, dump), folder, f"code_{code}")
        found = ngspice.values(log)
        ngspice.need(found, "vc", "vrs", "vrb", "vrt", "vcm", "fingerprint")
    except ngspice.SimulationError as error:
        return CodeRun(code, False, str(error))
    frequency, nodes = ngspice.read_complex(folder / f"ac_{code}.txt", 6)
    drive = nodes[4] - nodes[5]
    result = iq.balance(frequency, *nodes[:4], drive=drive)
    return CodeRun(code, True, "", found, result)


# CODE RULE

def loop_offset(loops, vdd):
    """The op-amp's own offset in one sample: the median of rs - VRB over the codes below the ceiling.

    A regulating loop holds rs at VRB plus this offset whatever the code, so a
    code is judged by how far it strays from it, not by the offset itself.
    """
    errors = sorted(found["vrs"] - found["vrb"] for found in loops if found["vc"] <= vdd - facts.VC_HEADROOM)
    if not errors:
        return None
    return errors[len(errors) // 2]


def regulates(found, vdd, offset):
    """vc clear of the ceiling and the replica source within REGULATION_VOLTS of where the loop holds it."""
    if offset is None or abs(offset) > OFFSET_LIMIT:
        return False
    return abs(found["vrs"] - found["vrb"] - offset) <= REGULATION_VOLTS and found["vc"] <= vdd - facts.VC_HEADROOM


def judge(runs, vdd):
    """Drop the codes at which the loop does not regulate, and return the sample's offset."""
    converged = [run for run in runs.values() if run.counts]
    offset = loop_offset([run.loop for run in converged], vdd)
    for run in converged:
        if not regulates(run.loop, vdd, offset):
            error = run.loop["vrs"] - run.loop["vrb"] - (offset or 0.0)
            run.counts = False
            run.reason = f"loop does not regulate: vc {run.loop['vc']:.3f} V, rs {1e3 * error:+.2f} mV from its hold"
    return offset


def select_code(results):
    """The code with the best worst-case image rejection, and whether it sits at an end.

    results maps each code tried to its worst-case image rejection in dB, or to
    None where the code did not count (no operating point, loop not regulating).
    A code is at an end when a neighbour was out of range or did not count.
    """
    valid = {code: value for code, value in results.items() if value is not None}
    if not valid:
        raise MeasureError("no code counts")
    for code, value in valid.items():
        if not np.isfinite(value):
            raise MeasureError(f"code {code}: image rejection {value}")
    best = max(sorted(valid), key=lambda code: valid[code])
    at_edge = (best - 1) not in valid or (best + 1) not in valid
    return best, at_edge


def neighbours_missing(results, code, reach=2):
    """Codes within reach of code, among those tried, that did not count.

    results maps each code tried to a figure, or to None where it did not count.
    A neighbour past either end of the code range was never tried and is not missing.
    """
    if results.get(code) is None:
        raise MeasureError(f"code {code} did not count")
    return sum(1 for step in range(-reach, reach + 1) if code + step in results and results[code + step] is None)


# SEARCH

def search(setting, report=print):
    """Run every code, select the best, and print what each did."""
    first = run_code(setting, FIRST_CODE, dump=True)
    runs = {code: first if code == FIRST_CODE else run_code(setting, code, start=first.counts) for code in facts.CODES}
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
        raise ngspice.SimulationError(f"the codes saw different circuits: supply current spread {np.ptp(prints):.3g} A")
    code, at_edge = select_code({run.code: run.worst_irr_db if run.counts else None for run in runs.values()})
    return runs, code, at_edge


def gain_at(run, frequency):
    """Gain from the input pins to the weaker differential output, at the point nearest frequency."""
    index = int(np.argmin(np.abs(run.balance.frequency - frequency)))
    return float(run.balance.gain_db[index])


def missing_near(runs, code):
    """neighbours_missing of a search's runs."""
    return neighbours_missing({run.code: run.code if run.counts else None for run in runs.values()}, code)
