import math
import sys
from pathlib import Path

import gdstk

from kit import METAL, ROOT, Drawing, snap, write

GDS = ROOT / "build" / "gds"
SHARED = {"npn13G2", "npn13G2_base_CDNS_675179387640"}  # the kit's fixed cells, the same in every block


# BLOCKS
# Each block's script builds its kit devices under its own short names (tap, ptap, pass_n), so every cell
# but the top and the kit's fixed cells is renamed with the block's name in front.

def block(name):
    path = GDS / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"{path.relative_to(ROOT)} is missing; make layout builds it")
    library = gdstk.read_gds(str(path))
    top = library.top_level()[0]
    for cell in library.cells:
        if cell is not top and cell.name not in SHARED:
            cell.name = f"{name}_{cell.name}"
    return top


class Instance:
    def __init__(self, cell, origin, rotation=0, mirrored=False):
        self.cell, self.origin, self.rotation, self.mirrored = cell, origin, rotation, mirrored
        self.pins = {label.text: (label.origin, label.layer) for label in cell.labels}

    def at(self, point):
        x, y = point
        if self.mirrored:
            x = -x
        turn = math.radians(self.rotation)
        return (snap(self.origin[0] + x * math.cos(turn) - y * math.sin(turn)),
                snap(self.origin[1] + x * math.sin(turn) + y * math.cos(turn)))

    def pin(self, name):
        return self.at(self.pins[name][0])

    def reference(self):
        # a mirrored block is turned half round after its reflection about x
        rotation = self.rotation + (180 if self.mirrored else 0)
        return gdstk.Reference(self.cell, self.origin, rotation=math.radians(rotation), x_reflection=self.mirrored)


# FLOORPLAN
# The RF path is the third cut's: the driver's right edge at x = 0, a 15 um channel, the core, and a follower on
# each core output. Each coupling plate stands STUB um beyond its core stub, so that the followers of out0 and
# out2 clear the TopMetal2 input bars and all four outputs see the same Metal5. The loop takes a column right of
# the out3 follower, loop_bias low with its ports facing the core, code_mirror above it turned so that the codes
# reach the top edge, and the op-amp over the core with its output above the vc ring.

CORE = (40.86, 0.0)
STUB_END = 22.76      # core output stubs end this far from the core's centre
STUB = 3.6
OUT_OFFSET = 10.78    # core output stubs beside the centre line
PLATE = 6.35          # half the follower's plate
LOOP_X, LOOP_Y = 111.5, -63.7
MIRROR = (LOOP_X + 4.3, 80.18)
OPAMP = (92.1, 27.5)  # right edge and bottom of the reflected op-amp

# core targets
RING = 22.26          # vc ring
VCM_RING, VSS_RING = 8.61, 7.76
VRT_STUB, RS_STUB = (-1.89, -5.2), (-1.03, -5.2)

# buses, from the macro's top and bottom edges inwards
TOP_Y = {"vdd": 79.6, "vss": 78.2, "vcc": 76.8, "vbb": 75.6, "vbn": 74.8, "en": 73.8}
BOTTOM_Y = {"vss": -59.6, "vcc": -61.0, "vbb": -62.2, "vbn": -63.0}
WIDE, NARROW = 0.8, 0.4

# loop verticals between the out3 follower and loop_bias
# The loop's wires couple mostly side to side, so the column is spread to 1.2 um and the runs into the core
# to 2.4 um or more.
COLUMN_X = {"fvf": 110.4, "vcm": 108.6, "vrt": 107.4, "en": 106.2, "iref": 105.0, "rs": 103.8, "vrb": 102.6,
            "ref_drain": 101.4, "ibias": 100.2}
CORE_Y = {"vc": -11.5, "vss": -7.6, "rs": -5.2, "vrt": -2.6, "vcm": 2.4}


def core_point(x, y):
    return CORE[0] + x, CORE[1] + y


def place():
    cells = {name: block(name) for name in ("lo_driver", "ppf_core", "lo_buffer", "code_mirror", "loop_bias", "opamp_miller")}
    reach = STUB_END + STUB
    return {
        "xdrv": Instance(cells["lo_driver"], (0.0, 0.0)),
        "xcore": Instance(cells["ppf_core"], CORE),
        "xbuf_ip": Instance(cells["lo_buffer"], core_point(-OUT_OFFSET + PLATE, reach), 90),
        "xbuf_qp": Instance(cells["lo_buffer"], core_point(-reach, -OUT_OFFSET - PLATE), 90),
        "xbuf_in": Instance(cells["lo_buffer"], core_point(OUT_OFFSET - PLATE, -reach), -90),
        "xbuf_qn": Instance(cells["lo_buffer"], core_point(reach, OUT_OFFSET - PLATE)),
        "xbias": Instance(cells["loop_bias"], (LOOP_X, LOOP_Y)),
        "xmirror": Instance(cells["code_mirror"], MIRROR, -90),
        "xamp": Instance(cells["opamp_miller"], OPAMP, mirrored=True),
    }


