import pytest

from henqg import fixture

VDD = 1.2


def loop(vc, error, vrb=0.2):
    return {"vc": vc, "vrs": vrb + error, "vrb": vrb}


def test_offset_is_the_median_below_the_ceiling():
    loops = [loop(0.9, 2.0e-3), loop(0.95, 2.1e-3), loop(1.0, 2.2e-3), loop(1.18, 30e-3)]
    assert fixture.loop_offset(loops, VDD) == pytest.approx(2.1e-3)
    assert fixture.loop_offset(list(reversed(loops)), VDD) == pytest.approx(2.1e-3)


def test_offset_alone_does_not_reject_a_code():
    loops = [loop(0.9 + 0.01 * code, 3.0e-3 - 0.02e-3 * code) for code in range(16)]
    offset = fixture.loop_offset(loops, VDD)
    assert all(fixture.regulates(found, VDD, offset) for found in loops)


def test_railed_codes_are_rejected():
    loops = [loop(0.9, 1.5e-3), loop(0.95, 1.5e-3), loop(1.0, 1.6e-3), loop(1.05, 5e-3), loop(1.12, 40e-3)]
    offset = fixture.loop_offset(loops, VDD)
    verdicts = [fixture.regulates(found, VDD, offset) for found in loops]
    assert verdicts == [True, True, True, False, False]


def test_broken_loop_counts_nothing():
    loops = [loop(0.9 + 0.01 * code, 25e-3) for code in range(16)]
    offset = fixture.loop_offset(loops, VDD)
    assert not any(fixture.regulates(found, VDD, offset) for found in loops)


def test_every_code_above_the_ceiling():
    loops = [loop(1.18, 0.0) for _ in range(16)]
    assert fixture.loop_offset(loops, VDD) is None
    assert not fixture.regulates(loops[0], VDD, None)


def test_code_bits():
    assert fixture.code_bits(11) == [1, 1, 0, 1]
    assert fixture.code_bits(0) == [0, 0, 0, 0]
