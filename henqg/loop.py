import numpy as np

from henqg import ngspice, trim
from henqg.ngspice import MeasureError

LOOPS = ("loop", "vrt")  # the replica loop at the op-amp output, and the VRT holder

EDGE = 50e-9
RAMP = 1e-6  # supply ramp of the power-up run
STOP = 3.5e-6
SETTLE_BAND = 0.01


class StabilityError(ValueError):
    pass


# STABILITY

def stb_deck(setting, code, start=None, dump=False):
    return setting.fill("loop_stb.sp.template", **trim.code_values(code), **ngspice.start_lines(start, dump))


def stb_runs(setting, codes):
    """Each code's log, or the SimulationError of its run.

    The trim's first code is solved from scratch and prints every node, and the other codes
    start from it, until a started run steps gmin (ss_hot), after which they start from scratch.
    """
    order = sorted(codes, key=lambda code: code != trim.FIRST_CODE)
    logs, started = {}, False
    for code in order:
        start = ngspice.start_point(setting.folder, code, setting.vdd) if started else None
        try:
            logs[code] = ngspice.run(stb_deck(setting, code, start, dump=code == trim.FIRST_CODE), setting.folder, f"stb_{code}")
        except ngspice.SimulationError as error:
            logs[code] = error
            continue
        if code == trim.FIRST_CODE:
            started = True
        elif start and ngspice.stepped(logs[code]):
            started = False
    return dict(sorted(logs.items()))


def loop_gain(v_forward, v_return, i_source):
    """Loop gain T from a voltage run (v_forward, v_return) and a current run (i_source).

    The series source sits between the return node and the forward node, with its
    plus terminal on the forward side, and the 1 A current source feeds the
    forward node. i_source is the branch current of the series source in the
    current run, which is the share of the injected current that flows to the
    return side.
    """
    t_voltage = -np.asarray(v_return) / np.asarray(v_forward)
    i_return = np.asarray(i_source)
    t_current = i_return / (1.0 - i_return)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity-gain crossing, and that frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise StabilityError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is below unity")
    if np.real(gain[0]) <= 0:
        raise StabilityError("the loop gain is not positive at low frequency, so the feedback is not negative")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise StabilityError("the loop gain never falls to unity in the sweep")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    # interpolate on log frequency and log magnitude between the two points around unity
    low, high = index - 1, index
    share = np.log(magnitude[low]) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    crossing = np.exp(np.log(frequency[low]) + share * (np.log(frequency[high]) - np.log(frequency[low])))
    angle = phase[low] + share * (phase[high] - phase[low])
    return 180.0 + np.degrees(angle), crossing


def margins(folder, code):
    """Phase margin and crossing of both loops at one code, from the four runs of its deck."""
    found = {}
    for name in LOOPS:
        frequency, (v_forward, v_return) = ngspice.read_complex(folder / f"stb_{code}_{name}_v.txt", 2)
        _, (i_source,) = ngspice.read_complex(folder / f"stb_{code}_{name}_i.txt", 1)
        found[name] = phase_margin(frequency, loop_gain(v_forward, v_return, i_source))
    return found


# SETTLING

def enable_deck(setting, code):
    return setting.fill("henqg_enable.sp.template", code=code, edge=f"{EDGE:g}", idle_from=f"{EDGE / 2:g}", stop=f"{STOP:g}")


def power_up_deck(setting, code):
    """Both supplies and iref ramp from zero with en tied to vdd, from no operating point."""
    return setting.fill("henqg_power_up.sp.template", code=code, ramp=f"{RAMP:g}", stop=f"{STOP:g}")


def settle_time(time, current, edge=EDGE):
    """Time from the edge until R stays within 1% of its final value."""
    with np.errstate(divide="ignore"):
        resistance = np.where(np.abs(current) > 1e-12, 1e-3 / np.abs(current), np.inf)
    tail = time > STOP - 0.5e-6
    final = float(np.median(resistance[tail]))
    if not np.isfinite(final) or np.ptp(resistance[tail]) > 0.2 * SETTLE_BAND * final:
        raise MeasureError("R has not settled by the end of the run")
    outside = np.nonzero(np.abs(resistance - final) > SETTLE_BAND * final)[0]
    last = time[outside[-1] + 1] if len(outside) else time[0]
    return max(last - edge, 0.0), final


def enable(setting, code):
    """Settling time after en rises, with the vdd current and vc while en was low."""
    found = ngspice.values(ngspice.run(enable_deck(setting, code), setting.folder, f"enable_{code}"))
    idle, vc_idle = ngspice.need(found, "idle_a", "vc_idle")
    table = ngspice.read_table(setting.folder / f"enable_{code}.txt", 2)
    settle, final = settle_time(table[:, 0], table[:, 1])
    return settle, final, idle, vc_idle


def power_up(setting, code):
    """Start-up time after the supply ramp, and the resistance it settles to."""
    ngspice.run(power_up_deck(setting, code), setting.folder, f"power_up_{code}")
    table = ngspice.read_table(setting.folder / f"power_up_{code}.txt", 2)
    return settle_time(table[:, 0], table[:, 1], edge=RAMP)