# WIRING HELPERS

class Top(Drawing):
    def line(self, level, start, end, width):
        """A straight wire from start to end, carried half its width past both ends."""
        (xa, ya), (xb, yb) = start, end
        half = width / 2
        self.metal(level, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def path(self, points, width, low=3, high=4):
        """Horizontal runs on the high level and vertical runs on the low one, with a via at each corner."""
        for start, end in zip(points, points[1:]):
            self.line(high if start[1] == end[1] else low, start, end, width)
        for corner in points[1:-1]:
            self.via(*corner, low, high)


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS / "henqg.gds"
    blocks = place()
    top = Top("henqg")
    for instance in blocks.values():
        top.cell.add(instance.reference())
    drv, bias, mirror, amp = blocks["xdrv"], blocks["xbias"], blocks["xmirror"], blocks["xamp"]
    followers = {name: blocks[name] for name in ("xbuf_ip", "xbuf_qp", "xbuf_in", "xbuf_qn")}

    # RF PATH
    # driver outputs across the channel on TopMetal2, out_n along to the end of the core's lower bar
    top.metal(7, -0.5, 23.86, 15.5, 25.86)
    top.metal(7, -0.5, -25.86, CORE[0] - 19.16 + 0.5, -23.86)
    # core output stubs carried on Metal5 into the coupling plates
    top.line(5, core_point(STUB_END - 0.1, OUT_OFFSET), core_point(STUB_END + STUB + 0.2, OUT_OFFSET), 0.2)
    top.line(5, core_point(-OUT_OFFSET, STUB_END - 0.1), core_point(-OUT_OFFSET, STUB_END + STUB + 0.2), 0.2)
    top.line(5, core_point(-STUB_END + 0.1, -OUT_OFFSET), core_point(-STUB_END - STUB - 0.2, -OUT_OFFSET), 0.2)
    top.line(5, core_point(OUT_OFFSET, -STUB_END + 0.1), core_point(OUT_OFFSET, -STUB_END - STUB - 0.2), 0.2)

    # LO pins, from the driver's shunt heads out to the left edge on TopMetal2
    left, right = -112.5, LOOP_X + 108.8
    bottom, ceiling = LOOP_Y - 0.33, MIRROR[1]
    for name in ("lo_p", "lo_n"):
        x, y = drv.pin(name)
        top.via(x, y, 2, 7)
        top.line(7, (left + 1.0, y), (x, y), 2.0)
        top.label(name, 7, left + 0.5, y)

    # FOLLOWER OUTPUTS
    # Each leaves its bar on Metal3 for the nearer free edge, tapped short of the sink's collector cuts.
    for name, follower, edge in (("i_p", "xbuf_ip", ceiling), ("q_p", "xbuf_qp", ceiling), ("i_n", "xbuf_in", bottom), ("q_n", "xbuf_qn", bottom)):
        start = followers[follower].at((24.0, 6.86))
        top.via(*start, 2, 3)
        top.line(3, start, (start[0], edge - math.copysign(0.2, edge)), NARROW)
        top.label(name, 3, start[0], edge - math.copysign(0.2, edge))

    # SUPPLY AND BIAS BUSES
    # Two sets of Metal4 lines, one along the top edge for the driver, the out0 and out1 followers and the
    # loop's vdd, one along the bottom edge for the out2 and out3 followers and loop_bias. The driver's trunks
    # rise and fall to both on Metal3.
    vbb_x, vbn_x = -1.0, -1.8
    top.path([(-71.5, 4.0), (vbb_x, 4.0), (vbb_x, TOP_Y["vbb"])], NARROW)
    top.path([(vbb_x, 4.0), (vbb_x, BOTTOM_Y["vbb"])], NARROW)
    top.path([(-31.8, 2.0), (vbn_x, 2.0), (vbn_x, TOP_Y["vbn"])], NARROW)
    top.path([(vbn_x, 2.0), (vbn_x, BOTTOM_Y["vbn"])], NARROW)
    vss_x, vcc_x = drv.pin("vss")[0], drv.pin("vcc")[0]
    top.line(3, (vss_x, BOTTOM_Y["vss"]), (vss_x, TOP_Y["vss"]), NARROW)
    top.line(3, (vcc_x, BOTTOM_Y["vcc"]), (vcc_x, TOP_Y["vcc"]), WIDE)
    vdd_pad = drv.pin("vdd")
    top.via(*vdd_pad, 2, 3)
    top.line(3, vdd_pad, (vdd_pad[0], TOP_Y["vdd"]), NARROW)
    en_pad = drv.pin("en")
    top.line(3, en_pad, (en_pad[0], TOP_Y["en"]), NARROW)

    amp_vss = amp.at((13.0, 0.5))
    top_ends = {"vdd": (left + 0.5, mirror.pin("vdd")[0]), "vss": (left + 0.5, amp_vss[0]), "vcc": (left + 0.5, 36.0),
                "vbb": (vbb_x, 36.0), "vbn": (vbn_x, 36.0), "en": (en_pad[0], COLUMN_X["en"])}
    for net, (start, end) in top_ends.items():
        top.line(4, (start, TOP_Y[net]), (end, TOP_Y[net]), WIDE if net in ("vdd", "vss", "vcc") else NARROW)
    for net, x in (("vdd", vdd_pad[0]), ("vss", vss_x), ("vcc", vcc_x), ("vdd", mirror.pin("vdd")[0]), ("en", en_pad[0]),
                   ("vbb", vbb_x), ("vbn", vbn_x)):
        top.via(x, TOP_Y[net], 3, 4)
    bottom_ends = {"vss": (vss_x, LOOP_X + 0.4), "vcc": (vcc_x, 94.0), "vbb": (vbb_x, 94.0), "vbn": (vbn_x, 94.0)}
    for net, (start, end) in bottom_ends.items():
        top.line(4, (start, BOTTOM_Y[net]), (end, BOTTOM_Y[net]), WIDE if net in ("vss", "vcc") else NARROW)
    for net, x in (("vss", vss_x), ("vcc", vcc_x), ("vbb", vbb_x), ("vbn", vbn_x)):
        top.via(x, BOTTOM_Y[net], 3, 4)
    for net in ("vdd", "vss", "vcc"):
        top.label(net, 4, left + 0.5, TOP_Y[net])

    # follower taps: Metal3 away from the coupling plate to the bus, with a Metal4 step where two taps share a column
    for name, bus in (("xbuf_ip", TOP_Y), ("xbuf_qp", TOP_Y), ("xbuf_in", BOTTOM_Y), ("xbuf_qn", BOTTOM_Y)):
        follower = followers[name]
        for net in ("vbb", "vss", "vbn"):
            start = follower.pin(net)
            top.via(*start, 1, 3)
            top.line(3, start, (start[0], bus[net]), NARROW)
            top.via(start[0], bus[net], 3, 4)
        if name == "xbuf_qn":
            # its taps leave across the rails, so vcc drops from the rail's far end past the vss tap
            rail = follower.at((21.5, 12.1))
            top.via(*rail, 1, 3)
            top.line(3, rail, (rail[0], bus["vcc"]), NARROW)
            top.via(rail[0], bus["vcc"], 3, 4)
            continue
        rail = follower.at((17.0, 12.1))
        aside = follower.at((17.0, 13.6))
        top.via(*rail, 1, 4)
        top.path([rail, aside, (aside[0], bus["vcc"])], NARROW)
        top.via(aside[0], bus["vcc"], 3, 4)

    # LOOP TO CORE
    # Metal4 runs from the loop's column straight into the core, each dropping onto its ring or stub.
    top.line(4, bias.pin("vc"), core_point(RING, CORE_Y["vc"]), NARROW)
    top.via(*core_point(RING, CORE_Y["vc"]), 2, 4)
    top.path([bias.pin("vcm"), (COLUMN_X["vcm"], bias.pin("vcm")[1]), (COLUMN_X["vcm"], CORE_Y["vcm"]), core_point(VCM_RING, CORE_Y["vcm"])], NARROW)
    top.via(*core_point(VCM_RING, CORE_Y["vcm"]), 2, 4)
    top.path([bias.pin("vrt"), (COLUMN_X["vrt"], bias.pin("vrt")[1]), (COLUMN_X["vrt"], CORE_Y["vrt"]), core_point(VRT_STUB[0], CORE_Y["vrt"])], NARROW)
    top.via(*core_point(VRT_STUB[0], CORE_Y["vrt"]), 2, 4)
    top.path([(COLUMN_X["rs"], amp.pin("inn")[1]), (COLUMN_X["rs"], CORE_Y["rs"]), core_point(*RS_STUB)], NARROW)
    top.line(4, mirror.at((61.48, 1.4)), (COLUMN_X["rs"], mirror.at((61.48, 1.4))[1]), NARROW)
    top.via(COLUMN_X["rs"], mirror.at((61.48, 1.4))[1], 3, 4)
    top.via(*mirror.at((61.48, 1.4)), 3, 4)
    top.via(*core_point(*RS_STUB), 2, 4)
    vss_column = followers["xbuf_qn"].pin("vss")[0]
    top.via(vss_column, CORE_Y["vss"], 3, 4)
    top.line(4, (vss_column, CORE_Y["vss"]), core_point(VSS_RING, CORE_Y["vss"]), NARROW)
    top.via(*core_point(VSS_RING, CORE_Y["vss"]), 2, 4)

    # LOOP
    # fvf_drain and fvf_gate are one net, vrt_hold, in the macro
    top.path([bias.pin("fvf_gate"), (COLUMN_X["fvf"], bias.pin("fvf_gate")[1]), (COLUMN_X["fvf"], bias.pin("fvf_drain")[1]), bias.pin("fvf_drain")], NARROW)
    top.path([bias.pin("ref_drain"), (COLUMN_X["ref_drain"], bias.pin("ref_drain")[1]), (COLUMN_X["ref_drain"], mirror.at((60.58, 1.4))[1]), mirror.at((60.58, 1.4))], NARROW)
    top.via(*mirror.at((60.58, 1.4)), 3, 4)
    top.path([bias.pin("iref"), (COLUMN_X["iref"], bias.pin("iref")[1]), (COLUMN_X["iref"], ceiling - 0.2)], NARROW)
    top.path([mirror.at((8.9, 3.0)), (COLUMN_X["iref"], mirror.at((8.9, 3.0))[1])], NARROW)
    top.via(*mirror.at((8.9, 3.0)), 3, 4)
    top.via(COLUMN_X["iref"], mirror.at((8.9, 3.0))[1], 3, 4)
    top.label("iref", 3, COLUMN_X["iref"], ceiling - 0.2)
    top.path([bias.pin("en"), (COLUMN_X["en"], bias.pin("en")[1]), (COLUMN_X["en"], TOP_Y["en"])], NARROW)
    top.via(COLUMN_X["en"], TOP_Y["en"], 3, 4)
    top.line(3, (COLUMN_X["en"], TOP_Y["en"]), (COLUMN_X["en"], ceiling - 0.2), NARROW)
    top.label("en", 3, COLUMN_X["en"], ceiling - 0.2)
    ibias = bias.at((66.2, 5.0))
    top.via(*ibias, 3, 4)
    amp_ibias = amp.pin("ibias")
    top.path([ibias, (COLUMN_X["ibias"], ibias[1]), (COLUMN_X["ibias"], amp_ibias[1] + 0.35)], NARROW)
    top.line(1, amp_ibias, (COLUMN_X["ibias"], amp_ibias[1]), 0.3)
    top.metal(1, COLUMN_X["ibias"] - 0.195, amp_ibias[1] - 0.15, COLUMN_X["ibias"] + 0.195, amp_ibias[1] + 0.545)
    top.via(COLUMN_X["ibias"], amp_ibias[1] + 0.35, 1, 3)
    top.path([bias.pin("vrb"), (COLUMN_X["vrb"], bias.pin("vrb")[1]), (COLUMN_X["vrb"], amp.pin("inp")[1])], NARROW)
    for net, port in (("vrb", "inp"), ("rs", "inn"), ("en", "en")):
        top.line(2, amp.pin(port), (COLUMN_X[net], amp.pin(port)[1]), NARROW)
        top.via(COLUMN_X[net], amp.pin(port)[1], 2, 3)

    # op-amp output straight down onto the vc ring, its rails to the top buses
    amp_out = amp.at((51.6, 3.6))
    top.line(3, amp_out, core_point(amp_out[0] - CORE[0], RING), NARROW)
    top.via(*core_point(amp_out[0] - CORE[0], RING), 2, 3)
    top.via(*amp_vss, 1, 3)
    top.line(3, amp_vss, (amp_vss[0], TOP_Y["vss"]), NARROW)
    top.via(amp_vss[0], TOP_Y["vss"], 3, 4)
    amp_vdd = amp.at((20.0, 42.8))
    top.via(*amp_vdd, 1, 3)
    top.line(3, amp_vdd, (amp_vdd[0], TOP_Y["vdd"]), NARROW)
    top.via(amp_vdd[0], TOP_Y["vdd"], 3, 4)

    # loop supplies: loop_bias's vss strip down to the bottom bus and up to code_mirror's rail, its vdd rail up
    # to code_mirror's
    strip = (LOOP_X + 0.4, BOTTOM_Y["vss"])
    top.via(*strip, 1, 4)
    top.line(3, strip, (strip[0], mirror.pin("vss")[1]), WIDE)
    vdd_rail = bias.pin("vdd")
    top.via(mirror.pin("vdd")[0], vdd_rail[1], 1, 3)
    top.line(3, (mirror.pin("vdd")[0], vdd_rail[1]), (mirror.pin("vdd")[0], TOP_Y["vdd"]), WIDE)

    # code pins on code_mirror's own lines at the top edge
    for bit in range(4):
        top.label(f"code{bit}", 2, *mirror.pin(f"code{bit}"))

    write(top.cell, target)


if __name__ == "__main__":
    main()
