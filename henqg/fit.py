import re
from dataclasses import dataclass

import numpy as np

from henqg import facts, ngspice, trim

TNOM = 27.0
TEMPERATURES = tuple(sorted({corner.temperature for corner in facts.corners().values()}))  # passives' laws
OMEGA = 2 * np.pi * facts.CENTRE
SIGMA_COUNT = 100  # separate instances a device for the kit's mismatch
LEADING, LAGGING = 1, 3  # C2 and the neutralizer come from stage-2 inputs k+1 and k+3


class FitError(RuntimeError):
    pass


def kit_value(text, element, key):
    """A parameter of one element line, such as l of the first string unit."""
    found = re.search(rf"^{element}\s.*?\b{key}=([0-9.]+)u", text, re.I | re.M)
    if not found:
        raise FitError(f"no {key} on {element}")
    return float(found.group(1))


def string_unit(netlist_text):
    """Width and length of the first unit of the VRT string, the rppd at vrt_ref in loop_bias.

    An extracted loop_bias numbers its devices anew, so the unit is found by its net.
    """
    for line in subckt_text(netlist_text, "loop_bias").splitlines():
        words = line.split()
        if len(words) > 4 and words[0][0] in "xX" and words[4].lower() == "rppd" and "vrt_ref" in words[1:3]:
            return kit_value(line, words[0], "w"), kit_value(line, words[0], "l")
    raise FitError("loop_bias has no rppd unit at vrt_ref")


# PASSIVES

def passives_deck(setting, string_w, string_l):
    steps = []
    for index, step_temperature in enumerate(TEMPERATURES):
        steps += [f"option temp={step_temperature:g}", "op"]
        steps += [f"let {name}_t{index} = 0.01 / -i(v{name})\nprint {name}_t{index}" for name in ("r1", "rn", "str")]
        steps += [f"ac lin 1 {facts.CENTRE:g} {facts.CENTRE:g}"]
        steps += [f"let c{stage}_t{index} = -imag(i(vc{stage})) / {OMEGA:.8g}\nprint c{stage}_t{index}" for stage in (1, 2)]
    body = f"""
vr1 r1 0 dc 0.01 ac 1
xr1 r1 0 0 rsil w={{r1_w}} l={{r1_l}}
vrn rn 0 dc 0.01 ac 1
xrn rn 0 0 rppd w={{rn_w}} l={{rn_l}}
vstr str 0 dc 0.01 ac 1
xstr str 0 0 rppd w={string_w}u l={string_l}u
vc1 c1 0 dc 0 ac 1
xc1 c1 0 cap_cmim w={{c1_w}} l={{c1_l}}
vc2 c2 0 dc 0 ac 1
xc2 c2 0 cap_cmim w={{c2_w}} l={{c2_l}}
.control
{chr(10).join(steps)}
option temp={setting.temperature:g}
ac lin 1 {facts.CENTRE:g} {facts.CENTRE:g}
let r1_cend = -imag(i(vr1)) / {OMEGA:.8g}
let rn_cend = -imag(i(vrn)) / {OMEGA:.8g}
print r1_cend rn_cend
.endc
"""
    return setting.deck("henqg model: filter passives at three temperatures", body, parents=[])


def temperature_law(values):
    """Value at tnom and its first and second temperature coefficients."""
    shift = np.array(TEMPERATURES) - TNOM
    second, first, at_tnom = np.polyfit(shift, values, 2)
    return at_tnom, first / at_tnom, second / at_tnom


# REPLICA LOOP

def loop_deck(setting, code):
    return setting.fill("replica_loop.sp.template", **trim.code_values(code))


def run_loop(setting):
    """The loop's operating point at every code, and the codes at which it regulates."""
    found = {}
    for code in facts.CODES:
        try:
            log = ngspice.run(loop_deck(setting, code), setting.folder, f"loop_{code}")
            values = ngspice.values(log)
            ngspice.need(values, "vc", "vrs", "vrb", "vrt", "vcm", "replica_a")
            found[code] = values
        except ngspice.SimulationError:
            continue
    offset = trim.loop_offset(found.values(), setting.vdd)
    regulating = {code: values for code, values in found.items() if trim.regulates(values, setting.vdd, offset)}
    if len(regulating) < 3:
        raise FitError(f"the replica loop regulates at {len(regulating)} codes")
    return regulating


# UNIT TRIODE

