import argparse
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from henqg import balance as iq  # noqa: E402
from henqg import facts, ngspice, probes, trim  # noqa: E402

OUT = ROOT / "build" / "budgets"  # each run adds its commit or worktree below
WORK = ROOT / "build" / "work" / "budgets"
TABLES = ROOT / "build" / "tables"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

CELLS = ["lo_driver", "ppf_core", "opamp_miller", "code_mirror", "loop_bias", "lo_buffer", "replica_loop", "henqg"]
FIRST_CUT = "5e00525"
JOBS = 3  # ngspice runs at once, one thread each
BAND = facts.BAND
POINTS = trim.POINTS

GAIN_CORNERS = ("tt", "ss_hot")
MISMATCH_CORNER = "ss_hot"  # at the code the trim selects there without mismatch
SAMPLES = 20
FLOOR_CORNER = "ss_hot"
FLOOR_CODES = range(10, 16)

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rsil", "rhigh", "rppd", "cap_cmim", "npn13g2")  # as words_of spells them
RESISTORS = ("rsil", "rhigh", "rppd")
COUPLING_FARADS = 1e-9
TINY_JUNCTION = "as=1e-18 ad=1e-18 ps=1e-9 pd=1e-9"  # a nonzero as stops the kit computing the areas

# Mismatch groups, by subcircuit and instance-name prefix; the longest prefix wins.
# The rhigh feeds carry no current and sit on 68 ohm nodes, so they ride with stage 1.
GROUPS = {
    "triode units": [("ppf_unit", "")],
    "C2": [("ppf_core", "xc2_")],
    "neutralizers": [("ppf_core", "xrn"), ("ppf_core", "xcn")],
    "stage 1": [("ppf_core", "xr1_"), ("ppf_core", "xc1_"), ("ppf_core", "xrf"), ("ppf_core", "xro")],
    "loop": [("opamp_miller", ""), ("code_mirror", ""), ("loop_bias", "")],
    "followers": [("lo_buffer", ""), ("lo_driver", "xrtop"), ("lo_driver", "xrmid"), ("lo_driver", "xmbn"),
                  ("lo_driver", "xcbb"), ("lo_driver", "xcbn")],
    "driver": [("lo_driver", "")],
}

# finer splits of the two groups that dominate, each inside its own group
SPLITS = {
    "follower transistors": [("lo_buffer", "xq")],
    "follower sinks and their bias": [("lo_buffer", "xms"), ("lo_driver", "xrtop"), ("lo_driver", "xrmid"), ("lo_driver", "xmbn"),
                                      ("lo_driver", "xcbb"), ("lo_driver", "xcbn")],
    "follower coupling, stopper and rebias": [("lo_buffer", "xcc"), ("lo_buffer", "xrs"), ("lo_buffer", "xrb")],
    "unit transistors": [("ppf_unit", "xm")],
    "unit gate resistors": [("ppf_unit", "xrg")],
}


# NETLIST

class Netlist:
    """The macro's sizes and cells as lines, each tagged with its subcircuit."""

    def __init__(self, sizes, cells):
        self.sizes = sizes
        self.lines = []
        for text in cells:
            inside = None
            for line in text.splitlines():
                words = line.split()
                if words and words[0].lower() == ".subckt":
                    inside = words[1]
                self.lines.append([inside, line])
                if words and words[0].lower() == ".ends":
                    inside = None

    @classmethod
    def current(cls):
        folder = ROOT / "circuits"
        return cls((folder / "sizes.inc").read_text(), [(folder / f"{cell}.spice").read_text() for cell in CELLS])

    @classmethod
    def at(cls, commit):
        def show(path):
            return subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, check=True, capture_output=True, text=True).stdout
        return cls(show("circuits/sizes.inc"), [show(f"circuits/{cell}.spice") for cell in CELLS])

    def copy(self):
        other = Netlist.__new__(Netlist)
        other.sizes = self.sizes
        other.lines = [list(entry) for entry in self.lines]
        return other

    def text(self):
        return self.sizes + "\n" + "\n".join(line for _, line in self.lines) + "\n"

    def names(self, subckt, prefix=""):
        found = []
        for inside, line in self.lines:
            words = words_of(line)
            if inside == subckt and words and not words[0].startswith((".", "*")) and words[0].startswith(prefix):
                found.append(words[0].lower())
        return found

    def find(self, subckt, name):
        hits = [index for index, (inside, line) in enumerate(self.lines)
                if inside == subckt and words_of(line)[:1] == [name]]
        if len(hits) != 1:
            raise SystemExit(f"{subckt}: {len(hits)} instances named {name}")
        return hits[0]

    def words(self, subckt, name):
        return words_of(self.lines[self.find(subckt, name)][1])

    def replace(self, subckt, name, *lines):
        index = self.find(subckt, name)
        self.lines[index:index + 1] = [[subckt, line] for line in lines]

    def extend(self, subckt, name, extra):
        index = self.find(subckt, name)
        self.lines[index][1] = " ".join(self.words(subckt, name) + [extra])

    def append(self, subckt, *lines):
        ends = [index for index, (inside, line) in enumerate(self.lines) if inside == subckt and words_of(line)[:1] == [".ends"]]
        if len(ends) != 1:
            raise SystemExit(f"no subcircuit {subckt}")
        self.lines[ends[0]:ends[0]] = [[subckt, line] for line in lines]

    def instances(self):
        """Every kit device: subcircuit, name, words, and the index of its model name."""
        for inside, line in self.lines:
            words = words_of(line)
            if words and words[0].startswith("x"):
                models = [index for index, word in enumerate(words) if word in KIT_DEVICES]
                if models:
                    yield inside, words[0], words, models[0]


