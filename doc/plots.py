import argparse
import csv
import io
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from henqg import balance as iq
from henqg import facts, ngspice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "henqg.limits.toml"

WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100
LARGEST_PNG = 60_000
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:purple"}

CODE_LINE = re.compile(r"^\* code\s+(\d+): (?:vc ([-0-9.]+) V, worst image rejection ([-0-9.]+) dB|does not count)", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class InputError(RuntimeError):
    pass


# READING A SIGNOFF FOLDER

def corners():
    with open(LIMITS, "rb") as handle:
        found = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not found:
        raise InputError(f"{LIMITS}: no [[corner]]")
    return found


def spec_folder(run):
    folder = Path(run) / "spec"
    if not (folder / "values.csv").is_file():
        hint = ""
        if Path(run, "henqg", "spec").is_dir():
            hint = f" (did you mean {Path(run) / 'henqg'}?)"
        raise InputError(f"{folder / 'values.csv'} is missing{hint}")
    return folder


def printed(path):
    """The 'name = number' lines of a bench log, the last one winning."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    text = path.read_text()
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}, text


def need(values, path, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return [values[name] for name in names]


def trim_run(folder):
    """Selected code, code range and the image rejection of every code that counted."""
    log = folder / "command.log"
    values, text = printed(log)
    code, low, high, edge = need(values, log, "code", "code_low", "code_high", "code_at_edge")
    rejection = {}
    for match in CODE_LINE.finditer(text):
        if match.group(3) is not None:
            rejection[int(match.group(1))] = float(match.group(3))
    if len(CODE_LINE.findall(text)) != len(facts.CODES):
        raise InputError(f"{log}: expected a line for each of the {len(facts.CODES)} codes")
    if int(code) not in rejection:
        raise InputError(f"{log}: the selected code {int(code)} has no image rejection line")
    if (min(rejection), max(rejection)) != (int(low), int(high)):
        raise InputError(f"{log}: the code lines disagree with code_low and code_high")
    return {"code": int(code), "low": int(low), "high": int(high), "edge": bool(edge),
            "rejection": rejection, "values": values, "folder": folder}


def balance_at(folder, code):
    data = folder / f"ac_{code}.txt"
    if not data.is_file():
        raise InputError(f"{data} is missing")
    try:
        frequency, nodes = ngspice.read_complex(data, 6)
        return iq.balance(frequency, *nodes[:4], drive=nodes[4] - nodes[5])
    except ngspice.MeasureError as error:
        raise InputError(str(error)) from None


def sample_folders(bench_folder, corner):
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = {}
    for folder in bench_folder.glob(f"{corner}_sample_*"):
        if match := pattern.match(folder.name):
            found[int(match.group(1))] = folder
    return [found[number] for number in sorted(found)]


def sample_rows(spec, row, corner=None):
    """Values of one row at each mismatch sample, by corner."""
    path = spec / "values.csv"
    by_corner = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{path}: expected the columns row, where, value")
        for line in reader:
            if line["row"] != row or " sample " not in line["where"]:
                continue
            where, _, _ = line["where"].partition(" sample ")
            if corner and where != corner:
                continue
            try:
                by_corner.setdefault(where, []).append(float(line["value"]))
            except ValueError:
                raise InputError(f"{path}: {row} at {line['where']}: not a number: {line['value']!r}") from None
    return by_corner


def bench_figures(spec, bench, corner, log_name, *names):
    log = spec / bench / corner / log_name
    values, _ = printed(log)
    return dict(zip(names, need(values, log, *names)))


# PLOTTING

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise InputError("matplotlib is not installed (pip install -r requirements.txt)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def save(plt, figure, path, label):
    from PIL import Image

    figure.text(0.01, 0.005, f"run: {label}", fontsize=6, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # A palette of 64 colours keeps a plot with many faint lines under the size limit.
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise InputError(f"{path}: {size} bytes, more than {LARGEST_PNG}")
    print(f"wrote {path} ({size // 1000} kB)")


def plot_imbalance(plt, nominal, out, label):
    figure, (amplitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))
    for corner, run in nominal.items():
        result = balance_at(run["folder"], run["code"])
        ghz = result.frequency / 1e9
        name = f"{corner}, code {run['code']}"
        amplitude.plot(ghz, result.amplitude_db, color=COLOURS.get(corner), label=name)
        phase.plot(ghz, result.phase_deg - 90.0, color=COLOURS.get(corner), label=name)
    amplitude.set_ylabel("|Q|/|I| (dB)")
    phase.set_ylabel("I-Q phase - 90 (deg)")
    phase.set_xlabel("frequency (GHz)")
    amplitude.set_title("Imbalance at the selected code, no mismatch (trim bench)")
    for axes in (amplitude, phase):
        axes.grid(True, alpha=0.3)
        axes.axhline(0.0, color="0.5", linewidth=0.6)
    amplitude.legend(ncol=2)
    save(plt, figure, out / "imbalance.png", label)


def plot_gain(plt, nominal, out, label):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for corner, run in nominal.items():
        result = balance_at(run["folder"], run["code"])
        axes.plot(result.frequency / 1e9, result.gain_db, color=COLOURS.get(corner), label=f"{corner}, code {run['code']}")
    axes.axhline(-12.0, color="0.3", linestyle="--", linewidth=0.8, label="gain row limit, judged at 60 GHz")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain to the weaker output (dB)")
    axes.set_title("Gain from the input pins at the selected code, no mismatch (trim bench)")
    axes.grid(True, alpha=0.3)
    axes.legend(ncol=2)
    save(plt, figure, out / "gain.png", label)


def plot_rejection(plt, nominal, samples, out, label):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for corner, run in nominal.items():
        colour = COLOURS.get(corner)
        for sample in samples.get(corner, []):
            codes = sorted(sample["rejection"])
            axes.plot(codes, [sample["rejection"][code] for code in codes], color=colour, alpha=0.15, linewidth=0.7)
        codes = sorted(run["rejection"])
        axes.plot(codes, [run["rejection"][code] for code in codes], color=colour, marker="o", markersize=3,
                  label=f"{corner}, {len(samples.get(corner, []))} samples faint")
        axes.plot([run["code"]], [run["rejection"][run["code"]]], color=colour, marker="*", markersize=10)
    axes.set_xlabel("code")
    axes.set_ylabel("worst image rejection, 57 to 64 GHz (dB)")
    axes.set_title("Image rejection against code, star at the selected code (trim bench)")
    axes.set_xticks(facts.CODES)
    axes.grid(True, alpha=0.3)
    axes.legend(ncol=2)
    save(plt, figure, out / "image_rejection_vs_code.png", label)


def plot_histograms(plt, amplitude, phase, title, path, label, limits=(0.5, 2.5)):
    figure, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN))
    for axes, values, unit, limit in ((left, amplitude, "dB", limits[0]), (right, phase, "deg", limits[1])):
        top = max(limit, max(max(found) for found in values.values())) * 1.05
        bins = np.linspace(0.0, top, 26)
        stacked = [values[corner] for corner in values]
        axes.hist(stacked, bins=bins, stacked=True, color=[COLOURS.get(corner, "tab:gray") for corner in values],
                  label=[f"{corner} ({len(values[corner])})" for corner in values])
        axes.axvline(limit, color="0.2", linestyle="--", linewidth=0.8, label=f"limit {limit:g} {unit}")
        axes.set_xlabel(f"{'amplitude' if unit == 'dB' else 'phase'} imbalance ({unit})")
        axes.set_ylabel("samples")
        axes.yaxis.get_major_locator().set_params(integer=True)
        axes.grid(True, alpha=0.3)
        axes.legend()
    figure.suptitle(title, fontsize=9)
    save(plt, figure, path, label)


def code_span(codes):
    codes = sorted(codes)
    if not codes:
        return "none"
    if codes == list(range(codes[0], codes[-1] + 1)):
        return f"{codes[0]} to {codes[-1]}"
    return ", ".join(str(code) for code in codes)


def summary(nominal, samples, typical_spec, idle_spec):
    """A table of the figures per corner, in Markdown."""
    lines = [
        "| Corner | Code | At edge | Valid codes | Valid in every sample | Selected over samples | Gain (dB) | Image rejection (dB) | Power (mW) | Idle vdd (uW) | Idle vcc (mW) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, run in nominal.items():
        runs = samples.get(corner, [])
        if runs:
            selected = [sample["code"] for sample in runs]
            spread = f"{min(selected)} to {max(selected)}"
            common = code_span(set.intersection(*(set(sample["rejection"]) for sample in runs)))
        else:
            spread = common = "no samples"
        gain, rejection = need(run["values"], run["folder"] / "command.log", "gain_db", "irr_db")
        power = bench_figures(typical_spec, "typical", corner, "command.log", "power_mw")["power_mw"]
        idle = bench_figures(idle_spec, "idle", corner, "command.log", "vdd_uw", "vcc_mw")
        lines.append(f"| {corner} | {run['code']} | {'yes' if run['edge'] else 'no'} | {code_span(run['rejection'])} | {common} | {spread} "
                     f"| {gain:.2f} | {rejection:.1f} | {power:.2f} | {idle['vdd_uw']:.2f} | {idle['vcc_mw']:.5f} |")
    return lines


def default_label(spec):
    written = datetime.fromtimestamp((spec / "values.csv").stat().st_mtime, timezone.utc)
    return f"{spec.parent}, written {written:%Y-%m-%d %H:%M} UTC"


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff output folder")
    parser.add_argument("run", type=Path, help="folder holding spec/ of a signoff run or sim with the trim bench")
    parser.add_argument("--typical", type=Path, help="folder holding spec/typical (default: run)")
    parser.add_argument("--idle", type=Path, help="folder holding spec/idle (default: run)")
    parser.add_argument("--mc200", type=Path, help="200-sample trim at ff_cold, drawn when the folder exists")
    parser.add_argument("--label", help="the run as the plots name it (default: the folder and its date)")
    parser.add_argument("--mc200-label", help="the same for the 200-sample run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    spec = spec_folder(arguments.run)
    label = arguments.label or default_label(spec)
    trim_folder = spec / "trim"

    # nominal runs and samples
    nominal, samples = {}, {}
    for corner in corners():
        folder = trim_folder / corner
        if not folder.is_dir():
            raise InputError(f"{folder} is missing: the trim must run at every corner without mismatch")
        nominal[corner] = trim_run(folder)
        samples[corner] = [trim_run(sample) for sample in sample_folders(trim_folder, corner)]

    amplitude = sample_rows(spec, "amp_imbalance")
    phase = sample_rows(spec, "phase_imbalance")
    for corner in nominal:
        if not amplitude.get(corner) or not phase.get(corner):
            raise InputError(f"{spec / 'values.csv'}: no mismatch samples of amp_imbalance and phase_imbalance at {corner}")
        if not len(amplitude[corner]) == len(phase[corner]) == len(samples[corner]):
            raise InputError(f"{corner}: {len(samples[corner])} sample folders against {len(amplitude[corner])} "
                             f"amplitude and {len(phase[corner])} phase values in values.csv")
    table = summary(nominal, samples, spec_folder(arguments.typical or arguments.run), spec_folder(arguments.idle or arguments.run))

    plt = pyplot()
    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_imbalance(plt, nominal, arguments.out, label)
    plot_gain(plt, nominal, arguments.out, label)
    plot_rejection(plt, nominal, samples, arguments.out, label)
    count = max(len(found) for found in samples.values())
    plot_histograms(plt, {corner: amplitude[corner] for corner in nominal}, {corner: phase[corner] for corner in nominal},
                    f"Worst imbalance at the selected code, {count} mismatch samples a corner (trim bench)",
                    arguments.out / "mismatch_20.png", label)

    if arguments.mc200 and arguments.mc200.exists():
        mc_spec = spec_folder(arguments.mc200)
        mc_amplitude = sample_rows(mc_spec, "amp_imbalance", "ff_cold")
        mc_phase = sample_rows(mc_spec, "phase_imbalance", "ff_cold")
        if not mc_amplitude or not mc_phase:
            raise InputError(f"{mc_spec / 'values.csv'}: no ff_cold samples of amp_imbalance and phase_imbalance")
        plot_histograms(plt, mc_amplitude, mc_phase,
                        f"Worst imbalance at ff_cold, {len(mc_amplitude['ff_cold'])} mismatch samples (trim bench)",
                        arguments.out / "mismatch_ff_cold_200.png", arguments.mc200_label or default_label(mc_spec))
    elif arguments.mc200:
        print(f"note: {arguments.mc200} does not exist, so mismatch_ff_cold_200.png is not drawn")


    print()
    print("\n".join(table))


if __name__ == "__main__":
    try:
        main()
    except (InputError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet plots: {error}")