def unit_deck(setting, loops, unit):
    """One filter unit at each code's bias: DC at the replica's terminals, then its two-port at VCM."""
    steps = []
    for code, loop in loops.items():
        steps += [
            f"alter vgate dc={loop['vc']:.6f}",
            f"alter vd dc={loop['vrt']:.6f}",
            f"alter vs dc={loop['vrs']:.6f}",
            "op",
            f"let dc_{code} = -i(vd) / (v(d) - v(s))",
            f"print dc_{code}",
            f"alter vd dc={loop['vcm']:.6f}",
            f"alter vs dc={loop['vcm']:.6f}",
        ]
        for driven in ("d", "s"):
            other = "s" if driven == "d" else "d"
            steps += [
                f"alter v{driven} ac=1",
                f"alter v{other} ac=0",
                f"ac lin 3 {facts.CENTRE - 1e9:g} {facts.CENTRE + 1e9:g}",
                "let drain_in = -i(vd)",
                "let source_in = -i(vs)",
                f"wrdata unit_{code}_{driven}.txt drain_in source_in",
            ]
    body = f"""
vgate gate_feed 0 dc 0.9
vd d 0 dc 0.2 ac 0
vs s 0 dc 0.1 ac 0
{chr(10).join(unit.lines())}
.control
{chr(10).join(steps)}
.endc
"""
    return setting.deck("henqg model: one filter unit at the loop's bias", body, parents=[])


@dataclass
class Unit:
    g_dc: float  # at the replica's terminals
    g_ac: float  # input to output at VCM and 60 GHz
    bridge_c: float
    c_in: float
    g_in: float
    c_out: float
    g_out: float


def read_unit(folder, code, g_dc):
    """Pi model of one unit from its admittances, the source (stage-2 input) driven and then the drain."""
    columns = {}
    for driven in ("d", "s"):
        _, (drain, source) = ngspice.read_complex(folder / f"unit_{code}_{driven}.txt", 2)
        columns[driven] = (drain[1], source[1])  # the middle point, 60 GHz
    y_dd, y_sd = columns["d"]
    y_ds, y_ss = columns["s"]
    series = -(y_sd + y_ds) / 2
    shunt_in, shunt_out = y_ss - series, y_dd - series
    return Unit(g_dc, series.real, series.imag / OMEGA, shunt_in.imag / OMEGA, shunt_in.real,
                shunt_out.imag / OMEGA, shunt_out.real)


# FOLLOWER AND DRIVER

def ports_deck(setting):
    return setting.fill("lo_ports.sp.template", points=trim.POINTS, band_low=f"{facts.BAND[0]:g}", band_high=f"{facts.BAND[1]:g}")


NO_SERIES_C = 1e-9  # farads, under 3 milliohm at 60 GHz


def read_ports(folder, log):
    """The driver as a Thevenin source behind R and a series L and C, its gain from the source's open-circuit
    voltage, and the follower's input as G and C."""
    (gain,) = ngspice.need(ngspice.values(log), "driver_gain")
    frequency, (driver, follower) = ngspice.read_complex(folder / "ports.txt", 2)
    omega = 2 * np.pi * frequency
    admittance = 1 / follower
    inductance, elastance = series_reactance(omega, driver.imag)
    return {
        "driver_gain": float(gain),
        "driver_r": float(np.mean(driver.real)),
        "driver_l": inductance,
        "driver_c": 1 / elastance if elastance > 1 / NO_SERIES_C else None,
        "load_g": float(np.mean(admittance.real)),
        "load_c": float(np.mean(admittance.imag / omega)),
    }


def series_reactance(omega, reactance):
    """L and 1/C of a series L and C with this reactance over the band, least squares, neither negative.

    The driver's output turns from inductive to capacitive as its pin network and sinks change,
    so either term may vanish. Over a narrow band the two terms are nearly collinear, and where
    the pair fits with a negative term the one that has the reactance's sign is fitted alone.
    """
    centre = float(np.mean(omega))
    terms, *_ = np.linalg.lstsq(np.column_stack([omega / centre, -centre / omega]), reactance, rcond=None)
    if np.all(terms >= 0):
        return float(terms[0] / centre), float(terms[1] * centre)
    if np.mean(reactance) >= 0:
        return float(np.dot(omega, reactance) / np.dot(omega, omega)), 0.0
    return 0.0, float(-np.dot(1 / omega, reactance) / np.dot(1 / omega, 1 / omega))


# WIRING

NAMED = ["inp", "inn"] + [f"b{k}" for k in range(4)] + [f"out{k}" for k in range(4)]