def words_of(line):
    return re.split(r"[;$]", line, maxsplit=1)[0].lower().split()


# CORNERS AND HEADERS

def corners():
    with open(ROOT / "signoff" / "henqg.limits.toml", "rb") as handle:
        locked = tomllib.load(handle)
    return {entry["name"]: entry for entry in locked["corner"]}


def header(corner, seed=None, extra=""):
    process = corner["process"]
    suffix = "_mismatch" if seed is not None else ""
    sections = [("cornerMOSlv", f"mos_{process}"), ("cornerMOShv", f"mos_{process}"),
                ("cornerRES", f"res_{corner.get('res', 'typ')}"), ("cornerCAP", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT", f"hbt_{corner.get('hbt', 'typ')}")]
    lines = [f".lib {MODELS / name}.lib {section}{suffix}" for name, section in sections]
    lines += [
        f".lib {MODELS / 'cornerDIO.lib'} dio_{process if process in ('ss', 'ff') else 'tt'}",
        f".include {MODELS / 'sg13g2_bondpad.lib'}",
        f".option seed={seed or 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vcc={corner['params']['vcc']}",
    ]
    return "\n".join(lines) + "\n" + extra


# RUNS

@dataclass
class Result:
    loop: dict
    balance: iq.Balance

    def at(self, field, frequency=facts.CENTRE):
        return float(getattr(self.balance, field)[int(np.argmin(np.abs(self.balance.frequency - frequency)))])

    @property
    def gain_db(self):
        return self.at("gain_db")

    @property
    def irr_db(self):
        return float(np.min(self.balance.image_rejection_db))

    @property
    def amp_db(self):
        return self.balance.amp_imbalance_db

    @property
    def phase_deg(self):
        return self.balance.phase_imbalance_deg


LOOP = {"vc": "vc", "vrs": "rs", "vrb": "vrb", "vrt": "vrt", "vcm": "vcm"}  # as the trim prints them
LOOP_PRINTS = "\n".join(f"let {name} = {probes.vector(net)}\nprint {name}" for name, net in LOOP.items())


def deck(title, corner, code, netlist, seed=None, extra=""):
    probe = ""
    if "xu0a" in netlist.names("ppf_core"):
        probe = "let unit_gds = @n.xdut.xcore.xu0a.xm.nsg13_lv_nmos[gds]\nprint unit_gds"
    return f"""{title}
{header(corner, seed, extra)}
{netlist.text()}
.param code={code} iref={facts.IREF:g} en=1 en_edge=0 ramp=0
.param lo_source=1 lo_ac=1 lo_vpp=0 lo_frequency={facts.CENTRE:g}
.include "{ROOT / 'benches' / 'setup.inc'}"
.control
op
{LOOP_PRINTS}
{probe}
ac lin {POINTS} {BAND[0]:g} {BAND[1]:g}
wrdata ac.txt v(i_p) v(i_n) v(q_p) v(q_n) v(lo_p) v(lo_n)
.endc
.end
"""


def simulate(job):
    name, text = job
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac.txt").unlink(missing_ok=True)
    try:
        log = ngspice.run(text, folder, "deck")
    except ngspice.SimulationError as error:
        raise SystemExit(f"{name}: {error}") from None
    found = ngspice.values(log)
    ngspice.need(found, *LOOP)
    frequency, nodes = ngspice.read_complex(folder / "ac.txt", 6)
    return Result(found, iq.balance(frequency, *nodes[:4], drive=nodes[4] - nodes[5]))


def run_all(jobs):
    """Run (name, deck) pairs, JOBS at a time; any failure stops the script."""
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(simulate, jobs))
    return dict(zip((name for name, _ in jobs), results))


# ELEMENT VALUES

def element_values(netlist, corner, name):
    """Kit value of every passive in the core and the driver: ohms at DC, farads at 60 GHz."""
    body, prints, keys = [], [], {}
    for index, (subckt, instance, words, model) in enumerate(netlist.instances()):
        kind = words[model]
        if subckt not in ("ppf_core", "ppf_unit", "lo_driver") or kind not in RESISTORS + ("cap_cmim",):
            continue
        params = " ".join(words[model + 1:])
        if kind in RESISTORS:
            body += [f"x{index} t{index} 0 0 {kind} {params}", f"v{index} t{index} 0 dc 0.01"]
            prints.append(("op", f"let value{index} = 0.01 / abs(i(v{index}))"))
        else:
            body += [f"x{index} t{index} 0 {kind} {params}", f"v{index} t{index} 0 dc 0 ac 1"]
            prints.append(("ac", f"let value{index} = abs(imag(i(v{index}))) / (2 * pi * {facts.CENTRE:g})"))
        keys[f"value{index}"] = (subckt, instance)
    control = []
    for analysis, command in (("op", "op"), ("ac", f"ac lin 1 {facts.CENTRE:g} {facts.CENTRE:g}")):
        control.append(command)
        for kind, line in prints:
            if kind == analysis:
                control += [line, "print " + line.split()[1]]
    text = f"element values\n{header(corner)}\n{netlist.sizes}\n" + "\n".join(body) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    found = ngspice.values(ngspice.run(text, WORK / name, "deck"))
    return {keys[key]: value for key, value in zip(keys, ngspice.need(found, *keys))}


# IDEALIZATIONS
# Each edits a netlist in place. values holds the kit values at the corner and
# unit_ohms the channel resistance of one filter unit at the code.

def ideal_driver(net, values, unit_ohms):
    for side in ("p", "n"):
        pin, base = net.words("lo_driver", f"xrs{side}")[1:3]
        followers = [name for name in net.names("lo_driver", "xq") if net.words("lo_driver", name)[2] == base]
        if not followers:
            raise SystemExit(f"no input follower on {base}")
        emitter = net.words("lo_driver", followers[0])[3]
        sinks = [name for name in net.names("lo_driver", "xms") if net.words("lo_driver", name)[1] == emitter]
        if len(sinks) != 1:
            raise SystemExit(f"{len(sinks)} sinks on {emitter}")
        net.replace("lo_driver", f"xrs{side}", f"edriver_{side} {emitter} vss {pin} vss 1")
        for name in followers + sinks:
            net.replace("lo_driver", name)


def ideal_coupling(net, values, unit_ohms):
    for side in ("p", "n"):
        plus, minus = net.words("lo_driver", f"xcc{side}")[1:3]
        net.replace("lo_driver", f"xcc{side}", f"cxcc{side} {plus} {minus} {COUPLING_FARADS:g}")


def as_ideal(net, values, subckt, name, strength=1.0):
    words = net.words(subckt, name)
    if "cap_cmim" in words:
        net.replace(subckt, name, f"c{name} {words[1]} {words[2]} {values[(subckt, name)] * strength:.6g}")
    else:
        net.replace(subckt, name, f"r{name} {words[1]} {words[2]} {values[(subckt, name)] / strength:.6g}")


def ideal_stage1(net, values, unit_ohms):
    for prefix in ("xr1_", "xc1_", "xrf", "xro"):
        for name in net.names("ppf_core", prefix):
            as_ideal(net, values, "ppf_core", name)


def ideal_junctions(net, values, unit_ohms):
    net.extend("ppf_unit", "xm", TINY_JUNCTION)


def ideal_stage2(net, values, unit_ohms):
    for name in net.names("ppf_core", "xu"):
        words = net.words("ppf_core", name)
        net.replace("ppf_core", name, f"r{name} {words[1]} {words[2]} {unit_ohms:.6g}")
    for name in net.names("ppf_core", "xc2_"):
        as_ideal(net, values, "ppf_core", name)
    for name in net.names("ppf_core", "xrn") + net.names("ppf_core", "xcn"):
        net.replace("ppf_core", name)


def ideal_output_load(net, values, unit_ohms):
    for name in net.names("henqg", "xbuf"):
        words = net.words("henqg", name)
        net.replace("henqg", name, f"ecopy_{name} {words[1]}_copy vss {words[1]} vss 1", " ".join([words[0], words[1] + "_copy"] + words[2:]))
    for name in net.names("henqg", "cw_f"):
        net.replace("henqg", name)


def ideal_followers(net, values, unit_ohms):
    for name in net.names("henqg", "xbuf"):
        words = net.words("henqg", name)
        net.replace("henqg", name, f"e{name} {words[2]} vss {words[1]} vss 1")


def ideal_neutralizer(net, values, unit_ohms, strength=1.0):
    for name in net.names("ppf_core", "xrn") + net.names("ppf_core", "xcn"):
        as_ideal(net, values, "ppf_core", name, strength)


def stronger_neutralizer(net, values, unit_ohms):
    ideal_neutralizer(net, values, unit_ohms, 1.25)


def weaker_neutralizer(net, values, unit_ohms):
    ideal_neutralizer(net, values, unit_ohms, 0.8)


def ideal_c2(net, values, unit_ohms):
    for name in net.names("ppf_core", "xc2_"):
        as_ideal(net, values, "ppf_core", name)


def ideal_feeds(net, values, unit_ohms):
    for name in net.names("ppf_core", "xrf") + net.names("ppf_core", "xro"):
        as_ideal(net, values, "ppf_core", name)


def ideal_gate_resistors(net, values, unit_ohms):
    as_ideal(net, values, "ppf_unit", "xrg")


def no_core_wire_loads(net, values, unit_ohms):
    for name in net.names("ppf_core", "cw_"):
        net.replace("ppf_core", name)


def first_cut_wire_loads(net, values, unit_ohms):
    loads = [line for subckt, line in Netlist.at(FIRST_CUT).lines if subckt == "ppf_core" and words_of(line)[:1] and words_of(line)[0].startswith("cw_")]
    net.append("ppf_core", *loads)


GAIN_STEPS = [
    ("driver", ideal_driver),
    ("coupling capacitor", ideal_coupling),
    ("stage 1", ideal_stage1),
    ("unit junctions", ideal_junctions),
    ("stage 2, bridge and neutralizer", ideal_stage2),
    ("output load", ideal_output_load),
    ("output follower", ideal_followers),
]

FLOOR_CASES = [
    ("followers", [ideal_followers]),
    ("driver", [ideal_driver]),
    ("neutralizer", [ideal_neutralizer]),
    ("unit junctions", [ideal_junctions]),
    ("C2", [ideal_c2]),
    ("rhigh feeds", [ideal_feeds]),
    ("rhigh gate resistors", [ideal_gate_resistors]),
    ("all seven above", [ideal_followers, ideal_driver, ideal_neutralizer, ideal_junctions, ideal_c2, ideal_feeds, ideal_gate_resistors]),
    ("stage 1 (R1, C1, feeds)", [ideal_stage1]),
    ("stage 2 (units, C2, no neutralizer)", [ideal_stage2]),
    ("neutralizer 25% stronger", [stronger_neutralizer]),
    ("neutralizer 20% weaker", [weaker_neutralizer]),
]


# IDEAL FILTER

def ideal_filter(net, frequency):
    """Nodal solution of the ideal R and C left in ppf_core, inp and inn driven with 1 V differential."""
    sources = {"inp": 0.5, "inn": -0.5}
    grounds = {"vss", "vcm", "0"}
    elements = []
    for subckt, line in net.lines:
        words = words_of(line)
        if subckt != "ppf_core" or not words or words[0][0] not in "rc":
            continue
        elements.append((words[0][0], words[1], words[2], ngspice.number(words[3])))
    nodes = sorted({node for _, a, b, _ in elements for node in (a, b)} - set(sources) - grounds)
    index = {node: k for k, node in enumerate(nodes)}
    outputs = []
    for f in np.atleast_1d(frequency):
        matrix = np.zeros((len(nodes), len(nodes)), complex)
        current = np.zeros(len(nodes), complex)
        for kind, a, b, value in elements:
            y = 1 / value if kind == "r" else 2j * math.pi * f * value
            for here, there in ((a, b), (b, a)):
                if here in index:
                    matrix[index[here], index[here]] += y
                    if there in index:
                        matrix[index[here], index[there]] -= y
                    else:
                        current[index[here]] += y * sources.get(there, 0.0)
        volts = np.linalg.solve(matrix, current)
        outputs.append([volts[index[f"out{k}"]] for k in range(4)])
    out = np.array(outputs).T
    return iq.balance(np.atleast_1d(frequency), out[0], out[2], out[1], out[3])


def image_ratio(frequency, zero):
    return np.abs((frequency - zero) / (frequency + zero))


def two_stage_floor(first_zero):
    """Best worst-case image rejection of an unloaded ideal two-stage filter, stage-2 zero free."""
    band = np.linspace(*BAND, 71)
    candidates = np.linspace(40e9, 90e9, 1001)
    worst = [np.max(image_ratio(band, first_zero) * image_ratio(band, zero)) for zero in candidates]
    best = int(np.argmin(worst))
    return -20 * math.log10(worst[best]), candidates[best]


# MISMATCH BY GROUP

def mismatch_models():
    """Renamed copies of the kit's mismatch subcircuits that draw whether or not mm_ok is set.

    A kit device with mm_ok=0 changes the draws of every device after it. These copies
    always draw and scale the deviation by mm_ok, so a group sees in every sample
    exactly the draws it sees in the all-groups run.
    """
    sources = {
        "sg13g2_moslv_mod_mismatch.lib": ("sg13_lv_nmos", "sg13_lv_pmos"),
        "resistors_mod_mismatch.lib": ("rsil", "rhigh", "rppd"),
        "capacitors_mod_mismatch.lib": ("cap_cmim",),
        "sg13g2_hbt_mod_mismatch.lib": ("npn13G2",),
    }
    blocks = []
    for name, subckts in sources.items():
        lines = (MODELS / name).read_text(errors="replace").splitlines()
        for subckt in subckts:
            start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", subckt])
            end = next(k for k in range(start, len(lines)) if lines[k].split()[:1] == [".ends"])
            block = [f".subckt {subckt}_mm " + " ".join(lines[start].split()[2:])] + lines[start + 1:end] + [f".ends {subckt}_mm"]
            text = "\n".join(block)
            text = re.sub(r"^(\s*\.include\s+)(\S+)", lambda m: m.group(1) + str(MODELS / m.group(2)), text, flags=re.M)
            text = rewrite_draws(text)
            if subckt in RESISTORS:
                text, count = re.subn(r"sw_mman=1", "sw_mman='mm_ok'", text)
                if count != 1:
                    raise SystemExit(f"{subckt}: {count} sw_mman switches")
            if "mm_ok != 1" in text:
                raise SystemExit(f"{subckt}: a draw was left gated by mm_ok")
            blocks.append(text)
    path = OUT / "models" / "mismatch_by_group.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n\n".join(blocks) + "\n")
    return path


