# Inner nets as the schematic top level names them under xdut. An extracted top level
# renames them, and then they are changed here.
NETS = {
    "vc": "xdut.vc",
    "rs": "xdut.rs",
    "vrt": "xdut.vrt",
    "vcm": "xdut.vcm",
    "vrb": "xdut.xloop.vrb",
    "in_p": "xdut.in_p",
    "in_n": "xdut.in_n",
    "f0": "xdut.f0",
    "f1": "xdut.f1",
    "f2": "xdut.f2",
    "f3": "xdut.f3",
    "stage1": "xdut.xloop.xamp.stage1",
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
    "pbias": "xdut.xloop.xamp.pbias",
    "tail": "xdut.xloop.xamp.tail",
    "mirror": "xdut.xloop.xamp.mirror",
    "gate0": "xdut.xloop.xmirror.gate0",
    "gate3": "xdut.xloop.xmirror.gate3",
    "vbd": "xdut.xdrv.vbd",
    "emit_p": "xdut.xdrv.emit_p",
    "vbb": "xdut.vbb",
    "vbn": "xdut.vbn",
    "base_ip": "xdut.xbuf_ip.bb",
}
DRIVER = "xdut.xdrv"  # instance path of the input driver, for its followers' currents

# filter nodes of the transient's bias record
ISLAND = ("in_p", "in_n", "f0", "f1", "f2", "f3")
BIAS = ISLAND + ("vcm", "vc", "stage1")

# Nodes with en low: the loop's reference, every copy, string and holder node, the
# op-amp's and the code mirror's inner nodes, the filter, whose common mode falls
# with vcm, and the driver's and followers' bias, emitters and outputs.
IDLE = ("ref_drain", "vcas", "pfeed", "copy_gate", "pmirror", "vcm_top", "vrb_copy", "cb_foot", "vgate", "vrt_ref",
        "holder", "ibias", "vcm", "vrb", "vrt", "rs", "vc", "pbias", "tail", "mirror", "stage1", "gate0", "gate3",
        "in_p", "f0", "vbd", "emit_p", "vbb", "vbn", "base_ip")


def vector(name):
    return f"v({NETS[name]})"
