import os
import re
import string
import subprocess
from pathlib import Path

import numpy as np

from henqg import facts, probes

ROOT = facts.ROOT
BENCHES = ROOT / "benches"

# levels above the leaf blocks, which the netlist from signoff does not carry
PARENTS = ["circuits/replica_loop.spice", "circuits/henqg.spice"]

# A failed gmin step is not listed, because ngspice goes on to source stepping and
# reports that only if it fails as well.
FAILURE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
    r"source stepping failed|iteration limit reached|no such vector|"
    r"measure .* failed|is not a valid .* line|unable to open|undefined parameter",
    re.I | re.M,
)
# a failed operating point that ngspice quietly replaces with a transient one
FALLBACK = re.compile(r"transient op|op analysis failed|no convergence in dc", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?=\s|$)", re.M)


class SimulationError(RuntimeError):
    pass


class MeasureError(ValueError):
    pass


# START FROM A KNOWN OPERATING POINT
# From scratch an operating point of the macro needs dynamic gmin stepping (about 500
# iterations); from a .nodeset of a solved code it takes about ten. Only the code pins,
# their inverters and the mirror legs' gates move with the code, and a leg's gate takes
# the iref line's voltage when its bit is set.
NODES_FILE = "nodes.txt"
NODE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def stepped(log):
    """Whether an operating point in the log needed gmin or source stepping.

    At ss_hot a .nodeset start does not converge directly and steps gmin, which takes
    longer than a start from scratch, so a bench drops the start when it sees this.
    """
    return bool(re.search(r"starting (dynamic )?gmin stepping|starting source stepping", log, re.I))


def start_lines(start=None, dump=False):
    """Template values: include a .nodeset file, and print every node after the first op."""
    return {"start": f'.include "{start}"' if start else "", "dump": f"print all > {NODES_FILE}" if dump else ""}


def start_point(folder, code, vdd):
    """A .nodeset file for code from the operating point that an earlier run printed into folder.

    With code None the code's own nets are left out, for a run that steps through codes.
    """
    text = (Path(folder) / NODES_FILE).read_text()
    nodes = {name: float(value) for name, value in NODE.findall(text)}
    if "iref" not in nodes:
        raise SimulationError(f"{NODES_FILE} holds no operating point")
    lines = []
    for name, value in nodes.items():
        bit = re.search(r"code(\d)(_s|_b)?$", name)
        gate = re.search(r"gate(\d)$", name)
        if code is None and (bit or gate):
            continue
        if bit:
            level = (code >> int(bit.group(1))) & 1
            value = (1 - level) * vdd if bit.group(2) == "_b" else level * vdd
        elif gate:
            value = nodes["iref"] * ((code >> int(gate.group(1))) & 1)
        lines.append(f".nodeset v({name})={value:.10g}")
    path = Path(folder) / f"start_{'codes' if code is None else code}.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


# RUNS
class Setting:
    """What signoff hands a command bench: header, netlist, folder and corner."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set; run the bench through signoff") from None
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcc = float(os.environ["SIGNOFF_VCC"])
        self.temperature = float(os.environ["SIGNOFF_TEMP"])
        self.sample = os.environ.get("SIGNOFF_SEED", "")
        self.iref = reference_current(os.environ.get("SIGNOFF_IREF"))

    def deck(self, title, body, parents=PARENTS):
        lines = [title, f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / parent}"' for parent in parents]
        return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"

    def fill(self, template, **values):
        """A deck from one of the templates in benches/, with this run's header, netlist and iref."""
        return fill(template, SIGNOFF_HEADER=self.header, SIGNOFF_NETLIST=self.netlist, iref=f"{self.iref:.6g}", **values)


def reference_current(word):
    """iref in amperes from the row's parameter, such as 11u, or the pin table's value when no row sets it."""
    if word is None:
        return facts.IREF
    try:
        current = number(word)
    except ValueError:
        raise SystemExit(f"SIGNOFF_IREF is {word!r}, not a current") from None
    if not 0 < current < 1e-3:
        raise SystemExit(f"SIGNOFF_IREF is {word!r}, outside any reference current")
    return current


def fill(template, **values):
    """The text of benches/TEMPLATE with its $names replaced. A name left without a value raises KeyError.

    The probed nets (probes.NETS) and the LO frequency are always given.
    """
    known = {"ROOT": ROOT, "frequency": f"{facts.CENTRE:g}", **probes.NETS, "driver": probes.DRIVER}
    return string.Template((BENCHES / template).read_text()).substitute(known | values)


def run(text, folder, name, checked=True):
    """Run one deck; return its log, or raise SimulationError with the cause.

    An unchecked run leaves the log to the caller, who checks it part by part.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}")
    if checked:
        check(log, name)
    return log


def check(log, name):
    """Raise SimulationError when the log shows a failed or replaced analysis."""
    if found := FAILURE.search(log):
        raise SimulationError(f"{name}: {found.group(0).strip()}")
    if found := FALLBACK.search(log):
        raise SimulationError(f"{name}: operating point did not converge ({found.group(0).strip()})")


# LOGS

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(word):
    """A SPICE value such as 1.2e-15, 5f or 10meg; units after the scale are ignored."""
    found = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not found:
        raise ValueError(f"not a SPICE number: {word}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def values(log):
    """Every 'name = number' line of a log, the last one winning."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the log has no {', '.join(missing)}")
    return [found[name] for name in names]


# DATA FILES

def read_table(path, columns):
    """Rows of an ngspice wrdata file, each with exactly this many numbers."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise")
    return table


def read_complex(path, count):
    """Frequency and count complex vectors from an ngspice wrdata file."""
    table = read_table(path, 3 * count)
    for column in range(3, 3 * count, 3):
        if not np.allclose(table[:, column], table[:, 0]):
            raise MeasureError(f"{path}: the frequency columns disagree")
    return table[:, 0], [table[:, column + 1] + 1j * table[:, column + 2] for column in range(0, 3 * count, 3)]


def read_real(path, count):
    """Time and count real vectors from an ngspice wrdata file."""
    table = read_table(path, 2 * count)
    for column in range(2, 2 * count, 2):
        if not np.allclose(table[:, column], table[:, 0]):
            raise MeasureError(f"{path}: the time columns disagree")
    return table[:, 0], [table[:, column + 1] for column in range(0, 2 * count, 2)]