def subckt_text(text, name):
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.I | re.M | re.S)
    if not found:
        raise FitError(f"the netlist has no subckt {name}")
    return found.group(0)


def wiring(netlist_text, parent_text, unit):
    """Wiring capacitance of the core by the model's classes, averaged over the four branches.

    Capacitors of the core's netlist (none in the schematic) are summed between
    the named nets. Those on a unit's gate net are left to the unit bench, and
    any other net counts as ground.
    """
    core = subckt_text(netlist_text, "ppf_core")
    pairs = {}

    def add(a, b, value):
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + value

    for line in core.splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC":
            continue
        if unit.gates & set(words[1:3]):
            continue
        add(*(node if node in NAMED else "gnd" for node in words[1:3]), ngspice.number(words[3]))

    def pair(a, b):
        return pairs.get(tuple(sorted((a, b))), 0.0)

    def mean(values):
        return float(np.mean(values))

    source = {0: "inp", 1: "inp", 2: "inn", 3: "inn"}  # R1
    cap_source = {0: "inp", 1: "inn", 2: "inn", 3: "inp"}  # C1
    wire = {
        "wire_in": mean([pair(name, "gnd") for name in ("inp", "inn")]),
        "wire_b": mean([pair(f"b{k}", "gnd") for k in range(4)]),
        "wire_out": mean([pair(f"out{k}", "gnd") for k in range(4)]),
        "wire_bridge": mean([pair(f"b{k}", f"out{k}") for k in range(4)]),
        "wire_c2": mean([pair(f"b{(k + LEADING) % 4}", f"out{k}") for k in range(4)]),
        "wire_rn": mean([pair(f"b{(k + LAGGING) % 4}", f"out{k}") for k in range(4)]),
        "wire_bb": mean([pair(f"b{k}", f"b{(k + 1) % 4}") for k in range(4)]),
        "wire_c1_even": mean([pair(f"b{k}", cap_source[k]) for k in (0, 2)]),
        "wire_c1_odd": mean([pair(f"b{k}", cap_source[k]) for k in (1, 3)]),
        "wire_r1_odd": mean([pair(f"b{k}", source[k]) for k in (1, 3)]),
        "wire_through_even": mean([pair(f"out{k}", source[k]) for k in (0, 2)]),
        "wire_through_c1": mean([pair(f"out{k}", cap_source[k]) for k in (1, 3)]),
        "wire_through_r1": mean([pair(f"out{k}", source[k]) for k in (1, 3)]),
    }
    # the top level's estimated loads on the filter's own nets
    for line in parent_text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw_"):
            if words[1] in ("in_p", "in_n"):
                wire["top_in"] = ngspice.number(words[3])
            if words[1] in ("f0", "f1", "f2", "f3"):
                wire["top_out"] = ngspice.number(words[3])
    return wire


class FilterUnit:
    """One filter unit as the core's netlist draws it, between d (output), s (stage-2 input) and gate_feed (vc).

    From an extracted core it is the devices of one gate net of branch 0, the gate resistor and every
    capacitor on that gate net; from the schematic, an instance of ppf_unit.
    """

    def __init__(self, netlist_text):
        core = subckt_text(netlist_text, "ppf_core")
        rows = [line.split() for line in core.splitlines() if line.strip() and line.split()[0][0] in "xXcC"]
        if any(len(words) >= 6 and words[1:5] == ["out0", "b0", "vc", "vss"] and words[5].lower() == "ppf_unit" for words in rows):
            self.extracted, self.gates, self.count = False, set(), sum(
                1 for words in rows if len(words) >= 6 and words[1:3] == ["out0", "b0"] and words[5].lower() == "ppf_unit")
            return
        devices = [words for words in rows if len(words) > 5 and words[0][0] in "xX" and words[5].lower() == "sg13_lv_nmos"
                   and {words[1], words[3]} == {"out0", "b0"}]
        if not devices:
            raise FitError("the core's netlist has neither ppf_unit instances nor devices between out0 and b0")
        self.extracted = True
        self.gates = {words[2] for words in rows if len(words) > 5 and words[0][0] in "xX" and words[5].lower() == "sg13_lv_nmos"}
        self.count = len({words[2] for words in devices})
        gate = devices[0][2]
        self.rows = [words for words in devices if words[2] == gate]
        self.rows += [words for words in rows if words[0][0] in "xX" and "rhigh" in (word.lower() for word in words) and gate in words[1:3]]
        self.rows += [words for words in rows if words[0][0] in "cC" and gate in words[1:3]]
        self.gate = gate

    def lines(self, suffix=""):
        if not self.extracted:
            return [f"xunit{suffix} d{suffix} s{suffix} gate_feed 0 ppf_unit"]
        names = {"out0": f"d{suffix}", "b0": f"s{suffix}", self.gate: f"g{suffix}", "vc": "gate_feed", "vss": "0"}
        lines = []
        for words in self.rows:
            count = 2 if words[0][0] in "cC" else (4 if words[5:6] and words[5].lower() == "sg13_lv_nmos" else 3)
            nodes = [names.get(node, "0") for node in words[1:1 + count]]
            lines.append(" ".join([f"{words[0]}_unit{suffix}", *nodes, *words[1 + count:]]))
        return lines

    def gate_node(self, suffix=""):
        return f"g{suffix}" if self.extracted else f"xunit{suffix}.g"


