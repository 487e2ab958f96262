from pathlib import Path

import pytest

from henqg import ngspice

CASES = Path(__file__).parent / "cases"


def test_recovered_operating_point_is_accepted():
    ngspice.check((CASES / "log_gmin_recovered.txt").read_text(), "code_3")


def test_failed_source_stepping_is_rejected():
    with pytest.raises(ngspice.SimulationError, match="source stepping failed"):
        ngspice.check((CASES / "log_source_failed.txt").read_text(), "code_3")


def test_transient_operating_point_alone_is_rejected():
    with pytest.raises(ngspice.SimulationError, match="did not converge"):
        ngspice.check("Note: Transient op started\nvc = 0.9\n", "code_3")


def test_values_take_the_last_print():
    found = ngspice.values("vc = 0.8\nvrs = 1.0e-01\nvc = 0.9\n")
    assert found == {"vc": 0.9, "vrs": 0.1}


@pytest.mark.parametrize("word, value", [("1.6874e-16", 1.6874e-16), ("5f", 5e-15), ("10meg", 1e7), ("2E-15", 2e-15), ("20fF", 2e-14), ("1.5k", 1500.0)])
def test_spice_numbers(word, value):
    assert ngspice.number(word) == pytest.approx(value)


def test_a_word_that_is_no_number_is_refused():
    with pytest.raises(ValueError):
        ngspice.number("vss")
