import pytest

from henqg import trim
from henqg.ngspice import MeasureError

VDD = 1.2


def loop(vc, error, vrb=0.2):
    return {"vc": vc, "vrs": vrb + error, "vrb": vrb}


def test_offset_is_the_median_below_the_ceiling():
    loops = [loop(0.9, 2.0e-3), loop(0.95, 2.1e-3), loop(1.0, 2.2e-3), loop(1.18, 30e-3)]
    assert trim.loop_offset(loops, VDD) == pytest.approx(2.1e-3)
    assert trim.loop_offset(list(reversed(loops)), VDD) == pytest.approx(2.1e-3)


def test_offset_alone_does_not_reject_a_code():
    loops = [loop(0.9 + 0.01 * code, 3.0e-3 - 0.02e-3 * code) for code in range(16)]
    offset = trim.loop_offset(loops, VDD)
    assert all(trim.regulates(found, VDD, offset) for found in loops)


def test_railed_codes_are_rejected():
    loops = [loop(0.9, 1.5e-3), loop(0.95, 1.5e-3), loop(1.0, 1.6e-3), loop(1.05, 5e-3), loop(1.12, 40e-3)]
    offset = trim.loop_offset(loops, VDD)
    verdicts = [trim.regulates(found, VDD, offset) for found in loops]
    assert verdicts == [True, True, True, False, False]


def test_broken_loop_counts_nothing():
    loops = [loop(0.9 + 0.01 * code, 25e-3) for code in range(16)]
    offset = trim.loop_offset(loops, VDD)
    assert not any(trim.regulates(found, VDD, offset) for found in loops)


def test_every_code_above_the_ceiling():
    loops = [loop(1.18, 0.0) for _ in range(16)]
    assert trim.loop_offset(loops, VDD) is None
    assert not trim.regulates(loops[0], VDD, None)


def test_code_bits():
    assert trim.code_bits(11) == [1, 1, 0, 1]
    assert trim.code_bits(0) == [0, 0, 0, 0]


# CODE SELECTION

def test_selects_best_code():
    assert trim.select_code({6: 30.0, 7: 42.0, 8: 35.0}) == (7, False)


def test_failed_code_in_the_middle():
    code, at_edge = trim.select_code({5: 30.0, 6: 40.0, 7: None, 8: 38.0})
    assert (code, at_edge) == (6, True)


def test_failed_code_at_each_end():
    results = {code: 40.0 - abs(code - 3) for code in range(16)}
    results[0] = None
    results[15] = None
    assert trim.select_code(results) == (3, False)
    results = {code: float(code) for code in range(16)}
    results[15] = None
    assert trim.select_code(results) == (14, True)
    results = {code: float(-code) for code in range(16)}
    results[0] = None
    assert trim.select_code(results) == (1, True)


@pytest.mark.parametrize("values", [(30.0, 31.0), (31.0, 30.0)])
def test_selection_in_either_order(values):
    results = {4: values[0], 5: values[1]}
    assert trim.select_code(results)[0] == (4 if values[0] > values[1] else 5)


def test_no_code_counts():
    with pytest.raises(MeasureError):
        trim.select_code({code: None for code in range(16)})


def test_missing_neighbours():
    results = {code: 40.0 for code in range(15)} | {15: None}
    assert trim.neighbours_missing(results, 12) == 0
    assert trim.neighbours_missing(results, 13) == 1
    assert trim.neighbours_missing(results, 14) == 1
    assert trim.neighbours_missing(results | {10: None, 11: None}, 12) == 2
    # past the ends of the code range nothing is missing
    assert trim.neighbours_missing({code: 40.0 for code in range(16)}, 15) == 0
    assert trim.neighbours_missing({code: 40.0 for code in range(16)}, 0) == 0
    with pytest.raises(MeasureError):
        trim.neighbours_missing(results, 15)


# LOG OF A RUN THROUGH SEVERAL CODES

def code_part(code, op, ac, vc=0.95):
    return f"### code {code}\nNo. of Data Rows : 1\n### plot {op}\nvc = {vc}\nNo. of Data Rows : 15\n### plot {ac}\n"


def test_each_code_gets_its_own_part():
    log = "Circuit: henqg\n" + code_part(0, "op1", "ac1", 0.91) + code_part(1, "op2", "ac2", 0.92)
    found = trim.parts(log, [0, 1])
    assert "vc = 0.91" in found[0] and "vc = 0.92" in found[1]


def test_a_failed_operating_point_leaves_no_part():
    # ngspice keeps the plots of the code before when an analysis fails
    log = code_part(0, "op1", "ac1") + code_part(1, "ac1", "ac1") + code_part(2, "op2", "ac2")
    found = trim.parts(log, [0, 1, 2])
    assert isinstance(found[1], trim.ngspice.SimulationError)
    assert not isinstance(found[2], trim.ngspice.SimulationError)


def test_a_run_that_stops_early_leaves_the_rest_without_parts():
    found = trim.parts(code_part(0, "op1", "ac1") + "### code 1\n", [0, 1, 2])
    assert isinstance(found[1], trim.ngspice.SimulationError)
    assert isinstance(found[2], trim.ngspice.SimulationError)
