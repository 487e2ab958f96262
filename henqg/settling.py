from dataclasses import dataclass

import numpy as np

from henqg.quadrature import MeasureError, read_table

# top-level nodes of the filter's inputs and outputs, then the string's VCM, the gate
# line and the op-amp's first-stage output, each as the deck names it under xdut
ISLAND = ("in_p", "in_n", "f0", "f1", "f2", "f3")
NODES = ISLAND + ("vcm", "vc", "stage1")
PATHS = {name: name for name in ISLAND + ("vcm", "vc")} | {"stage1": "xloop.xamp.stage1"}

# A 4.2 mV common-mode error moves the 60 GHz phase by 0.27 deg at ff_cold, and vc
# acts on the units' gate drive as the common mode does with the other sign.
COMMON_MODE_LIMIT = 0.2e-3
VC_DRIFT_LIMIT = 0.2e-3


@dataclass
class Bias:
    start: dict  # every node at the first time point, the operating point of the run
    common_mode: float  # mean of the two filter inputs over the window, less VCM
    output_mode: float  # the same for the four outputs
    vc_drift: float  # mean of vc over the window, less vc of the loop's own operating point
    window_drift: float  # input common mode over the last period less over the first


def read_nodes(path):
    """Time and each of NODES from wrdata of len(NODES) real vectors."""
    table = read_table(path, 2 * len(NODES))
    for column in range(2, 2 * len(NODES), 2):
        if not np.allclose(table[:, column], table[:, 0]):
            raise MeasureError(f"{path}: the time columns disagree")
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(NODES)}


def window_mean(time, value, start, stop):
    """Time average of a waveform from start to stop, on the simulator's uneven steps."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    span = stop - start
    if span <= 0 or start < time[0] - 1e-6 * span or stop > time[-1] + 1e-6 * span:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 16:
        raise MeasureError(f"{np.count_nonzero(inside)} points in the window")
    grid = np.concatenate([[start], time[inside], [stop]])
    wave = np.interp(grid, time, value)
    return float(np.sum((wave[1:] + wave[:-1]) * np.diff(grid)) / (2 * span))


def bias(time, nodes, start, stop, period, vcm, vc):
    """The filter's common mode and vc over the fitted window, against the loop's VCM and vc."""
    inputs = (nodes["in_p"] + nodes["in_n"]) / 2
    outputs = sum(nodes[name] for name in ("f0", "f1", "f2", "f3")) / 4
    return Bias(
        start={name: float(wave[0]) for name, wave in nodes.items()},
        common_mode=window_mean(time, inputs, start, stop) - vcm,
        output_mode=window_mean(time, outputs, start, stop) - vcm,
        vc_drift=window_mean(time, nodes["vc"], start, stop) - vc,
        window_drift=window_mean(time, inputs, stop - period, stop) - window_mean(time, inputs, start, start + period),
    )


def charge(free, shift, vc_shift):
    """Initial conditions from a run from the operating point: the filter's inputs and outputs
    moved by shift, vc by vc_shift, and VCM and the op-amp's first stage where that run had them.

    The drive moves charge from the units' gates onto vc, which the op-amp's Miller network
    takes back only over nanoseconds, so vc starts low by as much. Its first stage is held
    so that the op-amp starts with its output current balanced, and VCM so that the feeds
    do not pull the string while the operating point is found.
    """
    found = {name: free.start[name] + shift for name in ISLAND}
    found["vcm"] = free.start["vcm"]
    found["vc"] = free.start["vc"] + vc_shift
    found["stage1"] = free.start["stage1"]
    return found


def next_shift(shifts, offsets):
    """Shift of a starting value that brings its window's mean onto its target.

    The first correction assumes that the window moves one for one with the start,
    which it nearly does for the filter, whose coupling capacitors all sit on
    low-impedance nodes, and for vc, whose drift is a charge added to it. Later ones
    take the secant of the last two runs, and keep the last shift where it no longer
    moves the window.
    """
    if len(shifts) != len(offsets) or not shifts:
        raise MeasureError("no run to correct from")
    if len(shifts) == 1:
        return shifts[0] - offsets[0]
    if shifts[-1] == shifts[-2]:
        return shifts[-1]
    slope = (offsets[-1] - offsets[-2]) / (shifts[-1] - shifts[-2])
    if not 0.5 < slope < 2.0:
        raise MeasureError(f"the window moved {slope:.2f} times the shift of its start, not about once")
    return shifts[-1] - offsets[-1] / slope


def check(result, name):
    """Fail a run whose window is not in the large-signal bias."""
    if not (np.isfinite(result.common_mode) and np.isfinite(result.vc_drift)):
        raise MeasureError(f"{name}: the common mode or vc is not a number")
    if abs(result.common_mode) > COMMON_MODE_LIMIT:
        raise MeasureError(f"{name}: common mode {1e3 * result.common_mode:+.3f} mV from VCM, over {1e3 * COMMON_MODE_LIMIT:.1f} mV")
    if abs(result.vc_drift) > VC_DRIFT_LIMIT:
        raise MeasureError(f"{name}: vc drifts {1e3 * result.vc_drift:+.3f} mV, over {1e3 * VC_DRIFT_LIMIT:.1f} mV")
