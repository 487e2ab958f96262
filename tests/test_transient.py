import math

import numpy as np
import pytest

from henqg import probes, transient
from henqg.ngspice import MeasureError

FREQUENCY = 60e9
PERIOD = 1 / FREQUENCY
START, STOP = 24 * PERIOD, 36 * PERIOD
VCM, VC = 0.18, 1.05


def record(offset=0.0, output_offset=0.0, vc_step=0.0, ramp=0.0, points=2000, uneven=False):
    """Filter nodes around VCM with a 60 GHz swing of opposite phases, offset in the window."""
    grid = np.linspace(0.0, STOP, points)
    if uneven:
        grid = np.sort(np.concatenate([grid[::3], np.random.default_rng(5).uniform(0.0, STOP, points // 2)]))
        grid = np.unique(np.concatenate([[0.0], grid, [STOP]]))
    angle = 2 * math.pi * FREQUENCY * grid
    level = VCM + offset * (grid > 0) + ramp * grid / STOP
    nodes = {
        "in_p": level + 0.1 * np.sin(angle),
        "in_n": level - 0.1 * np.sin(angle),
        "vcm": np.full_like(grid, VCM),
        "vc": VC + vc_step * (grid > 0),
        "stage1": np.full_like(grid, 0.41),
    }
    for k in range(4):
        nodes[f"f{k}"] = level + output_offset + 0.03 * np.sin(angle - k * math.pi / 2)
    return grid, nodes


def measure(grid, nodes):
    return transient.bias(grid, nodes, START, STOP, PERIOD, VCM, VC)


def test_offsets_read_back_with_their_sign():
    for offset in (4.2e-3, -1.5e-3):
        result = measure(*record(offset=offset, output_offset=0.3e-3, vc_step=-0.1e-3))
        assert result.common_mode == pytest.approx(offset, abs=2e-6)
        assert result.output_mode == pytest.approx(offset + 0.3e-3, abs=2e-6)
        assert result.vc_drift == pytest.approx(-0.1e-3, abs=1e-9)
        assert result.start["vcm"] == pytest.approx(VCM)


def test_swing_does_not_leak_into_the_mean_on_uneven_steps():
    result = measure(*record(offset=1e-3, uneven=True))
    assert result.common_mode == pytest.approx(1e-3, abs=5e-6)


def test_drift_over_the_window():
    # a ramp of 1.2 mV over 36 periods rises 11/36 of it from the first period of the window to the last
    result = measure(*record(ramp=1.2e-3))
    assert result.window_drift == pytest.approx(1.2e-3 * 11 / 36, rel=0.02)


def test_window_mean_of_a_known_waveform():
    time = np.linspace(0.0, 1.0, 1001)
    assert transient.window_mean(time, time, 0.2, 0.6) == pytest.approx(0.4)
    assert transient.window_mean(time, 3 * time**2, 0.0, 1.0) == pytest.approx(1.0, rel=1e-5)


def test_window_outside_the_record_is_refused():
    time = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasureError):
        transient.window_mean(time, time, 0.5, 1.5)
    with pytest.raises(MeasureError):
        transient.window_mean(time, time, 0.6, 0.2)
    with pytest.raises(MeasureError):
        transient.window_mean(time, time, 0.50, 0.51)


def test_bound_fails_in_either_sign():
    transient.check(measure(*record(offset=0.15e-3, vc_step=0.15e-3)), "tran")
    for offset in (0.25e-3, -0.25e-3):
        with pytest.raises(MeasureError, match="common mode"):
            transient.check(measure(*record(offset=offset)), "tran")
    with pytest.raises(MeasureError, match="vc drifts"):
        transient.check(measure(*record(vc_step=-0.25e-3)), "tran")


def test_not_a_number_fails():
    grid, nodes = record()
    nodes["vc"][-5] = math.nan
    with pytest.raises(MeasureError):
        transient.check(measure(grid, nodes), "tran")


def test_charge_moves_the_filter_and_vc_and_holds_the_rest():
    free = measure(*record())
    charge = transient.charge(free, -4.2e-3, -0.7e-3)
    assert sorted(charge) == sorted(probes.BIAS)
    assert charge["in_p"] == pytest.approx(free.start["in_p"] - 4.2e-3)
    assert charge["f3"] == pytest.approx(free.start["f3"] - 4.2e-3)
    assert charge["vc"] == pytest.approx(VC - 0.7e-3)
    assert charge["vcm"] == pytest.approx(VCM)
    assert charge["stage1"] == pytest.approx(0.41)
    assert set(probes.BIAS) <= set(probes.NETS)


def test_next_shift():
    assert transient.next_shift([0.0], [4.2e-3]) == pytest.approx(-4.2e-3)
    # the window moved 0.9 of the charge, so the secant asks for a little more
    assert transient.next_shift([0.0, -4.2e-3], [4.2e-3, 0.42e-3]) == pytest.approx(-4.2e-3 - 0.42e-3 / 0.9)
    with pytest.raises(MeasureError):
        transient.next_shift([0.0, -4.2e-3], [4.2e-3, 8.4e-3])
    with pytest.raises(MeasureError):
        transient.next_shift([], [])
    # a start that did not move keeps its shift
    assert transient.next_shift([-0.7e-3, -0.7e-3], [0.1e-3, 0.1e-3]) == pytest.approx(-0.7e-3)


def test_bias_file(tmp_path):
    grid, nodes = record(offset=2e-3)
    columns = []
    for name in probes.BIAS:
        columns += [grid, nodes[name]]
    path = tmp_path / "tran_bias.txt"
    np.savetxt(path, np.column_stack(columns))
    time, found = transient.read_nodes(path)
    assert measure(time, found).common_mode == pytest.approx(2e-3, abs=2e-6)

    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    with pytest.raises(MeasureError):
        transient.read_nodes(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        transient.read_nodes(tmp_path / "garbled.txt")
    with pytest.raises(FileNotFoundError):
        transient.read_nodes(tmp_path / "missing.txt")