def rewrite_draws(text):
    """agauss(a, b, (mm_ok != 1 ? 0 : 1)) becomes a + mm_ok * (agauss(a, b, 1) - a), and so for gauss."""
    out, position = [], 0
    pattern = re.compile(r"\b(a?gauss)\(")
    while found := pattern.search(text, position):
        depth, cursor, commas = 1, found.end(), []
        while depth:
            character = text[cursor]
            depth += {"(": 1, ")": -1}.get(character, 0)
            if character == "," and depth == 1:
                commas.append(cursor)
            cursor += 1
        arguments = [text[a + 1:b] for a, b in zip([found.end() - 1] + commas, commas + [cursor - 1])]
        if len(arguments) != 3 or "mm_ok" not in arguments[2]:
            raise SystemExit(f"unexpected draw: {text[found.start():cursor]}")
        nominal, spread = arguments[0].strip(), arguments[1].strip()
        out.append(text[position:found.start()])
        out.append(f"({nominal} + mm_ok * ({found.group(1)}({nominal}, {spread}, 1) - ({nominal})))")
        position = cursor
    return "".join(out) + text[position:]


def group_of(subckt, name):
    matches = [(len(prefix), group) for group, members in GROUPS.items() for inside, prefix in members
               if inside == subckt and name.startswith(prefix)]
    if not matches:
        raise SystemExit(f"{subckt}.{name} belongs to no mismatch group")
    return max(matches)[1]


