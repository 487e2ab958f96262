from dataclasses import dataclass

import numpy as np

from henqg import balance as iq
from henqg import facts, ngspice, probes
from henqg.ngspice import MeasureError

PERIODS = 36  # the driver and the gates settle in the first two thirds
FITTED = 12
SIDES = ("p", "n")
CORRECTIONS = 2  # charged runs after the free one, the second only when the first misses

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


@dataclass
class Transient:
    balance: iq.Balance
    power: float
    found: dict
    bias: Bias
    free: iq.Balance  # the run from the operating point, for comparison


# DECK

def window():
    period = 1 / facts.CENTRE
    stop = PERIODS * period
    return period, stop - FITTED * period, stop


def initial_lines(charge):
    if charge is None:
        return "* none, the run starts from the small-signal operating point"
    return ".ic " + " ".join(f"{probes.vector(node)}={volts:.7f}" for node, volts in charge.items())


def driver_probes(netlist):
    """One input follower of each side of lo_driver, by the name that the netlist gives it.

    An extracted driver merges the ten followers of a side and numbers them anew, so the
    device is found by its nodes (collector vcc, base bp or bn, emitter emit_p or emit_n).
    """
    inside, found = False, {}
    for line in netlist.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "lo_driver"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) >= 6 and words[0].startswith("x") and words[5] == "npn13g2":
            for side in SIDES:
                if words[1:4] == ["vcc", f"b{side}", f"emit_{side}"]:
                    found.setdefault(side, words[0])
    missing = [side for side in SIDES if side not in found]
    if missing:
        raise MeasureError(f"no input follower of side {', '.join(missing)} in lo_driver")
    return found


def tran_deck(setting, code, drive, name, charge=None):
    period, start, stop = window()
    followers = driver_probes(setting.netlist.read_text())
    return setting.fill("henqg_transient.sp.template", code=code, name=name, millivolts=f"{drive * 1e3:.0f}", volts=f"{drive:g}",
                        probe_p=followers["p"], probe_n=followers["n"], initial=initial_lines(charge),
                        bias=" ".join(probes.vector(node) for node in probes.BIAS),
                        step=f"{period / 80:.4g}", start=f"{start:.6g}", stop=f"{stop:.6g}")


# BIAS OF THE WINDOW

def read_nodes(path):
    """Time and each of probes.BIAS from wrdata of len(probes.BIAS) real vectors."""
    time, waves = ngspice.read_real(path, len(probes.BIAS))
    return time, dict(zip(probes.BIAS, waves))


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
    found = {name: free.start[name] + shift for name in probes.ISLAND}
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


# RUNS

def simulate(setting, code, drive, name, initial, reference):
    """One transient; reference is the run from the operating point, whose VCM and vc the window is held to."""
    log = ngspice.run(tran_deck(setting, code, drive, name, initial), setting.folder, name)
    found = ngspice.values(log)
    period, start, stop = window()
    time, nodes = read_nodes(setting.folder / f"{name}_bias.txt")
    if reference is None:
        vcm, vc = float(nodes["vcm"][0]), float(nodes["vc"][0])
    else:
        vcm, vc = reference.start["vcm"], reference.start["vc"]
    return found, bias(time, nodes, start, stop, period, vcm, vc)


def run(setting, code, drive, name, report=print):
    """Balance of the last whole periods in the large-signal bias, with the supply power and the log's values.

    The filter's common mode reaches VCM only through its feeds, about 90 ns against a
    0.6 ns run, and vc gets back the charge that the drive puts on it only over
    nanoseconds. The run from the operating point measures how far both sit from their
    operating point over the window, and the next run starts them as far the other way.
    """
    _, free = simulate(setting, code, drive, f"{name}_free", None, None)
    shifts, offsets = [0.0], [free.common_mode]
    vc_shifts, drifts = [0.0], [free.vc_drift]
    for attempt in range(1, CORRECTIONS + 1):
        shift, vc_shift = next_shift(shifts, offsets), next_shift(vc_shifts, drifts)
        found, result = simulate(setting, code, drive, name, charge(free, shift, vc_shift), free)
        shifts.append(shift)
        offsets.append(result.common_mode)
        vc_shifts.append(vc_shift)
        drifts.append(result.vc_drift)
        if abs(result.common_mode) <= COMMON_MODE_LIMIT and abs(result.vc_drift) <= VC_DRIFT_LIMIT:
            break
    report(f"* {name}: from the operating point the common mode sits {1e3 * free.common_mode:+.3f} mV from VCM and vc "
           f"drifts {1e3 * free.vc_drift:+.3f} mV; with the filter charged by {1e3 * shift:+.3f} mV and vc started "
           f"{1e3 * vc_shift:+.3f} mV off ({attempt} charged runs) they are {1e3 * result.common_mode:+.3f} mV and "
           f"{1e3 * result.vc_drift:+.3f} mV; outputs {1e3 * result.output_mode:+.3f} mV, drift over the window "
           f"{1e3 * result.window_drift:+.3f} mV")
    check(result, name)

    idd, icc = ngspice.need(found, "idd_avg", "icc_avg")
    tone, free_tone = (balance_of(setting.folder / f"{record}.txt", drive) for record in (name, f"{name}_free"))
    power = -(idd * setting.vdd + icc * setting.vcc)
    return Transient(tone, power, found, result, free_tone)


def balance_of(path, drive):
    time, waves = ngspice.read_real(path, 4)
    return iq.tran_balance(time, *waves, facts.CENTRE, FITTED, drive=drive / 2)


def driver_current_ratio(found):
    """Least driver emitter current over the fitted periods, as a share of its mean."""
    ratios = []
    for side in SIDES:
        least, mean = ngspice.need(found, f"ie_{side}_least", f"ie_{side}_mean")
        if mean >= 0:
            raise MeasureError(f"the follower of side {side} carries no emitter current")
        ratios.append(least / mean)
    return min(ratios)
