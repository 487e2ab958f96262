from henqg import ngspice, probes

EDGE = 100e-9
STOP = 3e-6
WINDOW = 200e-9

# Each node with en low must settle where the power-down operating point has it.
NODES = {"iref": "iref"} | {name: probes.NETS[name] for name in probes.IDLE}
# The followers' emitters, which are the LO outputs, have no driven path while en is
# low and keep the charge they had. They are printed, not held to the operating point.
OUTPUTS = {"i_p": "i_p"}
SETTLED = 2e-3  # a held node ends within this of its operating point
MARGIN = 0.05  # no node beyond either rail by more


def idle_deck(setting):
    probed = NODES | OUTPUTS
    at_op = "\n".join(f"let op_{name} = v({node})\nprint op_{name}" for name, node in probed.items())
    at_end = "\n".join(f"meas tran end_{name} avg v({node}) from={STOP - WINDOW:g} to={STOP:g}" for name, node in probed.items())
    return setting.fill("henqg_idle.sp.template", edge=f"{EDGE:g}", stop=f"{STOP:g}",
                        early_from=f"{STOP - 3 * WINDOW:g}", early_to=f"{STOP - 2 * WINDOW:g}", late_from=f"{STOP - WINDOW:g}",
                        at_op=at_op, at_end=at_end)


def node_faults(found, vdd):
    """Nodes that left the rails or ended away from the power-down operating point."""
    faults = []
    for name in NODES:
        at_op, at_end = ngspice.need(found, f"op_{name}", f"end_{name}")
        if not -MARGIN <= at_end <= vdd + MARGIN:
            faults.append(f"{name} at {at_end:.3f} V, outside the rails")
        if abs(at_end - at_op) > SETTLED:
            faults.append(f"{name} ends at {at_end:.4f} V against {at_op:.4f} V in the operating point")
    return faults
