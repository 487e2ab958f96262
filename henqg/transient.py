"""60 GHz transients of the whole macro at one code, started from the settled loop."""

import numpy as np

from henqg import fixture, quadrature, spice

PERIODS = 36  # the driver and coupling settle in the first two thirds
FITTED = 12


def tran_deck(setting, code, drive, name, extra_saves=""):
    period = 1 / fixture.LO_FREQUENCY
    stop = PERIODS * period
    body = f"""
{fixture.surroundings(code, setting.vdd, drive=drive)}
.options method=gear reltol=1e-4
.control
save v(i_p) v(i_n) v(q_p) v(q_n) vvdd#branch vvcc#branch {extra_saves}
tran {period / 80:.4g} {stop:.6g} 0 {period / 80:.4g}
meas tran idd_avg avg vvdd#branch from={stop - FITTED * period:.6g} to={stop:.6g}
meas tran icc_avg avg vvcc#branch from={stop - FITTED * period:.6g} to={stop:.6g}
wrdata {name}.txt v(i_p) v(i_n) v(q_p) v(q_n)
.endc
"""
    return setting.deck(f"henqg transient at code {code}, {drive * 1e3:.0f} mVpp", body)


def run(setting, code, drive, name, extra_saves=""):
    """Balance of the last whole periods, the supply power, and the log's values."""
    log = spice.run(tran_deck(setting, code, drive, name, extra_saves), setting.folder, name)
    found = spice.values(log)
    idd, icc = spice.need(found, "idd_avg", "icc_avg")
    time, waves = quadrature.read_tran(setting.folder / f"{name}.txt")
    result = quadrature.tran_balance(time, *waves, fixture.LO_FREQUENCY, FITTED, drive=drive / 2)
    power = -(idd * setting.vdd + icc * setting.vcc)
    return result, power, found