# MISMATCH

def mismatch_header(header_text):
    """The corner's header with the kit's mismatch section of each device library."""
    lines = []
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and re.search(r"corner(MOSlv|RES|CAP|HBT)\.lib$", words[1]):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        lines.append(line)
    return "\n".join(lines) + "\n"


def sigma_deck(setting, header_path, loop, unit):
    """SIGMA_COUNT separate instances of each filter device, each drawing its own mismatch."""
    lines, resistors, capacitors = [], [], []
    for index in range(SIGMA_COUNT):
        lines += [
            f"vr1_{index} r1_{index} 0 dc 0.01",
            f"xr1_{index} r1_{index} 0 0 rsil w={{r1_w}} l={{r1_l}}",
            f"vrn_{index} rn_{index} 0 dc 0.01",
            f"xrn_{index} rn_{index} 0 0 rppd w={{rn_w}} l={{rn_l}}",
            f"vc1_{index} c1_{index} 0 dc 0 ac 1",
            f"xc1_{index} c1_{index} 0 cap_cmim w={{c1_w}} l={{c1_l}}",
            f"vc2_{index} c2_{index} 0 dc 0 ac 1",
            f"xc2_{index} c2_{index} 0 cap_cmim w={{c2_w}} l={{c2_l}}",
            f"vd_{index} d_{index} 0 dc {loop['vcm']:.6f} ac 1",
            f"vs_{index} s_{index} 0 dc {loop['vcm']:.6f}",
            *unit.lines(f"_{index}"),
        ]
        resistors += [
            f"let r1_{index} = -0.01 / i(vr1_{index})",
            f"let rn_{index} = -0.01 / i(vrn_{index})",
            f"print r1_{index} rn_{index}",
        ]
        capacitors += [
            f"let c1_{index} = -imag(i(vc1_{index})) / {OMEGA:.8g}",
            f"let c2_{index} = -imag(i(vc2_{index})) / {OMEGA:.8g}",
            f"let g2_{index} = real(i(vs_{index}))",
            f"print c1_{index} c2_{index} g2_{index}",
        ]
    body = f"""
vgate gate_feed 0 dc {loop['vc']:.6f}
{chr(10).join(lines)}
.control
op
{chr(10).join(resistors)}
ac lin 1 {facts.CENTRE:g} {facts.CENTRE:g}
{chr(10).join(capacitors)}
.endc
"""
    head = ["henqg model: mismatch of the filter devices", f'.include "{header_path}"', f'.include "{setting.netlist}"']
    return "\n".join(head) + "\n" + body.strip() + "\n.end\n"


def read_sigmas(log):
    values = ngspice.values(log)
    sigma = {}
    for name in ("r1", "rn", "c1", "c2", "g2"):
        draws = np.array(ngspice.need(values, *(f"{name}_{index}" for index in range(SIGMA_COUNT))))
        if np.ptp(draws) == 0:
            raise FitError(f"{name}: every instance drew the same value, so no mismatch reached it")
        sigma[name] = float(np.std(draws, ddof=1) / abs(np.mean(draws)))
    return sigma


# UNIT LARGE SIGNAL

COMMON_STEPS = (-0.1, -0.05, 0.0, 0.05, 0.1)  # common mode of the unit's terminals off VCM
DRAIN_STEPS = (0.005, 0.05, 0.1, 0.15)  # across the unit, centred


