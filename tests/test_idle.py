import pytest

from henqg import idle as idle_module
from henqg import ngspice

VDD = 1.2


def idle():
    return idle_module


def readings(module, **ends):
    """Every node at 0.1 V in the operating point and at the end, unless ends moves it."""
    values = {}
    for name in module.NODES:
        values[f"op_{name}"] = 0.1
        values[f"end_{name}"] = ends.get(name, 0.1)
    return values


def test_settled_nodes_pass():
    module = idle()
    assert module.node_faults(readings(module, vcas=0.1015), VDD) == []


def test_a_node_left_with_its_charge_fails():
    module = idle()
    faults = module.node_faults(readings(module, vgate=0.105, vcm=0.097), VDD)
    assert len(faults) == 2
    assert any(fault.startswith("vgate ends at 0.1050") for fault in faults)
    assert any(fault.startswith("vcm ends at 0.0970") for fault in faults)


def test_a_node_beyond_a_rail_fails():
    module = idle()
    values = readings(module)
    values["op_iref"] = values["end_iref"] = VDD + 0.2
    assert module.node_faults(values, VDD) == [f"iref at {VDD + 0.2:.3f} V, outside the rails"]
    values["op_iref"] = values["end_iref"] = -0.1
    assert len(module.node_faults(values, VDD)) == 1


def test_a_missing_node_fails():
    module = idle()
    values = readings(module)
    del values["end_pmirror"]
    with pytest.raises(ngspice.SimulationError, match="end_pmirror"):
        module.node_faults(values, VDD)