def member(subckt, name, members):
    return any(inside == subckt and name.startswith(prefix) for inside, prefix in members)


def with_mismatch(net, mismatched):
    """Every kit device pointed at the renamed models, with mm_ok set where mismatched(subckt, name) holds."""
    out = net.copy()
    for entry in out.lines:
        words = words_of(entry[1])
        if not words or not words[0].startswith("x"):
            continue
        models = [index for index, word in enumerate(words) if word in KIT_DEVICES]
        if not models:
            continue
        group_of(entry[0], words[0])  # every device must have a group
        words[models[0]] += "_mm"
        words.append(f"mm_ok={int(mismatched(entry[0], words[0]))}")
        entry[1] = " ".join(words)
    return out


# RECORDS

def search_code(net, corner, label):
    """The trim's choice without mismatch: every code, the loop judged, the best worst-case image rejection."""
    jobs = [(f"trim/{label}/code{code}", deck(f"trim {label} code {code}", corner, code, net)) for code in facts.CODES]
    with ThreadPoolExecutor(JOBS) as pool:
        found = list(pool.map(try_simulate, jobs))
    runs = {code: result for code, result in zip(facts.CODES, found) if result is not None}
    offset = trim.loop_offset([run.loop for run in runs.values()], corner["vdd"])
    counted = {code: run.irr_db if trim.regulates(run.loop, corner["vdd"], offset) else None for code, run in runs.items()}
    code, _ = trim.select_code(counted)
    return code