def bootstrap_deck(setting, loop, unit):
    """How far the floating gate follows a common-mode swing of the unit's terminals at 60 GHz."""
    body = f"""
vgate gate_feed 0 dc {loop['vc']:.6f}
vd d 0 dc {loop['vcm']:.6f} ac 1
vs s 0 dc {loop['vcm']:.6f} ac 1
{chr(10).join(unit.lines())}
.control
op
ac lin 1 {facts.CENTRE:g} {facts.CENTRE:g}
let bootstrap = real(v({unit.gate_node()}))
print bootstrap
.endc
"""
    return setting.deck("henqg model: gate bootstrap of one unit", body, parents=[])


def large_signal_deck(setting, loop, bootstrap, unit):
    """Conductance of one unit as its terminals swing together (gate following) and apart."""
    steps = []
    for index, shift in enumerate(COMMON_STEPS):
        centre = loop["vcm"] + shift
        steps += [
            f"alter vgate dc={loop['vc'] + bootstrap * shift:.6f}",
            f"alter vd dc={centre + DRAIN_STEPS[0] / 2:.6f}",
            f"alter vs dc={centre - DRAIN_STEPS[0] / 2:.6f}",
            "op",
            f"let common_{index} = -i(vd) / {DRAIN_STEPS[0]:g}",
            f"print common_{index}",
        ]
    for index, across in enumerate(DRAIN_STEPS):
        steps += [
            f"alter vgate dc={loop['vc']:.6f}",
            f"alter vd dc={loop['vcm'] + across / 2:.6f}",
            f"alter vs dc={loop['vcm'] - across / 2:.6f}",
            "op",
            f"let across_{index} = -i(vd) / {across:g}",
            f"print across_{index}",
        ]
    body = f"""
vgate gate_feed 0 dc {loop['vc']:.6f}
vd d 0 dc {loop['vcm']:.6f}
vs s 0 dc {loop['vcm']:.6f}
{chr(10).join(unit.lines())}
.control
{chr(10).join(steps)}
.endc
"""
    return setting.deck("henqg model: one unit at large signal", body, parents=[])


def large_signal(setting, loop, unit):
    """Coefficients of G (1 + cm1 vcm + cm2 vcm^2 + ds2 vds^2), vcm and vds being the unit's swings."""
    found = ngspice.values(ngspice.run(bootstrap_deck(setting, loop, unit), setting.folder, "bootstrap"))
    (bootstrap,) = ngspice.need(found, "bootstrap")
    found = ngspice.values(ngspice.run(large_signal_deck(setting, loop, bootstrap, unit), setting.folder, "large_signal"))
    common = np.array(ngspice.need(found, *(f"common_{index}" for index in range(len(COMMON_STEPS)))))
    across = np.array(ngspice.need(found, *(f"across_{index}" for index in range(len(DRAIN_STEPS)))))
    cm2, cm1, _ = np.polyfit(COMMON_STEPS, common / common[COMMON_STEPS.index(0.0)], 2)
    ds2, _ = np.polyfit(np.square(DRAIN_STEPS), across / across[0], 1)
    return {"bootstrap": float(bootstrap), "cm1": float(cm1), "cm2": float(cm2), "ds2": float(ds2)}


# FIT

