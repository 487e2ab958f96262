from dataclasses import dataclass

import numpy as np

from henqg.quadrature import MeasureError, read_table

# top-level nodes of the filter's inputs and outputs, then the string's VCM and the gate line
ISLAND = ("in_p", "in_n", "f0", "f1", "f2", "f3")
NODES = ISLAND + ("vcm", "vc")

# A 4.2 mV common-mode error moves the 60 GHz phase by 0.27 deg at ff_cold, and vc
# acts on the units' gate drive as the common mode does with the other sign. vc has no
# charge to set, because the drive moves the gates' charge into the op-amp's Miller
# network, which hands it back only with the loop in microseconds. Its bound of 1 mV
# is 0.065 deg.
COMMON_MODE_LIMIT = 0.2e-3
VC_DRIFT_LIMIT = 1.0e-3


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


def charge(free, shift):
    """Initial conditions that move the filter's inputs and outputs by shift from a run from the
    operating point, with VCM held where that run had it, so that its feeds do not pull the string
    while the operating point is found."""
    found = {name: free.start[name] + shift for name in ISLAND}
    found["vcm"] = free.start["vcm"]
    return found


def next_shift(shifts, offsets):
    """Shift of the filter's charge that brings its common mode onto VCM.

    The first correction assumes that the window moves one for one with the charge,
    which it nearly does because every coupling capacitor sits on a low-impedance node.
    Later ones take the secant of the last two runs.
    """
    if len(shifts) != len(offsets) or not shifts:
        raise MeasureError("no run to correct from")
    if len(shifts) == 1:
        return shifts[0] - offsets[0]
    slope = (offsets[-1] - offsets[-2]) / (shifts[-1] - shifts[-2]) if shifts[-1] != shifts[-2] else 0.0
    if not 0.5 < slope < 2.0:
        raise MeasureError(f"the common mode moved {slope:.2f} times the charge shift, not about once")
    return shifts[-1] - offsets[-1] / slope


def check(result, name):
    """Fail a run whose window is not in the large-signal bias."""
    if not (np.isfinite(result.common_mode) and np.isfinite(result.vc_drift)):
        raise MeasureError(f"{name}: the common mode or vc is not a number")
    if abs(result.common_mode) > COMMON_MODE_LIMIT:
        raise MeasureError(f"{name}: common mode {1e3 * result.common_mode:+.3f} mV from VCM, over {1e3 * COMMON_MODE_LIMIT:.1f} mV")
    if abs(result.vc_drift) > VC_DRIFT_LIMIT:
        raise MeasureError(f"{name}: vc drifts {1e3 * result.vc_drift:+.3f} mV, over {1e3 * VC_DRIFT_LIMIT:.1f} mV")
