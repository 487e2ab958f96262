import numpy as np
import pytest

from henqg import fit

OMEGA = 2 * np.pi * np.linspace(57e9, 64e9, 15)


def test_an_inductive_output_fits_an_inductance():
    inductance, elastance = fit.series_reactance(OMEGA, OMEGA * 30e-12)
    assert inductance == pytest.approx(30e-12, rel=1e-6)
    assert elastance < 1 / fit.NO_SERIES_C


def test_a_capacitive_output_fits_a_series_capacitor():
    inductance, elastance = fit.series_reactance(OMEGA, -1 / (OMEGA * 2e-12))
    assert inductance == pytest.approx(0, abs=1e-15)
    assert 1 / elastance == pytest.approx(2e-12, rel=1e-6)


def test_a_series_resonance_below_the_band_is_fitted_within_the_band():
    reactance = OMEGA * 30e-12 - 1 / (OMEGA * 0.5e-12)
    inductance, elastance = fit.series_reactance(OMEGA, reactance)
    fitted = OMEGA * inductance - elastance / OMEGA
    assert np.max(np.abs(fitted - reactance)) < 0.05 * np.max(np.abs(reactance))
    assert inductance >= 0 and elastance >= 0


EXTRACTED_BIAS = """.subckt loop_bias iref ref_drain en vc vcm vrb vrt ibias fvf_drain fvf_gate vdd vss
X19 vgate vgate vrt_ref vss sg13_lv_nmos w=8u l=2u pre_layout=0
X99 vrt_ref net_26_4_16_77 vss rppd l=5.6u w=1u b=0
.ends
"""


def test_string_unit_is_found_by_its_net():
    assert fit.string_unit(EXTRACTED_BIAS) == (1.0, 5.6)
    with pytest.raises(fit.FitError):
        fit.string_unit(EXTRACTED_BIAS.replace("vrt_ref net", "vrt_top net"))
