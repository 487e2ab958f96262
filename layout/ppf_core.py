import math
import sys
from pathlib import Path

import gdstk

from kit import CONT, POLY, ROOT, Drawing, extent, kit_devices, microns, read_sizes, snap, turned, write


def core_devices(sizes):
    variants = {
        "unit_nmos": ("nmos", {"w": microns(sizes["unit_w"]), "l": microns(sizes["unit_l"]), "ng": str(round(sizes["unit_ng"]))}),
        "gate_res": ("rhigh", {"w": "0.5u", "l": microns(sizes["gate_l"]), "b": "0"}),
        "feed_res": ("rhigh", {"w": "0.5u", "l": microns(sizes["feed_l"]), "b": "0"}),
        "r1_res": ("rsil", {"w": microns(sizes["r1_w"]), "l": microns(sizes["r1_l"])}),
        "c1_cap": ("cmim", {"w": microns(sizes["c1_w"]), "l": microns(sizes["c1_l"])}),
        "c2_cap": ("cmim", {"w": microns(sizes["c2_w"]), "l": microns(sizes["c2_l"])}),
        "rn_res": ("rppd", {"w": microns(sizes["rn_w"]), "l": microns(sizes["rn_l"]), "b": "0"}),
        "tap": ("ptap1", {"w": "2u", "l": "0.36u"}),
    }
    return kit_devices(variants)


# FLOORPLAN
# Branch 0 is a strip along the top side of a square hole, pinwheel fashion, and owns the corner square at its
# right end. Strip coordinates (u along the strip from its left end, v away from the hole) and square coordinates
# (s, t from the square's inner corner) are both in um. The other branches are branch 0 turned about the centre.
# The out bus is a narrow Metal1 strap under the units, which takes their middle diffusions, and the b bus a
# Metal2 line above them, which their outer diffusions reach from above, so the two stage-2 nodes never run
# side by side on one level and the out node carries the smaller junction.

class Plan:
    def __init__(self, sizes, devices):
        self.sizes, self.devices = sizes, devices
        x0, y0, x1, y1 = extent(devices["unit_nmos"], 1)
        self.nmos_origin, self.nmos_width, self.unit_ws = (x0, y0), x1 - x0, y1 - y0
        self.pitch = snap(self.nmos_width + 0.28)

        # rows across the strip, from the hole outwards
        self.vss_v, self.vcm_v = 0.45, 1.3
        self.b_feed_v, self.r1_v = 3.4, 5.0
        self.out_v = 6.1
        self.activ_v = self.out_v + 0.305
        unit_top = self.activ_v + self.unit_ws
        self.b_v = snap(unit_top + 0.35)

        # corner square: C2 low, the neutralizer across the top of the buses, C1 high
        self.c2_lower = (7.6, 2.0)
        self.rn_t = 8.9
        self.rn_start = 0.6
        if abs(self.rn_start + sizes["rn_l"] + 0.28 - self.b_v) < 0.8:
            self.rn_start = snap(self.b_v - 0.28 - sizes["rn_l"])  # b head straight on the b column
        self.rn_heads = (self.rn_start - 0.28, self.rn_start + sizes["rn_l"] + 0.28)
        self.c1_lower = (snap(max(self.b_v + 0.85, self.rn_heads[1] + 0.4)), 9.0)  # plate clear of the input via
        self.ring_v = snap(max(unit_top + 1.3 + sizes["gate_l"] + 0.28, self.c1_lower[1] + sizes["c1_w"] + 0.9))
        self.gate_res_v = snap(self.ring_v - 0.28 - sizes["gate_l"])
        self.height = snap(self.ring_v + 0.6)

        # units from the left end; the feeds reach into the corner square with their vcm heads
        self.first_unit = 1.5
        self.units_end = self.first_unit + 7 * self.pitch + self.nmos_width
        self.feed_span = sizes["feed_l"] + 0.56
        self.b_feed_u = 0.9
        self.half = snap(max(self.units_end + 0.6, self.b_feed_u + self.feed_span - 10.4) / 2)

    def strip(self, u, v):
        return u - self.half, v + self.half

    def square(self, s, t):
        return s + self.half, t + self.half

    def gaps(self):
        """Centres of the spaces between neighbouring units, along the strip."""
        return [self.first_unit + index * self.pitch + (self.pitch + self.nmos_width) / 2 for index in range(7)]


