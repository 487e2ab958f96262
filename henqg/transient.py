from henqg import fixture, quadrature, spice

PERIODS = 36  # the driver and coupling settle in the first two thirds
FITTED = 12
SIDES = ("p", "n")


def tran_deck(setting, code, drive, name):
    period = 1 / fixture.LO_FREQUENCY
    stop = PERIODS * period
    start = stop - FITTED * period
    return setting.fill("transient.sp.template", **fixture.code_values(code), name=name, millivolts=f"{drive * 1e3:.0f}",
                        peak=f"{drive / 4:.6g}", frequency=f"{fixture.LO_FREQUENCY:.6g}",
                        step=f"{period / 80:.4g}", start=f"{start:.6g}", stop=f"{stop:.6g}")


def run(setting, code, drive, name):
    """Balance of the last whole periods, the supply power, and the log's values."""
    log = spice.run(tran_deck(setting, code, drive, name), setting.folder, name)
    found = spice.values(log)
    idd, icc = spice.need(found, "idd_avg", "icc_avg")
    time, waves = quadrature.read_tran(setting.folder / f"{name}.txt")
    result = quadrature.tran_balance(time, *waves, fixture.LO_FREQUENCY, FITTED, drive=drive / 2)
    power = -(idd * setting.vdd + icc * setting.vcc)
    return result, power, found


def driver_current_ratio(found):
    """Least driver emitter current over the fitted periods, as a share of its mean."""
    ratios = []
    for side in SIDES:
        least, mean = spice.need(found, f"ie_{side}_least", f"ie_{side}_mean")
        ratios.append(least / mean)
    return min(ratios)
