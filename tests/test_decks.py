import re
from pathlib import Path

import pytest

from henqg import facts, fit, idle, loop, ngspice, transient, trim

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CODE = 11


@pytest.fixture
def setting(tmp_path):
    made = object.__new__(ngspice.Setting)
    made.header, made.netlist, made.folder = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path
    made.netlist.write_text((BENCHES.parent / "circuits" / "lo_driver.spice").read_text())
    made.vdd, made.vcc = 1.2, 1.5
    made.iref = facts.IREF
    return made


def macro_decks(setting):
    return {
        "henqg_ac": trim.ac_deck(setting, [CODE]),
        "henqg_transient": transient.tran_deck(setting, CODE, 0.2, "tran_typical"),
        "henqg_enable": loop.enable_deck(setting, CODE),
        "henqg_power_up": loop.power_up_deck(setting, CODE),
        "henqg_idle": idle.idle_deck(setting),
    }


def block_decks(setting):
    return {
        "loop_stb": loop.stb_deck(setting, CODE),
        "replica_loop": fit.loop_deck(setting, CODE),
        "lo_ports": fit.ports_deck(setting),
    }


def parameters(deck):
    """Names set by the deck's .param lines."""
    found = set()
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            found |= set(re.findall(r"(\w+)=", line))
    return found


def setup_parameters():
    """Names that setup.inc reads but does not set itself, less the corner's vdd and vcc."""
    text = (BENCHES / "setup.inc").read_text()
    expressions = re.findall(r"\{([^}]*)\}", text) + re.findall(r"^\.(?:if|elseif)\s*\(([^)]*)\)", text, re.M)
    used = {name for expression in expressions for name in re.findall(r"(?<![\w.])[a-z_]\w*", expression)}
    return used - {"floor", "vdd", "vcc"} - parameters(text)


def test_every_template_is_filled(setting):
    made = {**macro_decks(setting), **block_decks(setting)}
    assert sorted(made) == sorted(path.name.removesuffix(".sp.template") for path in BENCHES.glob("*.sp.template"))
    for name, deck in made.items():
        assert "$" not in deck.replace("$curplot", ""), name  # $curplot is ngspice's own
        assert deck.startswith("henqg ") and deck.rstrip().endswith(".end"), name
        assert f'.include "{setting.netlist}"' in deck, name


def test_every_macro_deck_sets_up_the_macro_once(setting):
    needed = setup_parameters()
    assert needed >= {"code", "iref", "en", "en_edge", "ramp", "lo_source", "lo_ac", "lo_vpp", "lo_frequency"}
    decks = macro_decks(setting) | {"henqg_ports": (BENCHES / "henqg_ports.sp").read_text()}
    for name, deck in decks.items():
        assert deck.count("benches/setup.inc") == 1, name
        assert "xdut " not in deck and "vvdd " not in deck, name
        given = parameters(deck)
        missing = needed - given
        assert not missing, f"{name} leaves {sorted(missing)} unset"


def test_code_follows_the_bench(setting):
    for name, deck in macro_decks(setting).items():
        if name != "henqg_idle":
            assert f".param code={CODE} " in deck, name
    for name, deck in block_decks(setting).items():
        if name != "lo_ports":
            assert ".param bit0=1 bit1=1 bit2=0 bit3=1" in deck, name


def test_a_missing_value_is_refused():
    with pytest.raises(KeyError):
        ngspice.fill("henqg_ac.sp.template", code=3)


def test_iref_comes_from_the_row(setting):
    setting.iref = ngspice.reference_current("11u")
    for name, deck in {**macro_decks(setting), **block_decks(setting)}.items():
        if name == "lo_ports":
            continue
        assert re.search(r"(\.param .*\biref=1\.1e-05\b|^iiref vdd iref 1\.1e-05$)", deck, re.M), name


def test_iref_parameter():
    assert ngspice.reference_current(None) == facts.IREF
    assert ngspice.reference_current("9u") == pytest.approx(9e-6)
    assert ngspice.reference_current("1.1e-5") == pytest.approx(11e-6)
    for word in ("eleven", "", "11", "-9u"):
        with pytest.raises(SystemExit):
            ngspice.reference_current(word)


def test_charged_transient_sets_the_filter_nodes(setting):
    free = transient.tran_deck(setting, CODE, 0.6, "tran_free")
    assert "\n.ic " not in free
    assert "lo_vpp=0.6 " in free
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
    with pytest.raises(ngspice.MeasureError):
        transient.driver_probes(EXTRACTED_DRIVER.replace("emit_n", "emit_x"))
    with pytest.raises(ngspice.MeasureError):
        transient.driver_probes("X1 vcc bp emit_p vss npn13g2 nx=1\n")


def test_transient_probes_the_named_followers(setting):
    deck = transient.tran_deck(setting, CODE, 0.2, "tran_typical")
    assert "@q.xdut.xdrv.xqp0.qnpn13g2[ie]" in deck and "@q.xdut.xdrv.xqn0.qnpn13g2[ie]" in deck
