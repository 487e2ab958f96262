from dataclasses import dataclass

from henqg import fixture, quadrature, settling, spice

PERIODS = 36  # the driver and the gates settle in the first two thirds
FITTED = 12
SIDES = ("p", "n")
CORRECTIONS = 2  # charged runs after the free one, the second only when the first misses


@dataclass
class Transient:
    balance: quadrature.Balance
    power: float
    found: dict
    bias: settling.Bias
    free: quadrature.Balance  # the run from the operating point, for comparison


def window():
    period = 1 / fixture.LO_FREQUENCY
    stop = PERIODS * period
    return period, stop - FITTED * period, stop


def initial_lines(charge):
    if charge is None:
        return "* none, the run starts from the small-signal operating point"
    return ".ic " + " ".join(f"v(xdut.{settling.PATHS[node]})={volts:.7f}" for node, volts in charge.items())


def driver_probes(netlist):
    """One input follower of each side of lo_driver, by the name that the netlist gives it.

    An extracted driver merges the ten followers of a side and numbers them anew, so the
    device is found by its nodes (collector vcc, base bp or bn, emitter emit_p or emit_n).
    """
    inside, probes = False, {}
    for line in netlist.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "lo_driver"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) >= 6 and words[0].startswith("x") and words[5] == "npn13g2":
            for side in SIDES:
                if words[1:4] == ["vcc", f"b{side}", f"emit_{side}"]:
                    probes.setdefault(side, words[0])
    missing = [side for side in SIDES if side not in probes]
    if missing:
        raise quadrature.MeasureError(f"no input follower of side {', '.join(missing)} in lo_driver")
    return probes


def tran_deck(setting, code, drive, name, charge=None):
    period, start, stop = window()
    probes = driver_probes(setting.netlist.read_text())
    return setting.fill("transient.sp.template", **fixture.code_values(code), name=name, millivolts=f"{drive * 1e3:.0f}",
                        probe_p=probes["p"], probe_n=probes["n"],
                        peak=f"{drive / 4:.6g}", frequency=f"{fixture.LO_FREQUENCY:.6g}", initial=initial_lines(charge),
                        step=f"{period / 80:.4g}", start=f"{start:.6g}", stop=f"{stop:.6g}")


def simulate(setting, code, drive, name, charge, reference):
    """One transient; reference is the run from the operating point, whose VCM and vc the window is held to."""
    log = spice.run(tran_deck(setting, code, drive, name, charge), setting.folder, name)
    found = spice.values(log)
    period, start, stop = window()
    time, nodes = settling.read_nodes(setting.folder / f"{name}_bias.txt")
    if reference is None:
        vcm, vc = float(nodes["vcm"][0]), float(nodes["vc"][0])
    else:
        vcm, vc = reference.start["vcm"], reference.start["vc"]
    return found, settling.bias(time, nodes, start, stop, period, vcm, vc)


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
        shift, vc_shift = settling.next_shift(shifts, offsets), settling.next_shift(vc_shifts, drifts)
        found, result = simulate(setting, code, drive, name, settling.charge(free, shift, vc_shift), free)
        shifts.append(shift)
        offsets.append(result.common_mode)
        vc_shifts.append(vc_shift)
        drifts.append(result.vc_drift)
        if abs(result.common_mode) <= settling.COMMON_MODE_LIMIT and abs(result.vc_drift) <= settling.VC_DRIFT_LIMIT:
            break
    report(f"* {name}: from the operating point the common mode sits {1e3 * free.common_mode:+.3f} mV from VCM and vc "
           f"drifts {1e3 * free.vc_drift:+.3f} mV; with the filter charged by {1e3 * shift:+.3f} mV and vc started "
           f"{1e3 * vc_shift:+.3f} mV off ({attempt} charged runs) they are {1e3 * result.common_mode:+.3f} mV and "
           f"{1e3 * result.vc_drift:+.3f} mV; outputs {1e3 * result.output_mode:+.3f} mV, drift over the window "
           f"{1e3 * result.window_drift:+.3f} mV")
    settling.check(result, name)

    idd, icc = spice.need(found, "idd_avg", "icc_avg")
    balance, free_balance = (balance_of(setting.folder / f"{record}.txt", drive) for record in (name, f"{name}_free"))
    power = -(idd * setting.vdd + icc * setting.vcc)
    return Transient(balance, power, found, result, free_balance)


def balance_of(path, drive):
    time, waves = quadrature.read_tran(path)
    return quadrature.tran_balance(time, *waves, fixture.LO_FREQUENCY, FITTED, drive=drive / 2)


def driver_current_ratio(found):
    """Least driver emitter current over the fitted periods, as a share of its mean."""
    ratios = []
    for side in SIDES:
        least, mean = spice.need(found, f"ie_{side}_least", f"ie_{side}_mean")
        if mean >= 0:
            raise quadrature.MeasureError(f"the follower of side {side} carries no emitter current")
        ratios.append(least / mean)
    return min(ratios)
