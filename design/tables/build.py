#!/usr/bin/env python3
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LIMITS = ROOT / "signoff" / "henqg.limits.toml"
OUT = ROOT / "build" / "tables"

WORKERS = min(4, int(os.environ.get("TABLES_WORKERS", "4")))  # fewer on a shared or small machine
TIMEOUT = 300
LENGTHS = ("l130", "l260", "l500", "l1000")
BODY = {"x0": 0.0, "x25": 0.25}
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
NPN_DEVICES = (("06", 1, 0.6), ("09", 1, 0.9), ("12", 1, 1.2), ("x2", 2, 0.9), ("x4", 4, 0.9), ("x8", 8, 0.9))
MOS_SPANS = {"vsb": (0.0, 0.25), "vds": (0.025, 1.3), "vgs": (0.0, 1.3)}
TRIODE_SPANS = {"vcm": (0.1, 0.25), "vds": (0.001, 0.1), "vg": (0.6, 1.26)}
FT_GAIN = 4.0  # |h21| at which f * |h21| is read, inside the -20 dB/decade region

# ngspice often exits 0 after a failed control command, so the log is read too
LOG_FAILURES = ("error", "aborted", "checkvalid", "timestep too small", "no convergence")


class SweepError(RuntimeError):
    pass


# CORNERS

def load_corners():
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["corner"]
    corners = []
    for row in rows:
        corners.append({
            "name": row["name"],
            "process": row["process"],
            "temp": float(row["temp"]),
            "vdd": float(row["vdd"]),
            "vcc": float(row["params"]["vcc"]),
            "res": row.get("res", "typ"),
            "cap": row.get("cap", "typ"),
            "hbt": row.get("hbt", "typ"),
        })
    return corners


def model_lines(corner, pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = (
        ("cornerMOSlv.lib", f"mos_{corner['process']}"),
        ("cornerMOShv.lib", f"mos_{corner['process']}"),
        ("cornerRES.lib", f"res_{corner['res']}"),
        ("cornerCAP.lib", f"cap_{corner['cap']}"),
        ("cornerHBT.lib", f"hbt_{corner['hbt']}"),
    )
    return [f".lib {models / name} {section}" for name, section in sections]


def write_spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI]
    (OUT / ".spiceinit").write_text("\n".join(lines) + "\n")


# RUNNING NGSPICE

def run_deck(job):
    folder = OUT / "run" / job["corner"]["name"] / job["name"]
    folder.mkdir(parents=True)
    deck = (HERE / job["template"]).read_text()
    tokens = dict(job["tokens"])
    tokens["MODELS"] = "\n".join(job["models"])
    tokens["TEMP"] = f"{job['corner']['temp']:g}"
    for key, value in tokens.items():
        deck = deck.replace(f"@{key}@", value)
    if "@" in deck.replace("@n.", ""):
        raise SweepError(f"{folder}: unfilled token in {job['template']}")
    (folder / "deck.sp").write_text(deck)

    env = dict(os.environ, SPICE_USERINIT_DIR=str(OUT), OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{folder}: ngspice ran past {TIMEOUT} s")
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"{folder}: ngspice exit code {result.returncode}")
    for line in log.splitlines():
        if any(word in line.lower() for word in LOG_FAILURES):
            raise SweepError(f"{folder}: {line.strip()}")

    tables = job["parse"](folder, job)
    for name, columns in tables.items():
        for key, values in columns.items():
            if len(values) == 0 or not np.all(np.isfinite(values)):
                raise SweepError(f"{folder}: {name} column {key} is empty or not finite")

    # raw output of a good run is dropped, the deck and log stay
    for raw in folder.glob("*.txt"):
        raw.unlink()
    return tables, time.monotonic() - started


def read_output(folder, name, header):
    path = folder / name
    if not path.is_file() or path.stat().st_size == 0:
        raise SweepError(f"{path}: missing or empty")
    data = np.loadtxt(path, skiprows=1 if header else 0, ndmin=2)
    if data.size == 0:
        raise SweepError(f"{path}: no rows")
    return data


# PARSERS