def try_simulate(job):
    try:
        return simulate(job)
    except SystemExit as error:
        print(f"* {error}: the code does not count")
        return None


def gain_budget(net, table, values, codes):
    jobs, plan = [], {}
    for corner_name in GAIN_CORNERS:
        corner, code = table[corner_name], codes[corner_name]
        base = simulate((f"gain/{corner_name}/base", deck(f"gain budget {corner_name} base", corner, code, net)))
        unit_ohms = 1 / base.loop["unit_gds"]
        edited = net.copy()
        for step, (label, idealize) in enumerate(GAIN_STEPS, 1):
            idealize(edited, values[corner_name], unit_ohms)
            jobs.append((f"gain/{corner_name}/step{step}", deck(f"gain budget {corner_name} without {label}", corner, code, edited.copy())))
            alone = net.copy()
            idealize(alone, values[corner_name], unit_ohms)
            jobs.append((f"gain/{corner_name}/alone{step}", deck(f"gain budget {corner_name} without {label} alone", corner, code, alone)))
        loaded = net.copy()
        first_cut_wire_loads(loaded, values[corner_name], unit_ohms)
        jobs.append((f"gain/{corner_name}/wire-loads", deck(f"gain budget {corner_name} with first-cut core wire loads", corner, code, loaded)))
        plan[corner_name] = (base, unit_ohms, edited)
    results = run_all(jobs)

    record = {}
    for corner_name, (base, unit_ohms, ideal) in plan.items():
        gains = [base.gain_db] + [results[f"gain/{corner_name}/step{step}"].gain_db for step in range(1, len(GAIN_STEPS) + 1)]
        nodal = float(ideal_filter(ideal, facts.CENTRE).gain_db[0])
        if abs(gains[-1] - nodal) > 0.05:
            raise SystemExit(f"{corner_name}: the idealized macro gives {gains[-1]:.3f} dB, the ideal filter {nodal:.3f} dB")
        record[corner_name] = {
            "code": codes[corner_name], "total": gains[0], "ideal": gains[-1], "ideal_nodal": nodal,
            "entries": [gains[step - 1] - gains[step] for step in range(1, len(gains))],
            "alone": [gains[0] - results[f"gain/{corner_name}/alone{step}"].gain_db for step in range(1, len(GAIN_STEPS) + 1)],
            "wire_loads": results[f"gain/{corner_name}/wire-loads"].gain_db - gains[0],
            "unit_ohms": unit_ohms, "vc": base.loop["vc"], "irr": base.irr_db, "amp": base.amp_db, "phase": base.phase_deg,
        }
    return record


