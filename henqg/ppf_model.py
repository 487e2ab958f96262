import subprocess
from pathlib import Path

import numpy as np

from henqg import balance as iq
from henqg import facts, ngspice

SOURCE = facts.ROOT / "model" / "ppf.va"
BRANCHES = range(4)
MISMATCH = ("r1", "c1", "g2", "c2", "rn")
WIDE = (20e9, 140e9, 1201)  # for the centre frequency, 0.1 GHz steps


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "ppf.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise ngspice.SimulationError(f"openvaf failed on {SOURCE.name}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return target


def model_card(name, parameters):
    words = " ".join(f"{key}={value:.8g}" if isinstance(value, float) else f"{key}={value}"
                     for key, value in sorted(parameters.items()))
    return f".model {name} henqg_ppf {words}"


def copy_lines(index, parameters, drive, peak=None):
    """One filter from the driver's Thevenin equivalent, its own nodes suffixed by index.

    With peak (volts at each source pin) the sources are 60 GHz sines for a transient.
    """
    name = f"_{index}"
    if peak is None:
        sources = [f"vsp{name} sp{name} 0 dc 0 ac 0.5", f"vsn{name} sn{name} 0 dc 0 ac 0.5 180"]
    else:
        emf = peak * drive["driver_gain"]
        sources = [f"vsp{name} sp{name} 0 dc 0 sin(0 {emf:.6g} {facts.CENTRE:g})",
                   f"vsn{name} sn{name} 0 dc 0 sin(0 {-emf:.6g} {facts.CENTRE:g})"]
    return [
        model_card(f"ppf{name}", parameters),
        *sources,
        *driver_lines(name, "p", drive),
        *driver_lines(name, "n", drive),
        f"n{name} inp{name} inn{name} f0{name} f1{name} f2{name} f3{name} b0{name} b1{name} b2{name} b3{name} ppf{name}",
    ]


def driver_lines(name, side, drive):
    """The driver's output impedance from source s to input in of one side: R, L and, where the fit has one,
    a series C with 1 Gohm across it to keep the DC path."""
    lines = [f"rd{side}{name} s{side}{name} d{side}{name} {drive['driver_r']:.6g}",
             f"ld{side}{name} d{side}{name} l{side}{name} {max(drive['driver_l'], 1e-18):.6g}"]
    if drive.get("driver_c"):
        lines += [f"cd{side}{name} l{side}{name} in{side}{name} {drive['driver_c']:.6g}",
                  f"rc{side}{name} l{side}{name} in{side}{name} 1g"]
    else:
        lines += [f"vd{side}{name} l{side}{name} in{side}{name} 0"]
    return lines


def simulate(folder, name, osdi, temperature, lines, analysis, nodes, copies):
    """One deck of model copies and one analysis, each copy's nodes written to NAME_INDEX.txt."""
    writes = [f"wrdata {name}_{index}.txt " + " ".join(f"v({node}_{index})" for node in nodes) for index in range(copies)]
    deck = f"""henqg model: {name}
.temp {temperature:g}
{chr(10).join(lines)}
.control
pre_osdi {osdi}
{analysis}
{chr(10).join(writes)}
.endc
.end
"""
    ngspice.run(deck, folder, name)


def run(folder, name, osdi, temperature, copies, drive, sweep, stage_inputs=False):
    """AC of one or more model copies; returns the frequency and per copy the outputs (and stage-2 inputs)."""
    lines = []
    for index, parameters in enumerate(copies):
        lines += copy_lines(index, parameters, drive)
    nodes = [f"f{k}" for k in BRANCHES] + ([f"b{k}" for k in BRANCHES] if stage_inputs else [])
    start, stop, points = sweep
    simulate(folder, name, osdi, temperature, lines, f"ac lin {points} {start:g} {stop:g}", nodes, len(copies))
    results = []
    for index in range(len(copies)):
        frequency, vectors = ngspice.read_complex(Path(folder) / f"{name}_{index}.txt", len(nodes))
        results.append(vectors)
    return frequency, results


def balance(frequency, outputs):
    return iq.balance(frequency, outputs[0], outputs[2], outputs[1], outputs[3])


def sequences(nodes):
    """Wanted and image sequence of four phase voltages; the wanted one has Q lagging I by 90 degrees."""
    wanted = sum(node * (1j) ** k for k, node in enumerate(nodes)) / 4
    image = sum(node * (-1j) ** k for k, node in enumerate(nodes)) / 4
    return wanted, image


def stage2_rejection_db(vectors):
    wanted_in, image_in = sequences(vectors[4:8])
    wanted_out, image_out = sequences(vectors[0:4])
    ratio = np.abs(wanted_out / image_out) / np.abs(wanted_in / image_in)
    return 20 * np.log10(ratio)


def tuned_stage(parameters, code):
    """Parameters for the centre-frequency run at one code.

    The input's wiring straight to the outputs bypasses the stage-2 inputs, so it
    is left out when the tuned stage's own rejection is taken.
    """
    through = {key: 0.0 for key in parameters if key.startswith("wire_through")}
    return dict(parameters, code=code, **through)


def centre_frequency(frequency, rejection_db):
    """Where the tuned stage's image rejection peaks, refined by a parabola through the top three points."""
    peak = int(np.argmax(rejection_db))
    if peak in (0, len(frequency) - 1):
        raise ngspice.MeasureError(f"the rejection peaks at the end of the sweep, {frequency[peak] / 1e9:.1f} GHz")
    left, middle, right = rejection_db[peak - 1:peak + 2]
    step = frequency[1] - frequency[0]
    offset = 0.5 * (left - right) / (left - 2 * middle + right)
    return float(frequency[peak] + offset * step)


def draw_mismatch(parameters, sigma, count, seed):
    """count copies of the parameters with branch mismatch drawn from the devices' own sigmas.

    A branch holds one R1, one C1, one C2 and one neutralizer, and unit_count
    triode units whose draws average.
    """
    generator = np.random.default_rng(seed)
    units = int(round(parameters["unit_count"]))
    copies = []
    for _ in range(count):
        copy = dict(parameters)
        for name in MISMATCH:
            spread = sigma[name] / np.sqrt(units) if name == "g2" else sigma[name]
            for k in BRANCHES:
                copy[f"d{name}_{k}"] = float(generator.normal(0.0, spread))
        copies.append(copy)
    return copies


def transient(folder, name, osdi, temperature, parameters, drive, drives, periods=40, fitted=12):
    """Balance at 60 GHz for each differential peak-to-peak drive at the source pins, one copy a drive."""
    lines = []
    for index, volts in enumerate(drives):
        lines += copy_lines(index, parameters, drive, peak=volts / 4)
    period = 1 / facts.CENTRE
    analysis = f"tran {period / 100:.6g} {periods * period:.6g} 0 {period / 100:.6g}"
    simulate(folder, name, osdi, temperature, lines, analysis, [f"f{k}" for k in BRANCHES], len(drives))
    results = []
    for index, volts in enumerate(drives):
        time, waves = ngspice.read_real(Path(folder) / f"{name}_{index}.txt", 4)
        results.append(iq.tran_balance(time, waves[0], waves[2], waves[1], waves[3],
                                               facts.CENTRE, fitted, drive=volts / 2))
    return results
