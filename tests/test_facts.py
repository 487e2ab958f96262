import re
from pathlib import Path

import pytest

from henqg import facts, ngspice

ROOT = Path(__file__).resolve().parent.parent


def card_default(name):
    text = (ROOT / "model" / "ppf.va").read_text()
    found = re.search(rf"parameter\s+(?:real|integer)\s+{name}\s*=\s*([-+0-9.e]+)", text)
    assert found, f"model/ppf.va has no parameter {name}"
    return float(found.group(1))


@pytest.mark.parametrize("name, value", [("n0", facts.N0), ("mirror", facts.MIRROR), ("unit_count", facts.UNIT_COUNT),
                                         ("string_units", facts.STRING_UNITS)])
def test_model_card_agrees_with_the_facts(name, value):
    assert card_default(name) == pytest.approx(value)


def test_model_card_code_range():
    text = (ROOT / "model" / "ppf.va").read_text()
    assert f"from [{facts.CODES[0]}:{facts.CODES[-1]}]" in text


def test_plain_port_deck_agrees_with_the_facts():
    text = (ROOT / "benches" / "henqg_ports.sp").read_text()
    band = re.search(r"^ac lin \d+ (\S+) (\S+)$", text, re.M)
    assert (ngspice.number(band[1]), ngspice.number(band[2])) == facts.BAND
    assert ngspice.number(re.search(r"\biref=(\S+)", text)[1]) == pytest.approx(facts.IREF)


def test_corners_come_from_the_locked_limits():
    corners = facts.corners()
    assert list(corners)[0] == "tt"
    for corner in corners.values():
        assert 1.0 < corner.vdd < corner.vcc < 2.0
        assert -55 <= corner.temperature <= 150


def test_code_mirror_agrees_with_the_facts():
    text = (ROOT / "circuits" / "code_mirror.spice").read_text()
    count = {name: int(value) for name, value in re.findall(r"^(xref|xbase|xleg0)\s.*\bm=(\d+)", text, re.M)}
    assert count["xleg0"] / count["xref"] == pytest.approx(facts.MIRROR)
    assert count["xbase"] / count["xleg0"] == facts.N0


def test_core_has_the_unit_count():
    text = (ROOT / "circuits" / "ppf_core.spice").read_text()
    units = re.findall(r"^x\S+\s+out0\s+b0\s+vc\s+vss\s+ppf_unit\b", text, re.M | re.I)
    assert len(units) == facts.UNIT_COUNT


def test_loop_bias_bench_agrees_with_the_facts():
    text = (ROOT / "benches" / "loop_bias_levels.sp").read_text()
    ratio, base = re.search(r"i = ([0-9.]+) \* \((\d+) \+ v\(code\)\)", text).groups()
    assert float(ratio) == pytest.approx(facts.MIRROR)
    assert int(base) == facts.N0
    ratio, top = re.search(r"1e6 \* ([0-9.]+) \* (\d+) \* i\(vdiode\)", text).groups()
    assert float(ratio) == pytest.approx(facts.MIRROR)
    assert int(top) == facts.N0 + facts.CODES[-1]