def floor_record(net, label, first_cut, table, values, first_values):
    corner = table[FLOOR_CORNER]
    cases = {
        label: (net, values, FLOOR_CASES + [("first-cut core wire loads added", [first_cut_wire_loads])]),
        f"first cut {FIRST_CUT}": (first_cut, first_values, FLOOR_CASES + [("core wire loads removed", [no_core_wire_loads])]),
    }
    jobs = [(f"floor/{slug(cut)}/as-built/code{code}", deck(f"{cut} {FLOOR_CORNER} code {code}", corner, code, netlist))
            for cut, (netlist, _, _) in cases.items() for code in FLOOR_CODES]
    results = run_all(jobs)
    units = {(cut, code): 1 / results[f"floor/{slug(cut)}/as-built/code{code}"].loop["unit_gds"] for cut in cases for code in FLOOR_CODES}

    jobs = []
    for cut, (netlist, cut_values, variants) in cases.items():
        for label, steps in variants:
            for code in FLOOR_CODES:
                edited = netlist.copy()
                for idealize in steps:
                    idealize(edited, cut_values, units[cut, code])
                jobs.append((f"floor/{slug(cut)}/{slug(label)}/code{code}", deck(f"{cut} without {label} code {code}", corner, code, edited)))
    results.update(run_all(jobs))

    record = {}
    for cut, (netlist, cut_values, variants) in cases.items():
        rows = []
        for label in ["as built"] + [label for label, _ in variants]:
            runs = {code: results[f"floor/{slug(cut)}/{slug(label)}/code{code}"] for code in FLOOR_CODES}
            rows.append({"case": label, **best_code(runs, corner["vdd"])})
        first_zero = 1 / (2 * math.pi * cut_values[("ppf_core", "xr1_0")] * cut_values[("ppf_core", "xc1_0")])
        floor, second_zero = two_stage_floor(first_zero)
        band = np.linspace(*BAND, POINTS)
        ideal_codes = {}
        for code in FLOOR_CODES:
            edited = netlist.copy()
            for idealize in (ideal_stage1, ideal_stage2, no_core_wire_loads):
                idealize(edited, cut_values, units[cut, code])
            ideal_codes[code] = float(np.min(ideal_filter(edited, band).image_rejection_db))
        record[cut] = {"rows": rows, "first_zero": first_zero, "floor": floor, "second_zero": second_zero, "ideal_codes": ideal_codes}
    return record


def best_code(runs, vdd):
    offset = trim.loop_offset([run.loop for run in runs.values()], vdd)
    counted = {code: run.irr_db for code, run in runs.items() if trim.regulates(run.loop, vdd, offset)}
    if not counted:
        raise SystemExit(f"no code from {min(runs)} to {max(runs)} regulates")
    code, _ = trim.select_code(counted)
    run = runs[code]
    return {"code": code, "irr": run.irr_db, "amp": run.amp_db, "phase": run.phase_deg,
            "by_code": {str(c): r.irr_db for c, r in runs.items()}, "dropped": sorted(set(runs) - set(counted))}


