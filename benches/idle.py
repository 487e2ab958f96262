import sys

from henqg import spice

EDGE = 100e-9
STOP = 3e-6
WINDOW = 200e-9

# Nodes with en low: the loop's reference, every copy, string and holder node, the
# op-amp's and the code mirror's inner nodes, the filter, whose common mode falls
# with vcm, and the driver's and followers' bias, emitters and outputs. Each must
# settle where the power-down operating point has it.
NODES = {
    "iref": "iref",
    "ref_drain": "xdut.xloop.ref_drain",
    "vcas": "xdut.xloop.xbias.vcas",
    "pfeed": "xdut.xloop.xbias.pfeed",
    "copy_gate": "xdut.xloop.xbias.copy_gate",
    "pmirror": "xdut.xloop.xbias.pmirror",
    "vcm_top": "xdut.xloop.xbias.vcm_top",
    "vrb_copy": "xdut.xloop.xbias.vrb_copy",
    "cb_foot": "xdut.xloop.xbias.cb_foot",
    "vgate": "xdut.xloop.xbias.vgate",
    "vrt_ref": "xdut.xloop.xbias.vrt_ref",
    "holder": "xdut.xloop.vrt_hold",
    "ibias": "xdut.xloop.ibias",
    "vcm": "xdut.vcm",
    "vrb": "xdut.xloop.vrb",
    "vrt": "xdut.vrt",
    "rs": "xdut.rs",
    "vc": "xdut.vc",
    "pbias": "xdut.xloop.xamp.pbias",
    "tail": "xdut.xloop.xamp.tail",
    "mirror": "xdut.xloop.xamp.mirror",
    "stage1": "xdut.xloop.xamp.stage1",
    "gate0": "xdut.xloop.xmirror.gate0",
    "gate3": "xdut.xloop.xmirror.gate3",
    "in_p": "xdut.in_p",
    "f0": "xdut.f0",
    "vbd": "xdut.xdrv.vbd",
    "emit_p": "xdut.xdrv.emit_p",
    "vbb": "xdut.vbb",
    "vbn": "xdut.vbn",
    "base_ip": "xdut.xbuf_ip.bb",
}
# The followers' emitters, which are the LO outputs, have no driven path while en is
# low and keep the charge they had. They are printed, not held to the operating point.
OUTPUTS = {"i_p": "i_p"}
SETTLED = 2e-3  # a held node ends within this of its operating point
MARGIN = 0.05  # no node beyond either rail by more


def idle_deck(setting):
    probed = NODES | OUTPUTS
    at_op = "\n".join(f"let op_{name} = v({node})\nprint op_{name}" for name, node in probed.items())
    at_end = "\n".join(f"meas tran end_{name} avg v({node}) from={STOP - WINDOW:g} to={STOP:g}" for name, node in probed.items())
    return setting.fill("idle.sp.template", edge=f"{EDGE:g}", edge_end=f"{EDGE + 20e-12:g}", stop=f"{STOP:g}",
                        early_from=f"{STOP - 3 * WINDOW:g}", early_to=f"{STOP - 2 * WINDOW:g}", late_from=f"{STOP - WINDOW:g}",
                        at_op=at_op, at_end=at_end)


def node_faults(found, vdd):
    """Nodes that left the rails or ended away from the power-down operating point."""
    faults = []
    for name in NODES:
        at_op, at_end = spice.need(found, f"op_{name}", f"end_{name}")
        if not -MARGIN <= at_end <= vdd + MARGIN:
            faults.append(f"{name} at {at_end:.3f} V, outside the rails")
        if abs(at_end - at_op) > SETTLED:
            faults.append(f"{name} ends at {at_end:.4f} V against {at_op:.4f} V in the operating point")
    return faults


def main():
    setting = spice.Setting()
    try:
        found = spice.values(spice.run(idle_deck(setting), setting.folder, "idle"))
        early, late, vcc_late, vdd_volts, vcc_volts = spice.need(found, "idd_early", "idd_late", "icc_late", "vdd_volts", "vcc_volts")
        faults = node_faults(found, setting.vdd)
        if abs(late - early) > 0.01 * abs(late):
            faults.append(f"the vdd current still moves, {early * 1e6:.3f} then {late * 1e6:.3f} uA")
    except spice.SimulationError as error:
        sys.exit(f"idle failed: {error}")

    vdd_power, vcc_power = -late * vdd_volts, -vcc_late * vcc_volts
    for name in NODES:
        print(f"* {name}: {found[f'end_{name}'] * 1e3:.1f} mV with en low")
    print(f"vdd_uw = {vdd_power * 1e6:.3f}")
    print(f"vcc_mw = {vcc_power * 1e3:.4f}")
    print(f"vdd_drift_ua = {abs(late - early) * 1e6:.4f}")
    print(f"iref_pin_mv = {found['end_iref'] * 1e3:.1f}")
    print(f"power_uw = {(vdd_power + vcc_power) * 1e6:.2f}")
    print(f"output_rest_mv = {spice.need(found, 'end_i_p')[0] * 1e3:.1f}")
    if faults:
        sys.exit("idle failed: " + "; ".join(faults))


if __name__ == "__main__":
    main()
