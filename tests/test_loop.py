from pathlib import Path

import numpy as np
import pytest

from henqg import loop, ngspice

CASES = Path(__file__).parent / "cases"


def single_pole(frequency, dc_gain, pole, second=None):
    gain = dc_gain / (1 + 1j * frequency / pole)
    if second:
        gain = gain / (1 + 1j * frequency / second)
    return gain


def test_double_injection_matches_ideal_break():
    frequency, (v_forward, v_return, i_source) = ngspice.read_complex(CASES / "stb_toy.txt", 3)
    _, (true_return,) = ngspice.read_complex(CASES / "stb_toy_true.txt", 1)
    gain = loop.loop_gain(v_forward, v_return, i_source)
    assert np.allclose(gain, -true_return, rtol=1e-5)
    # the voltage injection alone is off here, because both sides have similar impedance
    assert not np.allclose(-v_return / v_forward, -true_return, rtol=0.1)


def test_single_pole_has_ninety_degrees():
    frequency = np.logspace(3, 10, 701)
    margin, crossing = loop.phase_margin(frequency, single_pole(frequency, 1000, 1e4))
    assert margin == pytest.approx(90.0, abs=0.2)
    assert crossing == pytest.approx(1e7, rel=0.01)


def test_two_poles():
    frequency = np.logspace(3, 10, 1401)
    # unity crossing where 1000 / (f/1e4 * |1 + j f/1e7|) = 1, near 7.86 MHz
    margin, crossing = loop.phase_margin(frequency, single_pole(frequency, 1000, 1e4, 1e7))
    assert crossing == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.786)), abs=0.3)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(loop.StabilityError):
        loop.phase_margin(frequency, -single_pole(frequency, 1000, 1e4))


def test_no_crossing_fails():
    frequency = np.logspace(3, 6, 301)
    with pytest.raises(loop.StabilityError):
        loop.phase_margin(frequency, single_pole(frequency, 1000, 1e4))