def mismatch_record(net, table, code):
    corner = table[MISMATCH_CORNER]
    models = f".include {mismatch_models()}\n"
    choices = {group: (lambda subckt, name, group=group: group_of(subckt, name) == group) for group in GROUPS}
    choices.update({split: (lambda subckt, name, split=split: member(subckt, name, SPLITS[split])) for split in SPLITS})
    choices["all groups"] = lambda subckt, name: True
    choices["no group"] = lambda subckt, name: False

    def job(label, seed):
        return (f"mismatch/{slug(label)}/seed{seed}",
                deck(f"mismatch {label} seed {seed}", corner, code, with_mismatch(net, choices[label]), seed, models))

    # the copies must reproduce the kit, and mismatch must reach every group
    checks = [("mismatch/nominal", deck("nominal", corner, code, net))]
    checks += [(f"mismatch/kit/seed{seed}", deck(f"kit mismatch seed {seed}", corner, code, net, seed)) for seed in (1, 2)]
    checks += [job(label, seed) for label in choices for seed in (1, 2)]
    found = run_all(checks)
    nominal = found["mismatch/nominal"]
    for seed in (1, 2):
        if differs(found[f"mismatch/kit/seed{seed}"], found[f"mismatch/all-groups/seed{seed}"], 1e-9):
            raise SystemExit(f"seed {seed}: the renamed models do not reproduce the kit's mismatch")
        if differs(found[f"mismatch/no-group/seed{seed}"], nominal, 1e-9):
            raise SystemExit(f"seed {seed}: the renamed models with every group off differ from the nominal models")
    # The driver reaches I and Q only as common mode, which cancels in each differential
    # output, so the gain is the figure that shows whether its mismatch took effect.
    for label in list(GROUPS) + list(SPLITS):
        if not differs(found[f"mismatch/{slug(label)}/seed1"], found[f"mismatch/{slug(label)}/seed2"], 1e-6):
            raise SystemExit(f"{label}: two samples give the same figures, so the group is not mismatched")

    labels = list(GROUPS) + ["all groups"] + list(SPLITS)
    found.update(run_all([job(label, seed) for label in labels for seed in range(3, SAMPLES + 1)]))

    record = {"code": code, "nominal": {"amp": nominal.amp_db, "phase": nominal.phase_deg, "irr": nominal.irr_db}, "groups": {}}
    shifts = {}
    for label in labels:
        runs = [found[f"mismatch/{slug(label)}/seed{seed}"] for seed in range(1, SAMPLES + 1)]
        amp = [signed_worst(run.balance.amplitude_db - nominal.balance.amplitude_db) for run in runs]
        phase = [signed_worst(run.balance.phase_deg - nominal.balance.phase_deg) for run in runs]
        shifts[label] = np.array([[run.at(field) - nominal.at(field) for run in runs] for field in ("amplitude_db", "phase_deg")])
        record["groups"][label] = {
            "amp_sigma": float(np.std(amp, ddof=1)), "amp_worst": max(run.amp_db for run in runs),
            "phase_sigma": float(np.std(phase, ddof=1)), "phase_worst": max(run.phase_deg for run in runs),
            "gain_sigma": float(np.std([run.gain_db for run in runs], ddof=1)),
            "irr_worst": min(run.irr_db for run in runs),
            "vc_high": max(run.loop["vc"] for run in runs),
        }
    groups = record["groups"]
    record["rss"] = {field: float(math.sqrt(sum(groups[group][field] ** 2 for group in GROUPS))) for field in ("amp_sigma", "phase_sigma")}
    # one seed draws the same deviations for a group alone and for all groups, so the shifts add sample by sample
    residual = sum(shifts[group] for group in GROUPS) - shifts["all groups"]
    record["sum_residual"] = {"amp": float(np.sqrt(np.mean(residual[0] ** 2))), "phase": float(np.sqrt(np.mean(residual[1] ** 2)))}
    return record


def differs(first, second, tolerance):
    return any(abs(first.at(field) - second.at(field)) > tolerance for field in ("gain_db", "amplitude_db", "phase_deg"))


def signed_worst(values):
    return float(values[int(np.argmax(np.abs(values)))])


def slug(label):
    return re.sub(r"[^a-z0-9]+", "-", label.lower()).strip("-")


# TABLES