# UNIT

def draw_unit(drawing, plan, x, y, resistor_y, flipped=False):
    """A triode unit with its gate resistor straight above it; (x, y) is the lower left corner of its Activ.
    Returns its drain contact, the right end of its source strap and its gate resistor's far head.

    A flipped unit takes its middle diffusion down to the strap and its outer diffusions up, so the strap
    gets the smaller junction, and its gate is contacted above the middle finger gap."""
    nmos, ws, width = plan.devices["unit_nmos"], plan.unit_ws, plan.nmos_width
    drawing.place(nmos, x - plan.nmos_origin[0], y - plan.nmos_origin[1])
    top, middle = y + ws, x + width / 2

    # gate strap across the fingers
    # Unflipped, the contact sits off the drain line so that the drain can leave upwards, away from the
    # source columns. Flipped, the middle column leaves downwards and the contact sits above it.
    fingers = [polygon.bounding_box() for polygon in nmos.get_polygons(layer=5, datatype=0)]
    gate_x = middle if flipped else x - 0.2
    drawing.box(POLY, min(gate_x - 0.15, x + min(f[0][0] for f in fingers)), top + 0.17,
                x + max(f[1][0] for f in fingers), top + 0.51)
    drawing.square(CONT, gate_x, top + 0.33, 0.16)

    # gate resistor in line, its implants clear of the strap
    drawing.place(plan.devices["gate_res"], gate_x - 0.25, resistor_y)
    drawing.metal(1, gate_x - 0.13, top + 0.2, gate_x + 0.13, resistor_y - 0.15)

    # one kind of diffusion up over the strap to a cut, the other down to a strap under the Activ
    riser_y = top + 0.35
    columns = []
    for polygon in nmos.get_polygons(layer=8, datatype=0):
        (left, _), (right, _) = polygon.bounding_box()
        columns.append((x + left - plan.nmos_origin[0], x + right - plan.nmos_origin[0]))
    for left, right in columns:
        inner = abs((left + right) / 2 - middle) <= 0.2
        if inner != flipped:
            centre = (left + right) / 2
            drawing.metal(1, centre - 0.105, top - 0.05, centre + 0.105, riser_y + 0.145)
            drawing.cut(1, centre, riser_y)
        else:
            drawing.metal(1, left, y - 0.41, right, y + 0.01)
    drawing.metal(1, x + 0.07, y - 0.41, x + width - 0.07, y - 0.2)
    return {"drain": (middle, riser_y), "source": (x + width - 0.07, y - 0.305),
            "vc": (gate_x, resistor_y + plan.sizes["gate_l"] + 0.28)}


def stub(drawing, x, y_from, y_to):
    """A narrow vertical Metal2 stub whose ends hold a cut each, with the endcap that the cuts need."""
    low, high = sorted((y_from, y_to))
    drawing.metal(2, x - 0.1, low - 0.145, x + 0.1, high + 0.145)


def horizontal_resistor(drawing, device, u_left, v_middle, plan, width):
    """A resistor PCell turned to lie along the strip; returns its left and right head centres in x, y."""
    x, y = plan.strip(u_left, v_middle)
    drawing.place(device, x, y + width / 2, rotation=-90)
    length = extent(device, 128)[3]
    head = 0.28 if width == 0.5 else 0.2
    return (x - head, y), (x + length + head, y)


# BRANCH