def fit(setting, selected):
    """Model parameters at this corner from the block benches."""
    folder = setting.folder
    netlist = setting.netlist.read_text()
    string_w, string_l = string_unit(netlist)

    # passives
    found = ngspice.values(ngspice.run(passives_deck(setting, string_w, string_l), folder, "passives"))
    laws = {}
    for name in ("r1", "rn", "str", "c1", "c2"):
        values = ngspice.need(found, *(f"{name}_t{index}" for index in range(len(TEMPERATURES))))
        laws[name] = temperature_law(values)
    r1_end, rn_end = ngspice.need(found, "r1_cend", "rn_cend")

    # replica loop against code
    loops = run_loop(setting)
    codes = np.array(sorted(loops))
    shift = setting.temperature - TNOM
    string_r = laws["str"][0] * (1 + laws["str"][1] * shift + laws["str"][2] * shift ** 2)
    ideal = (facts.N0 + codes) * facts.MIRROR / (facts.STRING_UNITS * string_r)
    replica = np.array([loops[code]["replica_a"] / (loops[code]["vrt"] - loops[code]["vrs"]) for code in codes])
    loop_e1, loop_e0 = np.polyfit(codes - 8, replica / ideal - 1, 1)

    # the filter unit at the loop's bias
    unit_netlist = FilterUnit(netlist)
    if unit_netlist.count != facts.UNIT_COUNT:
        raise FitError(f"branch 0 has {unit_netlist.count} units, not {facts.UNIT_COUNT}")
    ngspice.run(unit_deck(setting, loops, unit_netlist), folder, "unit")
    unit_found = ngspice.values((folder / "unit.log").read_text())
    units = {code: read_unit(folder, code, unit_found[f"dc_{code}"]) for code in codes}
    ac_ratio = np.array([units[code].g_ac / units[code].g_dc for code in codes])
    ac_e1, ac_e0 = np.polyfit(codes - 8, ac_ratio - 1, 1)
    nearest = int(codes[np.argmin(np.abs(codes - selected))])
    unit = units[nearest]
    swing = large_signal(setting, loops[nearest], unit_netlist)

    # ports and wiring
    drive = read_ports(folder, ngspice.run(ports_deck(setting), folder, "ports"))
    parent = (facts.ROOT / "circuits" / "henqg.spice").read_text()
    wire = wiring(netlist, parent, unit_netlist)

    parameters = {
        "code": selected, "n0": float(facts.N0), "mirror": facts.MIRROR, "string_units": float(facts.STRING_UNITS),
        "string_r": laws["str"][0], "string_tc1": laws["str"][1], "string_tc2": laws["str"][2],
        "loop_e0": float(loop_e0), "loop_e1": float(loop_e1), "ac_e0": float(ac_e0), "ac_e1": float(ac_e1),
        "r1": laws["r1"][0], "r1_tc1": laws["r1"][1], "r1_tc2": laws["r1"][2], "r1_cpar": 2 * r1_end,
        "c1": laws["c1"][0], "c1_tc1": laws["c1"][1], "c1_tc2": laws["c1"][2],
        "unit_count": float(facts.UNIT_COUNT), "bridge_c": unit.bridge_c,
        "unit_cin": unit.c_in, "unit_gin": unit.g_in, "unit_cout": unit.c_out, "unit_gout": unit.g_out,
        "c2": laws["c2"][0], "c2_tc1": laws["c2"][1], "c2_tc2": laws["c2"][2],
        "rn": laws["rn"][0], "rn_tc1": laws["rn"][1], "rn_tc2": laws["rn"][2], "rn_cpar": 2 * rn_end,
        "cm1": swing["cm1"], "cm2": swing["cm2"], "ds2": swing["ds2"],
        "feed_r": facts.FEED_OHMS,
        "load_g": drive["load_g"], "load_c": drive["load_c"] + wire.pop("top_out", 0.0),
    }
    wire["wire_in"] += wire.pop("top_in", 0.0)
    parameters.update(wire)

    print(f"* loop error {100 * loop_e0:+.2f} % at code 8, {100 * loop_e1:+.3f} % a code, over codes {codes.min()} to {codes.max()}")
    print(f"* unit at 60 GHz over the replica {100 * ac_e0:+.2f} % at code 8, {100 * ac_e1:+.3f} % a code")
    print(f"* unit at code {nearest}: {1e3 * unit.g_ac:.4f} mS, bridge {1e15 * unit.bridge_c:.3f} fF, "
          f"input {1e15 * unit.c_in:.3f} fF, output {1e15 * unit.c_out:.3f} fF")
    print(f"* gate follows {100 * swing['bootstrap']:.1f} % of a common-mode swing; G over its value at rest: "
          f"{swing['cm1']:+.3f} /V and {swing['cm2']:+.2f} /V2 of common mode, {swing['ds2']:+.2f} /V2 across")
    series = "" if drive["driver_c"] is None else f" in series with {1e15 * drive['driver_c']:.0f} fF"
    print(f"* driver gain {drive['driver_gain']:.3f}, output {drive['driver_r']:.2f} ohm + {1e12 * drive['driver_l']:.2f} pH"
          f"{series}, follower {1e3 * drive['load_g']:.3f} mS + {1e15 * drive['load_c']:.2f} fF")
    print("* wiring " + ", ".join(f"{key} {1e15 * value:.2f} fF" for key, value in sorted(wire.items())))
    return parameters, drive, loops[nearest], unit_netlist


def sigmas(setting, loop, unit):
    header = setting.folder / "header_mismatch.spice"
    header.write_text(mismatch_header(setting.header.read_text()))
    log = ngspice.run(sigma_deck(setting, header, loop, unit), setting.folder, "sigma")
    return read_sigmas(log)