def markdown(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def gain_table(record):
    corners = list(record)
    head = ["Idealized, in this order"]
    for name in corners:
        head += [f"{name} code {record[name]['code']} (dB)", f"{name} alone (dB)"]
    rows = [[label] + [f"{record[name][field][step]:+.2f}" for name in corners for field in ("entries", "alone")]
            for step, (label, _) in enumerate(GAIN_STEPS)]
    rows.append(["ideal two-stage filter that remains"] + [cell for name in corners for cell in (f"{record[name]['ideal']:.2f}", "")])
    rows.append(["total, input pins to the weaker output at 60 GHz"] + [cell for name in corners for cell in (f"{record[name]['total']:.2f}", "")])
    notes = [f"{name}: vc {entry['vc']:.3f} V, unit {entry['unit_ohms']:.0f} ohm, nodal ideal filter {entry['ideal_nodal']:.2f} dB, "
             f"worst IRR {entry['irr']:.2f} dB, amplitude {entry['amp']:.3f} dB, phase {entry['phase']:.2f} deg, "
             f"first-cut core wire loads added {entry['wire_loads']:+.2f} dB"
             for name, entry in record.items()]
    return markdown(head, rows) + "\n\n" + "\n".join(notes)


def mismatch_table(record):
    head = ["Mismatched", "amplitude sigma (dB)", "amplitude worst of 20 (dB)", "phase sigma (deg)", "phase worst of 20 (deg)",
            "gain sigma (dB)", "IRR worst of 20 (dB)"]
    rows = []
    for label, group in record["groups"].items():
        rows.append([label, f"{group['amp_sigma']:.4f}", f"{group['amp_worst']:.3f}", f"{group['phase_sigma']:.3f}",
                     f"{group['phase_worst']:.3f}", f"{group['gain_sigma']:.4f}", f"{group['irr_worst']:.1f}"])
        if label == list(GROUPS)[-1]:
            rows.append(["root-sum-square of the groups", f"{record['rss']['amp_sigma']:.4f}", "", f"{record['rss']['phase_sigma']:.3f}", "", "", ""])
    nominal = record["nominal"]
    notes = [f"code {record['code']}; no mismatch: amplitude {nominal['amp']:.3f} dB, phase {nominal['phase']:.3f} deg, IRR {nominal['irr']:.1f} dB",
             f"sum of the group shifts against the all-groups shift at 60 GHz, rms residual: amplitude {record['sum_residual']['amp']:.4f} dB, "
             f"phase {record['sum_residual']['phase']:.3f} deg"]
    return markdown(head, rows) + "\n\n" + "\n".join(notes)


def floor_table(record):
    head = ["Core", "Idealized alone", "best code", "worst IRR (dB)", "amplitude (dB)", "phase (deg)", "IRR at codes 10 to 15 (dB)"]
    rows, notes = [], []
    for cut, entry in record.items():
        for row in entry["rows"]:
            by_code = " ".join(f"{value:.1f}" for value in row["by_code"].values())
            rows.append([cut, row["case"], row["code"], f"{row['irr']:.2f}", f"{row['amp']:.3f}", f"{row['phase']:.2f}", by_code])
        ideal = " ".join(f"{value:.1f}" for value in entry["ideal_codes"].values())
        notes.append(f"{cut}: stage-1 zero {entry['first_zero'] / 1e9:.1f} GHz, unloaded two-stage floor {entry['floor']:.2f} dB "
                     f"with the stage-2 zero at {entry['second_zero'] / 1e9:.1f} GHz; ideal R and C at codes 10 to 15: {ideal} dB")
    return markdown(head, rows) + "\n\n" + "\n".join(notes)


# MAIN

def fingerprint():
    digest = hashlib.md5()
    for path in sorted((ROOT / "circuits").iterdir()):
        digest.update(path.read_bytes())
    return digest.hexdigest()


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def main():
    global OUT, WORK
    parser = argparse.ArgumentParser(description="gain, mismatch and ss_hot floor budgets of the whole macro")
    parser.add_argument("--commit", help="take the circuits from this commit instead of the working tree")
    options = parser.parse_args()

    if not (TABLES / ".spiceinit").is_file():
        sys.exit(f"{TABLES / '.spiceinit'} is missing; run make tables")
    os.environ["SPICE_USERINIT_DIR"] = str(TABLES)

    started = fingerprint()
    if options.commit:
        net = Netlist.at(options.commit)
        label = git("rev-parse", "--short", options.commit)
        source = f"circuits of commit {git('rev-parse', options.commit)}"
    else:
        net = Netlist.current()
        label = "worktree"
        changed = git("status", "--short", "circuits")
        source = f"working tree at {git('rev-parse', 'HEAD')}" + (f", modified: {' '.join(changed.split())}" if changed else ", circuits as committed")
    OUT, WORK = OUT / label, WORK / label
    OUT.mkdir(parents=True, exist_ok=True)
    first_cut = Netlist.at(FIRST_CUT)
    table = corners()

    values = {name: element_values(net, table[name], f"values/{name}") for name in set(GAIN_CORNERS) | {FLOOR_CORNER}}
    first_values = element_values(first_cut, table[FLOOR_CORNER], "values/first-cut")
    codes = {name: search_code(net, table[name], name) for name in set(GAIN_CORNERS) | {MISMATCH_CORNER}}

    gain = gain_budget(net, table, values, codes)
    floor = floor_record(net, label, first_cut, table, values[FLOOR_CORNER], first_values)
    mismatch = mismatch_record(net, table, codes[MISMATCH_CORNER])

    if not options.commit and fingerprint() != started:
        sys.exit("a circuit changed during the run")
    run = [f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC", source, "selected codes: "
           + ", ".join(f"{name} {code}" for name, code in sorted(codes.items())), *(line for line in net.sizes.splitlines() if line.startswith("*"))]
    sections = {"run": "\n".join(run), "gain": gain_table(gain), "mismatch": mismatch_table(mismatch), "floor": floor_table(floor)}
    for name, text in sections.items():
        (OUT / f"{name}.md").write_text(text + "\n")
        print(f"== {name}\n{text}\n")
    (OUT / "budgets.json").write_text(json.dumps({"codes": codes, "gain": gain, "mismatch": mismatch, "floor": floor}, indent=1, default=float))


if __name__ == "__main__":
    main()