def parse_mos(folder, job):
    tables = {}
    for length in LENGTHS:
        rows = []
        for body, vsb in BODY.items():
            data = read_output(folder, f"{body}{length}.txt", header=True)
            vgs, vds = np.abs(data[:, 1]), np.abs(data[:, 2])
            ids, gm, gds, gmb, cgg, cgsol, cgdol, vdss, vth = data[:, 3:12].T
            current = np.abs(ids)
            # the PSP cgg output is the intrinsic part alone
            rows.append({
                "vsb": np.full(len(vgs), vsb), "vds": vds, "vgs": vgs,
                "id": current, "gm": gm, "gds": gds, "gmb": gmb,
                "gm_id": gm / np.maximum(current, 1e-30),
                "cgg": cgg + cgsol + cgdol, "vdsat": np.abs(vdss), "vth": np.abs(vth),
            })
        table = {key: np.concatenate([part[key] for part in rows]) for key in rows[0]}
        order = np.lexsort((table["vgs"], table["vds"], table["vsb"]))
        table = {key: values[order] for key, values in table.items()}
        check_grid(folder, table, MOS_SPANS)
        tables[f"{job['device']}_{length}"] = table
    return tables


def parse_triode(folder, job):
    data = read_output(folder, "triode.txt", header=False)
    _, vcm, vds, vg, ids, gds, cgg, y_re, y_im = data.T
    table = {
        "vcm": vcm, "vds": vds, "vg": vg, "id": ids, "g": ids / vds, "gds": gds, "cgg": cgg,
        "y_re": y_re, "y_im": y_im, "r": y_im / y_re,
    }
    order = np.lexsort((vg, vds, vcm))
    table = {key: values[order] for key, values in table.items()}
    check_grid(folder, table, TRIODE_SPANS)
    return {"nmos_triode": table}


def parse_passives(folder, job):
    resistors = read_output(folder, "resistors.txt", header=False)[0]
    capacitors = read_output(folder, "capacitors.txt", header=False)[0]
    names = ("rsil10", "rsil20", "rppd10", "rppd20", "rhigh5", "rhigh10")
    table = {name: np.array([value]) for name, value in zip(names, resistors[1:])}
    for name, value in zip(("cmim3x3", "cmim6x6", "cmim3x12"), capacitors[1:]):
        table[name] = np.array([value])
    return {"passives": table}


