import math
from pathlib import Path

import numpy as np
import pytest

from henqg import balance as iq
from henqg import ngspice
from henqg.ngspice import MeasureError

CASES = Path(__file__).parent / "cases"


def four_phases(i_phase, q_phase, i_amplitude=1.0, q_amplitude=1.0):
    """Complex single-ended nodes for differential I and Q of the given phase and size."""
    i_diff = i_amplitude * np.exp(1j * math.radians(i_phase))
    q_diff = q_amplitude * np.exp(1j * math.radians(q_phase))
    return i_diff / 2, -i_diff / 2, q_diff / 2, -q_diff / 2


# AC DATA

def test_exact_quadrature():
    nodes = four_phases(0, -90)
    result = iq.balance([60e9], *nodes)
    assert result.phase_deg[0] == pytest.approx(90.0)
    assert result.amp_imbalance_db == pytest.approx(0.0, abs=1e-12)
    assert result.image_rejection_db[0] > 200


def test_known_errors():
    # Q lags by 93 degrees and is 0.3 dB larger
    nodes = four_phases(10, -83, 1.0, 10 ** (0.3 / 20))
    result = iq.balance([60e9], *nodes)
    assert result.phase_deg[0] == pytest.approx(93.0)
    assert result.phase_imbalance_deg == pytest.approx(3.0)
    assert result.amplitude_db[0] == pytest.approx(0.3)
    # 4 / (0.0351^2 + 0.0524^2) is 30.0 dB
    assert result.image_rejection_db[0] == pytest.approx(30.0, abs=0.1)


def test_leading_error_has_other_sign():
    nodes = four_phases(0, -87, 10 ** (-0.3 / 20), 1.0)
    result = iq.balance([60e9], *nodes)
    assert result.phase_deg[0] == pytest.approx(87.0)
    assert result.amplitude_db[0] == pytest.approx(0.3)


def test_swapped_i_and_q():
    i_pos, i_neg, q_pos, q_neg = four_phases(0, -90)
    result = iq.balance([60e9], q_pos, q_neg, i_pos, i_neg)
    assert result.phase_deg[0] == pytest.approx(-90.0)
    assert result.phase_imbalance_deg == pytest.approx(180.0)
    assert result.image_rejection_db[0] < -200


def test_wrap():
    nodes = four_phases(-97, 173)
    result = iq.balance([60e9], *nodes)
    assert result.phase_deg[0] == pytest.approx(90.0)
    assert result.phase_imbalance_deg == pytest.approx(0.0, abs=1e-9)


def test_wrap_folds_into_half_open_range():
    assert iq.wrap([-180.0, 180.0, 270.0, -270.0, 540.0]).tolist() == [180.0, 180.0, -90.0, 90.0, 180.0]


def test_gain_is_of_the_weaker_output():
    nodes = four_phases(0, -90, 0.5, 0.25)
    result = iq.balance([60e9], *nodes, drive=0.5)
    assert result.gain_db[0] == pytest.approx(20 * math.log10(0.5))


@pytest.mark.parametrize("order", [(0.1, 0.4), (0.4, 0.1)])
def test_worst_in_either_order(order):
    i_pos, i_neg, q_pos, q_neg = zip(*(four_phases(0, -90 - error, 1.0, 10 ** (error / 20)) for error in order))
    result = iq.balance([57e9, 64e9], i_pos, i_neg, q_pos, q_neg)
    assert result.phase_imbalance_deg == pytest.approx(0.4)
    assert result.amp_imbalance_db == pytest.approx(0.4)


def test_negative_amplitude_error_is_a_magnitude():
    nodes = four_phases(0, -90, 1.0, 10 ** (-0.45 / 20))
    assert iq.balance([60e9], *nodes).amp_imbalance_db == pytest.approx(0.45)


# FILES

def test_read_ac_case():
    frequency, nodes = ngspice.read_complex(CASES / "ac_ideal.txt", 4)
    result = iq.balance(frequency, *nodes)
    assert len(frequency) == 4
    assert np.allclose(result.phase_deg, 90.0)
    assert np.allclose(result.amplitude_db, 0.0)


def test_truncated_file_fails():
    with pytest.raises(MeasureError):
        ngspice.read_complex(CASES / "ac_truncated.txt", 4)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        ngspice.read_complex(CASES / "ac_garbled.txt", 4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        ngspice.read_complex(tmp_path / "none.txt", 4)


# TRANSIENTS

def synthetic_tran(i_phase, q_phase, q_amplitude, frequency=60e9, periods=12, jitter=0.0):
    rng = np.random.default_rng(7)
    step = 1 / frequency / 40
    time = np.cumsum(step * (1 + jitter * rng.uniform(-0.5, 0.5, periods * 40 + 1))) - step
    angle = 2 * math.pi * frequency * time
    i_diff = 0.2 * np.cos(angle + math.radians(i_phase))
    q_diff = 0.2 * q_amplitude * np.cos(angle + math.radians(q_phase))
    # common mode and a second harmonic that the fit must ignore
    common = 0.9 + 0.01 * np.cos(2 * angle)
    return time, common + i_diff / 2, common - i_diff / 2, common + q_diff / 2, common - q_diff / 2


def test_tran_known_errors():
    time, *waves = synthetic_tran(20, -72, 10 ** (-0.2 / 20), jitter=0.8)
    result = iq.tran_balance(time, *waves, 60e9, periods=8, drive=0.2)
    assert result.phase_deg[0] == pytest.approx(92.0, abs=0.05)
    assert result.amplitude_db[0] == pytest.approx(-0.2, abs=0.01)
    assert result.gain_db[0] == pytest.approx(-0.2, abs=0.01)


def test_tran_swapped():
    time, i_pos, i_neg, q_pos, q_neg = synthetic_tran(0, -90, 1.0)
    result = iq.tran_balance(time, q_pos, q_neg, i_pos, i_neg, 60e9, periods=8)
    assert result.phase_deg[0] == pytest.approx(-90.0, abs=0.05)


def test_tran_too_short_fails():
    time, *waves = synthetic_tran(0, -90, 1.0, periods=3)
    with pytest.raises(MeasureError):
        iq.tran_balance(time, *waves, 60e9, periods=8)


def test_read_tran_truncated(tmp_path):
    time, *waves = synthetic_tran(0, -90, 1.0)
    lines = [" ".join(f"{t:.9e} {v:.9e}" for v in values) for t, *values in zip(time, *waves)]
    path = tmp_path / "tran.txt"
    path.write_text("\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    with pytest.raises(MeasureError):
        ngspice.read_real(path, 4)