def draw_branch(plan):
    """Branch 0 with all its wiring, in the coordinates of the whole core."""
    drawing, devices, b, sizes = Drawing("ppf_branch"), plan.devices, plan.half, plan.sizes
    strip, square = plan.strip, plan.square
    ports = {}

    # rings: vss over the substrate ties next to the hole, vcm, and vc over the gate resistor heads
    for v, width in ((plan.vss_v, 0.5), (plan.vcm_v, 0.4), (plan.ring_v, 0.4)):
        drawing.wire(2, [(-(b + v), b + v), (b + v, b + v)], width)
    ports["vss"], ports["vcm"], ports["vc"] = (0, b + plan.vss_v), (0, b + plan.vcm_v), (0, b + plan.ring_v)
    u = 1.0
    while u + 2.0 <= 2 * b - 1.0:
        x, y = strip(u, plan.vss_v - 0.18)
        drawing.place(devices["tap"], x, y)
        drawing.cut(1, x + 1.0, y + 0.18)
        u += 2.5

    # triode units on the out strap, the b bus above them
    for index in range(8):
        x, y = strip(plan.first_unit + index * plan.pitch, plan.activ_v)
        ends = draw_unit(drawing, plan, x, y, b + plan.gate_res_v, flipped=True)
        drawing.cut(1, *ends["vc"])
    out_end, b_end = plan.rn_heads[0], plan.c2_lower[0] + sizes["c2_w"] / 2
    drawing.wire(1, [strip(-0.5, plan.out_v), square(out_end, plan.out_v)], 0.21)

    # The b bus turns down at its end so that its TopMetal1 pad to C2 keeps the TopMetal1 space to C1 above.
    drop_t = plan.c2_lower[1] + sizes["c2_w"] + 0.6 + 0.76
    drawing.wire(2, [strip(-0.5, plan.b_v), square(b_end, plan.b_v), square(b_end, drop_t)], 0.2)

    # common-mode feeds, node heads at the left end, vcm heads in the corner square
    ends = {}
    for name, u_head, v in (("b", plan.b_feed_u, plan.b_feed_v),):
        near, far = horizontal_resistor(drawing, devices["feed_res"], u_head + 0.28, v, plan, 0.5)
        drawing.cut(1, *near)
        drawing.cut(1, *far)
        ends[name] = near, far
    near, _ = ends["b"]
    stub(drawing, near[0], near[1], b + plan.b_v)
    vcm_end = max(far[0] for _, far in ends.values())
    for _, far in ends.values():
        stub(drawing, far[0], far[1], b + plan.vcm_v)
    drawing.wire(2, [square(plan.vcm_v, plan.vcm_v), (vcm_end + 0.15, b + plan.vcm_v)], 0.4)

    # stage 1 resistor from a gap between units into the corner square, where its far head is the input node
    r1_span = sizes["r1_l"] + 0.4
    gap = min(plan.gaps(), key=lambda u: abs(u + r1_span - 2 * b - 2.5))
    near, far = horizontal_resistor(drawing, devices["r1_res"], gap + 0.2, plan.r1_v, plan, sizes["r1_w"])
    drawing.cut(1, *near)
    stub(drawing, near[0], near[1], b + plan.b_v)
    input_node = far

    # corner square: C1 and C2 of branch 3
    c1, c2 = sizes["c1_w"], sizes["c2_w"]
    out3_s, b3_s = plan.out_v, plan.b_v
    c1_lower, c2_lower = plan.c1_lower, plan.c2_lower
    drawing.place(devices["c1_cap"], *square(*c1_lower))
    drawing.place(devices["c2_cap"], *square(*c2_lower))

    # out3 up to C2's plate, and on to its port at the outer edge
    c2_t = c2_lower[1] + c2 / 2
    drawing.via(*square(out3_s, 0.3), 1, 4)
    drawing.wire(4, [square(out3_s, 0.3), square(out3_s, c2_t), square(c2_lower[0] - 0.8, c2_t)], 0.3)
    drawing.via(*square(c2_lower[0] - 0.8, c2_t), 4, 5)
    drawing.metal(5, *square(c2_lower[0] - 1.0, c2_t - 0.2), *square(c2_lower[0] - 0.5, c2_t + 0.2))
    drawing.wire(5, [square(c2_lower[0] + c2 + 0.5, c2_t), square(plan.height - 0.2, c2_t)], 0.2)
    ports["out3"] = square(plan.height - 0.3, c2_t)

    # b0 over to C2's top plate
    drawing.via(*square(b_end, drop_t), 2, 6)
    drawing.wire(6, [square(b_end, drop_t), square(b_end, c2_t)], 1.64)

    # neutralizer Rn0 from out0 at the end of its strap to b3 at the column
    near, far = plan.rn_heads
    if near < -1.0 or plan.c1_lower[0] + sizes["c1_w"] + 0.6 > plan.ring_v - 0.5:
        raise SystemExit("the neutralizer does not fit across the corner square")
    drawing.place(devices["rn_res"], *square(plan.rn_start, plan.rn_t + sizes["rn_w"] / 2), rotation=-90)
    drawing.wire(1, [square(near, plan.out_v), square(near, plan.rn_t)], 0.3)
    drawing.via(*square(far, plan.rn_t), 1, 3)

    # b3 up the column to the neutralizer and C1's plate
    c1_t = c1_lower[1] + c1 / 2
    drawing.via(*square(b3_s, 0.3), 2, 3)
    drawing.wire(3, [square(b3_s, 0.3), square(b3_s, c1_t)], 0.3)
    drawing.wire(3, [square(b3_s, plan.rn_t), square(far, plan.rn_t)], 0.3)
    drawing.via(*square(b3_s, c1_t), 3, 5)
    drawing.metal(5, *square(b3_s, c1_t - 0.3), *square(c1_lower[0], c1_t + 0.3))

    # input node over the neutralizer to C1's top plate, and to TopMetal2 for the input bar
    drawing.via(*input_node, 1, 4)
    a_s = input_node[0] - b
    rise_t, rise_s = plan.rn_t + 1.7, b3_s - 0.3
    drawing.wire(4, [input_node, square(a_s, rise_t), square(rise_s, rise_t)], 0.3)
    drawing.via(*square(rise_s, rise_t), 4, 6)
    drawing.metal(6, *square(rise_s - 0.82, rise_t - 0.82), *square(c1_lower[0] + 0.5, rise_t + 0.82))
    exit_s = c1_lower[0] + c1 / 2
    drawing.metal(6, *square(exit_s - 0.95, c1_lower[1] + c1 - 0.6), *square(exit_s + 0.95, plan.height - 0.05))
    drawing.via(*square(exit_s, plan.height - 1.0), 6, 7)
    ports["a0"] = square(exit_s, plan.height - 1.0)
    return drawing, ports


