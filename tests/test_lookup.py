import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import lookup  # noqa: E402


def write_table(root, corner, name, columns):
    folder = root / corner
    folder.mkdir(parents=True, exist_ok=True)
    data = np.column_stack(list(columns.values()))
    np.savetxt(folder / f"{name}.csv", data, delimiter=",", header=",".join(columns), comments="")


# SMALL TABLES

def mos_table(root):
    vsb, vds, vgs = np.meshgrid([0.0, 0.25], [0.1, 0.5, 0.9], np.linspace(0, 1.2, 13), indexing="ij")
    vsb, vds, vgs = vsb.ravel(), vds.ravel(), vgs.ravel()
    columns = {"vsb": vsb, "vds": vds, "vgs": vgs}
    columns["id"] = 1e-6 * np.exp(5 * vgs + vds - vsb)
    columns["gm_id"] = 30 - 20 * vgs
    for name in ("gm", "gds", "gmb", "cgg", "vdsat", "vth"):
        columns[name] = vgs + vds
    write_table(root, "tt", "nmos_l130", columns)


def triode_table(root):
    vcm, vds, vg = np.meshgrid([0.15, 0.2, 0.25], [0.001, 0.1], np.linspace(0.6, 1.26, 67), indexing="ij")
    vcm, vds, vg = vcm.ravel(), vds.ravel(), vg.ravel()
    g = 1e-3 * (vg - 0.3 - vcm) * (1 - vds)
    columns = {"vcm": vcm, "vds": vds, "vg": vg, "id": g * vds, "g": g, "gds": g, "cgg": 2e-15 * vg,
               "y_re": g, "y_im": 1e-4 + 0 * g, "r": 1e-4 / g}
    write_table(root, "tt", "nmos_triode", columns)


def npn_table(root):
    ic = np.logspace(-5, -2, 31)
    parts = []
    for vce, height in ((0.6, 280e9), (1.2, 320e9)):
        ft = height - 20e9 * np.log(ic / 2e-3) ** 2
        parts.append({"nx": np.ones_like(ic), "vce": np.full_like(ic, vce), "ib": ic / 500, "ic": ic,
                      "vbe": 0.8 + 0.026 * np.log(ic / 1e-4), "gm": ic / 0.05, "gm_ic": np.full_like(ic, 20.0),
                      "beta": np.full_like(ic, 500.0), "ft": ft, "dtemp": np.zeros_like(ic)})
    write_table(root, "tt", "npn", {key: np.concatenate([part[key] for part in parts]) for key in parts[0]})


# MOS

def test_mos_interpolates_a_linear_table(tmp_path):
    mos_table(tmp_path)
    point = lookup.mos("nmos", "tt", 0.13, vgs=0.55, vds=0.3, vsb=0.1, root=tmp_path)
    assert point["id"] == pytest.approx(1e-6 * np.exp(5 * 0.55 + 0.3 - 0.1))
    assert point["cgg"] == pytest.approx(0.85)


def test_mos_finds_vgs_for_gm_id(tmp_path):
    mos_table(tmp_path)
    point = lookup.mos_at_gm_id("nmos", "tt", 0.13, gm_id=15, vds=0.5, root=tmp_path)
    assert point["vgs"] == pytest.approx(0.75)
    with pytest.raises(ValueError):
        lookup.mos_at_gm_id("nmos", "tt", 0.13, gm_id=40, vds=0.5, root=tmp_path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        lookup.load("nmos", "ss_cold", 0.26, root=tmp_path)
    with pytest.raises(FileNotFoundError):
        lookup.npn("tt", 1e-3, root=tmp_path)


# TRIODE

def test_triode_gate_voltage_round_trip(tmp_path):
    triode_table(tmp_path)
    vg = lookup.triode_vg("tt", 278e-6, vds=0.001, root=tmp_path)
    assert vg == pytest.approx(0.5 + 0.278 / 0.999)
    assert lookup.triode("tt", vg, vds=0.001, root=tmp_path)["g"] == pytest.approx(278e-6)
    with pytest.raises(ValueError):
        lookup.triode_vg("tt", 5e-3, root=tmp_path)


def test_triode_gate_voltage_follows_the_common_mode(tmp_path):
    triode_table(tmp_path)
    low = lookup.triode_vg("tt", 278e-6, vds=0.001, vcm=0.15, root=tmp_path)
    high = lookup.triode_vg("tt", 278e-6, vds=0.001, vcm=0.25, root=tmp_path)
    assert high - low == pytest.approx(0.1)


# NPN

def test_npn_peak_ft_and_scaling(tmp_path):
    npn_table(tmp_path)
    ic, ft = lookup.npn_peak_ft("tt", vce=0.9, root=tmp_path)
    assert ic == pytest.approx(2e-3, rel=0.01)
    assert ft == pytest.approx(300e9, rel=1e-4)

    ic4, ft4 = lookup.npn_peak_ft("tt", vce=0.9, nx=4, root=tmp_path)
    assert ic4 == pytest.approx(4 * ic)
    assert ft4 == pytest.approx(ft)

    point = lookup.npn("tt", 4e-3, vce=0.6, nx=4, root=tmp_path)
    assert point["ft"] == pytest.approx(280e9 - 20e9 * np.log(0.5) ** 2, rel=1e-3)
    assert point["gm"] == pytest.approx(4e-3 / 0.05)
    assert point["beta"] == pytest.approx(500)
