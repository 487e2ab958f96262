import importlib.util
import re
from pathlib import Path

import pytest

from henqg import blocks, fixture, spice, transient, trim

BENCHES = Path(__file__).resolve().parent.parent / "benches"
VDD = 1.2
CODE = 11


def bench(name):
    found = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


@pytest.fixture
def setting(tmp_path):
    made = object.__new__(spice.Setting)
    made.header, made.netlist, made.folder = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path
    made.netlist.write_text((BENCHES.parent / "circuits" / "lo_driver.spice").read_text())
    made.vdd, made.vcc = VDD, 1.5
    made.iref = fixture.IREF
    return made


def decks(setting):
    enable = bench("loop_enable")
    return {
        "trim_ac": trim.ac_deck(setting, CODE),
        "transient": transient.tran_deck(setting, CODE, 0.2, "tran_typical"),
        "enable": enable.enable_deck(setting, CODE),
        "power_up": enable.power_up_deck(setting, CODE),
        "loop_stb": bench("loop_stb").stb_deck(setting, CODE),
        "replica_loop": blocks.loop_deck(setting, CODE),
        "idle": bench("idle").idle_deck(setting),
    }


def model_decks(setting):
    return {"ports": blocks.ports_deck(setting)}


def fixture_lines(deck):
    """The lines from the supplies to the loads, with the code pins and en written as numbers."""
    lines = [line for line in deck.split("\n") if line and line[0] not in "*."]
    names = [line.split()[0] for line in lines]
    lines = lines[names.index("vvdd"):names.index("cload_q_n") + 1]
    bits = fixture.code_bits(CODE)
    lines = [re.sub(r"\{bit(\d) \* vdd\}", lambda match: f"{VDD * bits[int(match[1])]:.4g}", line) for line in lines]
    return [line.replace("{vdd}", f"{VDD:.4g}") if line.startswith("ven ") else line for line in lines]


def test_every_template_is_filled(setting):
    made = {**decks(setting), **model_decks(setting)}
    assert sorted(made) == sorted(path.name.removesuffix(".sp.template") for path in BENCHES.glob("*.sp.template"))
    for name, deck in made.items():
        assert "$" not in deck, name
        assert deck.startswith("henqg ") and deck.rstrip().endswith(".end"), name
        assert f'.include "{setting.netlist}"' in deck, name


def test_code_pins_follow_the_code(setting):
    for name, deck in decks(setting).items():
        if name == "idle":
            continue
        assert ".param bit0=1 bit1=1 bit2=0 bit3=1" in deck, name


def test_templates_agree_with_the_fixture_of_the_budgets(setting):
    made = decks(setting)
    assert fixture_lines(made["trim_ac"]) == fixture.surroundings(CODE, VDD).split("\n")
    assert fixture_lines(made["transient"]) == fixture.surroundings(CODE, VDD, drive=0.2).split("\n")
    assert fixture_lines(made["enable"]) == fixture.surroundings(CODE, VDD, enable=f"0 0 5e-08 0 5.002e-08 {VDD:.4g}").split("\n")


def test_a_missing_value_is_refused():
    with pytest.raises(KeyError):
        spice.fill("trim_ac.sp.template", code=3)


def test_iref_comes_from_the_row(setting):
    setting.iref = spice.reference_current("11u")
    for name, deck in decks(setting).items():
        source = [line for line in deck.split("\n") if line.startswith("iiref ")]
        assert len(source) == 1, name
        assert re.search(r"[ ]1\.1e-05\)?$", source[0]), name
        assert "riref vdd iref 1e+06" in deck, name


def test_iref_parameter():
    assert spice.reference_current(None) == fixture.IREF
    assert spice.reference_current("9u") == pytest.approx(9e-6)
    assert spice.reference_current("1.1e-5") == pytest.approx(11e-6)
    for word in ("eleven", "", "11", "-9u"):
        with pytest.raises(SystemExit):
            spice.reference_current(word)


def test_charged_transient_sets_the_filter_nodes(setting):
    free = transient.tran_deck(setting, CODE, 0.6, "tran_free")
    assert "\n.ic " not in free
    charged = transient.tran_deck(setting, CODE, 0.6, "tran", {"in_p": 0.1812, "f3": 0.18125, "vcm": 0.185, "stage1": 0.4})
    assert ".ic v(xdut.in_p)=0.1812000 v(xdut.f3)=0.1812500 v(xdut.vcm)=0.1850000 v(xdut.xloop.xamp.stage1)=0.4000000" in charged
    assert "wrdata tran_bias.txt v(xdut.in_p) v(xdut.in_n) v(xdut.f0)" in charged


EXTRACTED_DRIVER = """.subckt lo_driver lo_p lo_n out_p out_n vbb vbn en vcc vdd vss
X170 pg pa qe vss npn13g2 nx=1
X178 vcc bp emit_p vss npn13g2 nx=1
X179 vcc bp emit_p vss npn13g2 nx=1
X189 vcc bn emit_n vss npn13g2 nx=1
.ends
"""


def test_driver_probes_follow_the_extracted_names():
    assert transient.driver_probes(EXTRACTED_DRIVER) == {"p": "x178", "n": "x189"}


def test_driver_probes_in_the_schematic():
    probes = transient.driver_probes((BENCHES.parent / "circuits" / "lo_driver.spice").read_text())
    assert probes == {"p": "xqp0", "n": "xqn0"}


def test_driver_probes_refuse_a_missing_side():
    with pytest.raises(transient.quadrature.MeasureError):
        transient.driver_probes(EXTRACTED_DRIVER.replace("emit_n", "emit_x"))
    with pytest.raises(transient.quadrature.MeasureError):
        transient.driver_probes("X1 vcc bp emit_p vss npn13g2 nx=1\n")


def test_transient_probes_the_named_followers(setting):
    deck = transient.tran_deck(setting, CODE, 0.2, "tran_typical")
    assert "@q.xdut.xdrv.xqp0.qnpn13g2[ie]" in deck and "@q.xdut.xdrv.xqn0.qnpn13g2[ie]" in deck