# CORE

def draw_core(plan, branch, ports):
    top, b = Drawing("ppf_core"), plan.half
    for quarter in range(4):
        top.cell.add(gdstk.Reference(branch.cell, (0, 0), rotation=quarter * math.pi / 2))

    # replica unit in the centre, its vc spoke through a gap of branch 0
    spoke_x = plan.strip(plan.gaps()[1], 0)[0]
    x, y = spoke_x + 0.2, -4.0
    ends = draw_unit(top, plan, x, y, y + plan.unit_ws + 1.3)
    top.via(*ends["vc"], 1, 4)
    top.wire(4, [ends["vc"], (spoke_x, b + plan.ring_v)], 0.3)
    top.via(spoke_x, b + plan.ring_v, 2, 4)
    drain, source = ends["drain"], ends["source"]
    stub(top, drain[0], drain[1], y - 1.2)
    top.metal(1, source[0] - 0.1, source[1] - 0.15, source[0] + 0.42, source[1] + 0.15)
    top.cut(1, source[0] + 0.27, source[1])
    stub(top, source[0] + 0.27, source[1], y - 1.2)
    top.label("vrt", 2, drain[0], y - 1.2)
    top.label("rs", 2, source[0] + 0.27, y - 1.2)

    # input bars on TopMetal2, around the outside
    reach = b + plan.height + 2.0
    for quarter, name in ((0, "inp"), (2, "inn")):
        first, second = turned(ports["a0"], quarter), turned(ports["a0"], quarter + 1)
        corner = turned((-reach, reach), quarter)
        path = [first, turned((ports["a0"][0], reach), quarter), corner, turned((-reach, ports["a0"][0]), quarter), second]
        top.wire(7, path, 2.0)
        top.label(name, 7, *turned((0, reach), quarter))

    # port labels
    for quarter in range(4):
        top.label(f"out{(quarter + 3) % 4}", 5, *turned(ports["out3"], quarter))
    for name in ("vss", "vcm", "vc"):
        top.label(name, 2, *ports[name])
    return top


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "ppf_core.gds"
    sizes = read_sizes(ROOT / "circuits" / "sizes.inc")
    if round(sizes["unit_ng"]) != 2:
        raise SystemExit("the unit is drawn for ng = 2 (one drain between two sources)")
    devices = core_devices(sizes)
    plan = Plan(sizes, devices)
    branch, ports = draw_branch(plan)
    core = draw_core(plan, branch, ports)

    write(core.cell, target)

if __name__ == "__main__":
    main()
