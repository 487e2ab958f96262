from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, RegularGridInterpolator

TABLES = Path(__file__).resolve().parents[1] / "build" / "tables"

MOS_FIELDS = ("id", "gm", "gds", "gmb", "gm_id", "cgg", "vdsat", "vth")
TRIODE_FIELDS = ("id", "g", "gds", "cgg", "y_re", "y_im", "r")
NPN_FIELDS = ("ib", "vbe", "gm", "gm_ic", "beta", "ft", "dtemp")


# LOADING

def table_path(device, corner, length=None, root=None):
    name = device if length is None else f"{device}_l{round(length * 1000)}"
    return Path(root or TABLES) / corner / f"{name}.csv"


@lru_cache(maxsize=None)
def load(device, corner, length=None, root=None):
    path = table_path(device, corner, length, root)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such table (run make tables)")
    with open(path) as handle:
        names = handle.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def _grid(table, axes, fields, logs=()):
    points = tuple(np.unique(table[axis]) for axis in axes)
    shape = tuple(len(axis) for axis in points)
    interpolators = {}
    for name in fields:
        values = table[name].reshape(shape)
        interpolators[name] = RegularGridInterpolator(points, np.log(values) if name in logs else values)
    return points, interpolators


# MOS SATURATION TABLES
# Values are per um of width. PMOS tables hold magnitudes (VSG, VSD, VBS).

@lru_cache(maxsize=None)
def _mos(device, corner, length, root):
    # the current is interpolated in log to stay exact in weak inversion
    return _grid(load(device, corner, length, root), ("vsb", "vds", "vgs"), MOS_FIELDS, logs=("id",))


def mos(device, corner, length, vgs, vds, vsb=0.0, root=None):
    _, fields = _mos(device, corner, length, root)
    point = (vsb, vds, vgs)
    result = {name: float(field(point)) for name, field in fields.items()}
    result["id"] = float(np.exp(result["id"]))
    return dict(result, vgs=vgs, vds=vds, vsb=vsb)


def mos_at_gm_id(device, corner, length, gm_id, vds, vsb=0.0, root=None):
    (_, _, vgs), fields = _mos(device, corner, length, root)
    curve = fields["gm_id"](np.column_stack([np.full(len(vgs), vsb), np.full(len(vgs), vds), vgs]))

    # only the branch above the gm/ID peak is single-valued
    start = int(np.argmax(curve))
    branch, values = vgs[start:], np.minimum.accumulate(curve[start:])
    if not values[-1] <= gm_id <= values[0]:
        raise ValueError(f"gm/ID {gm_id} outside {values[-1]:.2f} to {values[0]:.2f} for {device} L={length}")
    return mos(device, corner, length, float(np.interp(gm_id, values[::-1], branch[::-1])), vds, vsb, root)


# NMOS TRIODE UNIT
# Drain and source sit at VCM +- vds/2 with the bulk at 0, per um of width.

@lru_cache(maxsize=None)
def _triode(corner, root):
    return _grid(load("nmos_triode", corner, root=root), ("vcm", "vds", "vg"), TRIODE_FIELDS)


def triode(corner, vg, vds=0.1, vcm=0.2, root=None):
    _, fields = _triode(corner, root)
    return {name: float(field((vcm, vds, vg))) for name, field in fields.items()}


def triode_vg(corner, g, vds=0.1, vcm=0.2, root=None):
    (_, _, vg), fields = _triode(corner, root)
    curve = fields["g"](np.column_stack([np.full(len(vg), vcm), np.full(len(vg), vds), vg]))
    if np.any(np.diff(curve) <= 0):
        raise ValueError(f"conductance not monotonic in the gate voltage at {corner}")
    if not curve[0] <= g <= curve[-1]:
        raise ValueError(f"{g:.3g} S/um outside {curve[0]:.3g} to {curve[-1]:.3g} at {corner}")
    return float(np.interp(g, curve, vg))


# NPN13G2
# Tables hold Nx = 1. Currents and gm scale with Nx at equal current per
# emitter, while gm/IC, beta and fT stay put (checked to a few percent up to Nx = 8).

@lru_cache(maxsize=None)
def _npn(corner, root):
    table = load("npn", corner, root=root)
    curves = {}
    for vce in np.unique(table["vce"][table["nx"] == 1]):
        rows = (table["nx"] == 1) & (table["vce"] == vce)
        log_ic = np.log(table["ic"][rows])
        curves[float(vce)] = (log_ic, {name: CubicSpline(log_ic, table[name][rows]) for name in NPN_FIELDS})
    return curves


def _npn_values(corner, log_ic, vce, names, root):
    curves = _npn(corner, root)
    voltages = sorted(curves)
    if not voltages[0] <= vce <= voltages[-1]:
        raise ValueError(f"VCE {vce} outside {voltages[0]} to {voltages[-1]} V")
    for axis, _ in curves.values():
        if np.min(log_ic) < axis[0] or np.max(log_ic) > axis[-1]:
            raise ValueError(f"collector current an emitter outside the table at {corner}")

    # cubic in log IC along each stored VCE, linear between them
    k = min(int(np.searchsorted(voltages, vce, side="right")) - 1, len(voltages) - 2)
    weight = (vce - voltages[k]) / (voltages[k + 1] - voltages[k])
    lower, upper = curves[voltages[k]][1], curves[voltages[k + 1]][1]
    return {name: (1 - weight) * lower[name](log_ic) + weight * upper[name](log_ic) for name in names}


def npn(corner, ic, vce=0.9, nx=1, root=None):
    values = _npn_values(corner, np.log(ic / nx), vce, NPN_FIELDS, root)
    result = {name: float(value) for name, value in values.items()}
    result["ib"] *= nx
    result["gm"] *= nx
    return dict(result, ic=ic)


def npn_peak_ft(corner, vce=0.9, nx=1, root=None):
    curves = _npn(corner, root)
    low = max(axis[0] for axis, _ in curves.values())
    high = min(axis[-1] for axis, _ in curves.values())
    log_ic = np.linspace(low, high, 4001)
    ft = _npn_values(corner, log_ic, vce, ("ft",), root)["ft"]
    best = int(np.argmax(ft))
    return float(nx * np.exp(log_ic[best])), float(ft[best])
