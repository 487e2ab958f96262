import numpy as np

from henqg import fixture, quadrature, spice

PERIODS = 36  # the driver and coupling settle in the first two thirds
FITTED = 12
# one of the ten emitters a side, which share their node and current
EMITTERS = {"p": "@q.xdut.xdrv.xqp0.qnpn13g2[ie]", "n": "@q.xdut.xdrv.xqn0.qnpn13g2[ie]"}


def tran_deck(setting, code, drive, name, driver=False):
    period = 1 / fixture.LO_FREQUENCY
    stop = PERIODS * period
    start = stop - FITTED * period
    saves = " ".join(EMITTERS.values()) if driver else ""
    # emitter currents are negative, so the least magnitude is the max
    measures = "\n".join(
        f"meas tran ie_{side}_least max {vector} from={start:.6g} to={stop:.6g}\n"
        f"meas tran ie_{side}_mean avg {vector} from={start:.6g} to={stop:.6g}"
        for side, vector in EMITTERS.items()) if driver else ""
    body = f"""
{fixture.surroundings(code, setting.vdd, drive=drive)}
.options method=gear reltol=1e-4
.control
save v(i_p) v(i_n) v(q_p) v(q_n) vvdd#branch vvcc#branch {saves}
tran {period / 80:.4g} {stop:.6g} 0 {period / 80:.4g}
meas tran idd_avg avg vvdd#branch from={start:.6g} to={stop:.6g}
meas tran icc_avg avg vvcc#branch from={start:.6g} to={stop:.6g}
{measures}
wrdata {name}.txt v(i_p) v(i_n) v(q_p) v(q_n)
.endc
"""
    return setting.deck(f"henqg transient at code {code}, {drive * 1e3:.0f} mVpp", body)


def run(setting, code, drive, name, driver=False):
    """Balance of the last whole periods, the supply power, and the log's values."""
    log = spice.run(tran_deck(setting, code, drive, name, driver), setting.folder, name)
    found = spice.values(log)
    idd, icc = spice.need(found, "idd_avg", "icc_avg")
    time, waves = quadrature.read_tran(setting.folder / f"{name}.txt")
    result = quadrature.tran_balance(time, *waves, fixture.LO_FREQUENCY, FITTED, drive=drive / 2)
    power = -(idd * setting.vdd + icc * setting.vcc)
    return result, power, found


def driver_current_ratio(found):
    """Least driver emitter current over the fitted periods, as a share of its mean."""
    ratios = []
    for side in EMITTERS:
        least, mean = spice.need(found, f"ie_{side}_least", f"ie_{side}_mean")
        ratios.append(least / mean)
    return min(ratios)