def parse_npn(folder, job):
    op = read_output(folder, "npn_op.txt", header=False)
    ac = read_output(folder, "npn_ac.txt", header=False)
    steps = len(op)
    if len(ac) % steps:
        raise SweepError(f"{folder}: {len(ac)} ac rows for {steps} bias points")
    ac = ac.reshape(steps, len(ac) // steps, ac.shape[1])
    freq = ac[0, :, 0]
    spot = np.argmin(np.abs(freq - 1e9))
    count = len(NPN_DEVICES)

    # op columns: scale, ib, six base voltages, six collector currents, six
    # temperature rises; ac columns: frequency, six |h21|, six Re(y21)
    # gm is Re(y21) at 1 GHz, well above the thermal pole, so it is the
    # isothermal value that the 60 GHz stages see and not the DC slope.
    parts = []
    for index, (_, nx, vce) in enumerate(NPN_DEVICES):
        ib = op[:, 1] * nx
        ic = -op[:, 2 + count + index]
        h21 = ac[:, :, 1 + index]
        gm = -ac[:, spot, 1 + count + index]
        ft = np.array([transit_frequency(freq, row) for row in h21])
        if np.any(np.diff(ic) <= 0):
            raise SweepError(f"{folder}: collector current not monotonic for Nx={nx} VCE={vce}")
        if np.nanargmax(ft) >= steps - 2:
            raise SweepError(f"{folder}: sweep ends before peak fT for Nx={nx} VCE={vce}")
        parts.append({
            "nx": np.full(steps, float(nx)), "vce": np.full(steps, vce),
            "ib": ib, "ic": ic, "vbe": op[:, 2 + index], "gm": gm, "gm_ic": gm / ic,
            "beta": ic / ib, "ft": ft, "dtemp": op[:, 2 + 2 * count + index],
        })
    table = {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
    return {"npn": table}


def transit_frequency(freq, h21):
    # f * |h21| at the first fall through FT_GAIN, interpolated in log-log
    below = np.nonzero((h21[:-1] >= FT_GAIN) & (h21[1:] < FT_GAIN))[0]
    if len(below) == 0:
        return np.nan
    k = below[0]
    log_f = np.interp(np.log(FT_GAIN), np.log(h21[[k + 1, k]]), np.log(freq[[k + 1, k]]))
    return FT_GAIN * np.exp(log_f)


def check_grid(folder, table, spans):
    # a run cut short can still leave a regular grid, so the ends are checked too
    size = np.prod([len(np.unique(table[axis])) for axis in spans])
    if size != len(table[next(iter(spans))]):
        raise SweepError(f"{folder}: table is not a full {' x '.join(spans)} grid")
    for axis, (low, high) in spans.items():
        if not np.allclose([table[axis].min(), table[axis].max()], [low, high], atol=1e-6):
            raise SweepError(f"{folder}: {axis} does not span {low} to {high}")


# OUTPUT

def write_csv(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, delimiter=",", header=",".join(names), comments="", fmt="%.6e")


def ft_peak(ic, ft):
    # parabola in log IC through the best sample and its neighbours
    k = min(max(int(np.argmax(ft)), 1), len(ft) - 2)
    log_ic = np.log(ic[k - 1:k + 2])
    a, b, c = np.polyfit(log_ic, ft[k - 1:k + 2], 2)
    top = -b / (2 * a)
    return float(np.exp(top)), float(np.polyval((a, b, c), top))


def npn_scale_check(table):
    def peak(nx):
        rows = (table["nx"] == nx) & (table["vce"] == 0.9)
        ic, ft = ft_peak(table["ic"][rows], table["ft"][rows])
        return ic / nx, ft

    ic_one, ft_one = peak(1)
    check = {}
    for nx in (2, 4, 8):
        ic, ft = peak(nx)
        check[f"nx{nx}"] = {"peak_ic_per_emitter_ratio": round(ic / ic_one, 4),
                            "peak_ft_ratio": round(ft / ft_one, 4)}
    return check


def jobs_for(corner, pdk_root):
    models = model_lines(corner, pdk_root)
    common = {"corner": corner, "models": models}
    return [
        dict(common, name="npn", template="npn.sp", tokens={}, parse=parse_npn),
        dict(common, name="nmos", template="mos.sp", device="nmos",
             tokens={"DEVICE": "sg13_lv_nmos", "SIGN": ""}, parse=parse_mos),
        dict(common, name="pmos", template="mos.sp", device="pmos",
             tokens={"DEVICE": "sg13_lv_pmos", "SIGN": "-"}, parse=parse_mos),
        dict(common, name="triode", template="triode.sp", tokens={}, parse=parse_triode),
        dict(common, name="passives", template="passives.sp", tokens={}, parse=parse_passives),
    ]


def main():
    started = time.monotonic()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / "ihp-sg13g2").is_dir():
        print("build.py: PDK_ROOT must point at the folder that holds ihp-sg13g2", file=sys.stderr)
        return 1
    if shutil.which("ngspice") is None:
        print("build.py: ngspice is not on PATH", file=sys.stderr)
        return 1

    corners = load_corners()
    OUT.mkdir(parents=True, exist_ok=True)
    for stale in (OUT / "run", OUT / "staging"):
        shutil.rmtree(stale, ignore_errors=True)
    write_spiceinit(pdk_root)

    jobs = [job for corner in corners for job in jobs_for(corner, pdk_root)]
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run_deck, job): job for job in jobs}
        for future, job in futures.items():
            key = (job["corner"]["name"], job["name"])
            try:
                results[key] = future.result()
            except Exception as error:
                failures.append(f"{key[0]}/{key[1]}: {error}")
    if failures:
        for failure in failures:
            print(f"build.py: {failure}", file=sys.stderr)
        print("build.py: no tables written", file=sys.stderr)
        return 1

    # Tables land in a staging folder first and replace the old set only
    # once every corner has passed, to avoid a half-written set.
    staging = OUT / "staging"
    manifest = {"corners": {}, "npn_scale_check": {}, "units": "SI, MOS values per um of width"}
    for corner in corners:
        folder = staging / corner["name"]
        folder.mkdir(parents=True)
        for job in ("nmos", "pmos", "triode", "npn", "passives"):
            tables, _ = results[(corner["name"], job)]
            for name, table in tables.items():
                write_csv(folder / f"{name}.csv", table)
        npn = results[(corner["name"], "npn")][0]["npn"]
        manifest["corners"][corner["name"]] = dict(corner, models=model_lines(corner, pdk_root))
        manifest["npn_scale_check"][corner["name"]] = npn_scale_check(npn)
    for corner in corners:
        final = OUT / corner["name"]
        shutil.rmtree(final, ignore_errors=True)
        os.replace(staging / corner["name"], final)
    staging.rmdir()
    (OUT / "manifest.json.tmp").write_text(json.dumps(manifest, indent=1) + "\n")
    os.replace(OUT / "manifest.json.tmp", OUT / "manifest.json")

    for (corner, job), (_, seconds) in sorted(results.items()):
        print(f"{corner:8s} {job:7s} {seconds:6.1f} s")
    print(f"tables written to {OUT} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
