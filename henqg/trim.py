import re
from dataclasses import dataclass, field

import numpy as np

from henqg import balance as iq
from henqg import facts, ngspice, probes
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


LOOP_VALUES = ("vc", "vrs", "vrb", "vrt", "vcm", "fingerprint")
MARK = re.compile(r"^### (code|plot) (\S+)\s*$", re.M)


def analyses(setting, codes):
    """The .control lines that set, solve and sweep each code in turn, with marks that tell the codes apart in the log."""
    lines = []
    for code in codes:
        lines.append(f"echo ### code {code}")
        lines += [f"alter vcode{bit} dc = {level * setting.vdd:.6g}" for bit, level in enumerate(code_bits(code))]
        lines += ["op", "echo ### plot $curplot"]
        for name, net in (("vc", probes.NETS["vc"]), ("vrs", probes.NETS["rs"]), ("vrb", probes.NETS["vrb"]),
                          ("vrt", probes.NETS["vrt"]), ("vcm", probes.NETS["vcm"])):
            lines += [f"let {name} = v({net})", f"print {name}"]
        lines += ["let fingerprint = i(vvcc)", "print fingerprint"]
        lines += [f"ac lin {POINTS} {facts.BAND[0]:g} {facts.BAND[1]:g}", "echo ### plot $curplot"]
        lines.append(f"wrdata ac_{code}.txt v(i_p) v(i_n) v(q_p) v(q_n) v(lo_p) v(lo_n)")
    return "\n".join(lines)


def ac_deck(setting, codes, start=None):
    return setting.fill("henqg_ac.sp.template", code=codes[0], codes=" ".join(map(str, codes)),
                        analyses=analyses(setting, codes), **ngspice.start_lines(start))


def parts(log, codes):
    """Each code's part of the log, or SimulationError with the reason it has none.

    A code's part must show a new operating-point plot and a new .ac plot, because
    when an analysis fails ngspice keeps the plot before it, whose values are stale.
    """
    pieces = MARK.split(log)
    text, current = {}, None
    for index in range(1, len(pieces), 3):
        kind, word, after = pieces[index], pieces[index + 1], pieces[index + 2]
        if kind == "code":
            current = int(word)
            text[current] = {"plots": [], "log": after}
        elif current is not None:
            text[current]["plots"].append(word)
            text[current]["log"] += after
    found, seen = {}, set()
    for code in codes:
        if code not in text:
            found[code] = ngspice.SimulationError(f"code {code}: the run ended before it")
            continue
        plots = text[code]["plots"]
        if len(plots) != 2 or not plots[0].startswith("op") or not plots[1].startswith("ac") or seen & set(plots):
            found[code] = ngspice.SimulationError(f"code {code}: no new analysis plots ({' '.join(plots) or 'none'})")
            continue
        seen |= set(plots)
        found[code] = text[code]["log"]
    return found


def first_point(setting):
    """A .nodeset from the first code's operating point, solved from scratch, or None when it failed.

    From scratch an operating point takes dynamic gmin stepping, and an .ac run would
    repeat it, so this run solves the operating point alone.
    """
    text = setting.fill("henqg_ac.sp.template", code=FIRST_CODE, codes=FIRST_CODE, start="",
                        analyses=f"op\nprint all > {ngspice.NODES_FILE}")
    try:
        ngspice.run(text, setting.folder, "first")
        return ngspice.start_point(setting.folder, None, setting.vdd)
    except (ngspice.SimulationError, OSError):
        return None


def run_codes(setting, codes, name, start=None):
    """Operating point and .ac of each code in one ngspice run. Whether a code counts is judged later, against the other codes."""
    folder = setting.folder
    try:
        log = ngspice.run(ac_deck(setting, codes, start), folder, name, checked=False)
    except ngspice.SimulationError as error:
        return {code: CodeRun(code, False, str(error)) for code in codes}
    try:
        ngspice.check(MARK.split(log)[0], name)
    except ngspice.SimulationError as error:
        return {code: CodeRun(code, False, str(error)) for code in codes}
    runs = {}
    for code, part in parts(log, codes).items():
        try:
            if isinstance(part, ngspice.SimulationError):
                raise part
            ngspice.check(part, f"code {code}")
            found = ngspice.values(part)
            ngspice.need(found, *LOOP_VALUES)
        except ngspice.SimulationError as error:
            runs[code] = CodeRun(code, False, str(error))
            continue
        frequency, nodes = ngspice.read_complex(folder / f"ac_{code}.txt", 6)
        drive = nodes[4] - nodes[5]
        runs[code] = CodeRun(code, True, "", found, iq.balance(frequency, *nodes[:4], drive=drive))
    return runs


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
    start = first_point(setting)
    codes = list(facts.CODES)
    runs = run_codes(setting, codes[:1], "codes_first", start)
    if start and ngspice.stepped((setting.folder / "codes_first.log").read_text()):
        start = None
    runs |= run_codes(setting, codes[1:], "codes", start)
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
