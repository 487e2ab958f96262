import sys
from pathlib import Path

from kit import CONT, METAL, POLY, ROOT, Drawing, extent, kit_devices, write

NWELL = (31, 0)


def opamp_devices():
    variants = {
        "unit": ("pmos", {"w": "160u", "l": "1u", "ng": "8"}),
        "pair": ("pmos", {"w": "10u", "l": "2u", "ng": "1"}),
        "load": ("nmos", {"w": "4u", "l": "4u", "ng": "1"}),
        "switch": ("pmos", {"w": "16u", "l": "0.5u", "ng": "1"}),
        "small_p": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
        "small_n": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
        "zero": ("rppd", {"w": "1u", "l": "30u", "b": "0"}),
        "miller": ("cmim", {"w": "26u", "l": "26u"}),
        "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
        "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    }
    return kit_devices(variants)


# DEVICE HELPERS

class Mos:
    """A MOS PCell placed with the lower left corner of its Activ at (x, y). strips holds the x centres of its
    source and drain Metal1 strips, left to right, and fingers the x spans of its gates."""

    def __init__(self, drawing, device, x, y):
        x0, y0, x1, y1 = extent(device, 1)
        self.d = drawing
        self.x, self.y = x, y
        self.width, self.height = x1 - x0, y1 - y0
        self.top = y + self.height
        drawing.place(device, x - x0, y - y0)
        columns = {round(p.bounding_box()[0][0], 3): p.bounding_box() for p in device.get_polygons(layer=8, datatype=0)
                   if p.bounding_box()[1][1] - p.bounding_box()[0][1] > self.height - 0.01}
        self.strips = [x - x0 + (box[0][0] + box[1][0]) / 2 for box in sorted(columns.values(), key=lambda b: b[0][0])]
        fingers = {round(p.bounding_box()[0][0], 3): p.bounding_box() for p in device.get_polygons(layer=5, datatype=0)}
        self.fingers = [(x - x0 + b[0][0], x - x0 + b[1][0]) for b in sorted(fingers.values(), key=lambda b: b[0][0])]

    def extend(self, index, y):
        """Strip index carried on Metal1 to height y, above or below the Activ."""
        centre = self.strips[index]
        low, high = (y, self.y) if y < self.y else (self.top, y)
        self.d.metal(1, centre - 0.08, low, centre + 0.08, high)

    def tap(self, index, y):
        """Via1 from strip index at height y, with its Metal2 landing."""
        centre = self.strips[index]
        self.d.metal(1, centre - 0.15, y - 0.16, centre + 0.15, y + 0.16)
        self.d.cut(1, centre, y)
        self.d.metal(2, centre - 0.2, y - 0.2, centre + 0.2, y + 0.2)

    def gate(self, side, reach=(0.17, 0.51)):
        """Poly strap across the fingers beyond one end of the Activ, contacted over each finger; returns
        the height of the contact row. Metal1 pads only, the caller joins them."""
        fingers = self.fingers
        near, far = reach
        if side == "top":
            low, high = self.top + near, self.top + far
        else:
            low, high = self.y - far, self.y - near
        self.d.box(POLY, fingers[0][0], low, fingers[-1][1], high)
        for left, right in fingers:
            edge = self.top if side == "top" else self.y
            self.d.box(POLY, left, edge, right, low if side == "top" else high)
        middle = (low + high) / 2
        self.contacts = [(a + b) / 2 for a, b in fingers]
        for centre in self.contacts:
            self.d.box(POLY, centre - 0.15, low, centre + 0.15, high)
            self.d.square(CONT, centre, middle, 0.16)
            self.d.metal(1, centre - 0.15, middle - 0.155, centre + 0.15, middle + 0.155)
        return middle


def gate_line(d, y, x0, x1):
    d.metal(1, x0, y - 0.155, x1, y + 0.155)


# FLOORPLAN
# The PMOS row runs under the vdd rail along the top: the enable switches at the left edge, then the four
# 10 uA units (xbias, xtail, xsource, xsource) on one gate line along their lower side. Below it, the input
# pair (ABBA with dummies) in its own well on tail, the triode resistor xzero laid along x, and the NMOS loads
# (ABBA with dummies) over the vss rail. The driver stands in two rows at the lower right that share one gate
# strap. The Miller capacitor lies over the two xsource units, whose drains rise straight into its Metal5
# plate (out), and above the driver. Its top plate comes down on TopMetal1 to the head of xzero.

WIDTH = 53.6
RAIL = 1.0
UNIT_Y = 21.6            # Activ of the PMOS row
UNIT_X = [4.6 + 12.2 * index for index in range(4)]
PAIR_X = [6.1 + 3.4 * index for index in range(6)]
PAIR_Y = 9.0
LOAD_X = [0.6 + 5.2 * index for index in range(6)]
LOAD_Y = 1.6
DRIVER_X = [32.6 + 5.2 * index for index in range(4)]
DRIVER_Y = (1.6, 6.6)
SMALL_X = 1.3            # column of the small NMOS switches
ZERO = (31.2, 6.6)       # right end and lower edge of the xzero body
CAP = (26.6, 13.6)       # lower left corner of the MIM
ENB_X, EN_X = 3.3, 3.95  # Metal3 lines of en_b and en
MIRROR_X, TAIL_X, OUT_X = 29.5, 17.5, 51.6
TOP = UNIT_Y + 20.7      # lower edge of the vdd rail


def draw(devices):
    d = Drawing("opamp_miller")
    labels = {}

    # RAILS
    d.metal(1, 0, 0, WIDTH, RAIL)
    d.metal(1, 0, TOP, WIDTH, TOP + RAIL)
    for x in range(2, 52, 5):
        d.place(devices["ptap"], x, 0)
    for x in [2.5 + 6.1 * index for index in range(9)]:
        d.place(devices["ntap"], x, TOP)
    d.box(NWELL, 0.5, UNIT_Y - 0.4, WIDTH - 0.4, TOP + RAIL + 0.25)
    labels["vss"] = (1, 0.5, RAIL / 2)
    labels["vdd"] = (1, 0.5, TOP + RAIL / 2)

    # WELL TIES
    # LU.a wants a tie within 20 um of all P+ Activ, and ties along the top miss the lowest 0.7 um of the
    # 20 um fingers. The units get ties under them too: one beside the switch, and a row under xsource,
    # where the well can reach down clear of the pair's well. Every tie's nBuLay either lies inside the one generated from its well or crosses only one
    # straight edge of it, else the two leave a step narrower than NBL.a.
    d.place(devices["ntap"], 2.9, UNIT_Y)
    d.box(NWELL, 30.5, UNIT_Y - 1.9, WIDTH - 0.4, UNIT_Y - 0.4)
    for x in (32.0, 38.0, 44.0, 50.0):
        d.place(devices["ntap"], x, UNIT_Y - 1.66)

    # BIAS UNITS
    # Sources up into the vdd rail, drains on Metal2 across the middle, gates on one line below.
    units = [Mos(d, devices["unit"], x, UNIT_Y) for x in UNIT_X]
    bar_y = UNIT_Y + 10
    pbias_y = None
    for unit in units:
        for index in range(0, 9, 2):
            unit.extend(index, TOP)
        for index in range(1, 9, 2):
            unit.tap(index, bar_y)
        pbias_y = unit.gate("bottom")
    gate_line(d, pbias_y, 1.95, units[-1].contacts[-1] + 0.15)
    for unit in units:
        d.metal(2, unit.strips[1] - 0.2, bar_y - 0.2, unit.strips[7] + 0.2, bar_y + 0.2)
    labels["pbias"] = (1, UNIT_X[1] - 0.5, pbias_y)

    # xbias is the diode
    xbias = units[0]
    d.metal(2, xbias.strips[1] - 0.2, pbias_y - 0.2, xbias.strips[1] + 0.2, bar_y)
    d.cut(1, xbias.strips[1], pbias_y)

    # ENABLE SWITCHES
    # xbias_switch in the PMOS row, xinvp under xbias_off above it; both small gates share one strap.
    switch = Mos(d, devices["switch"], 1.0, UNIT_Y)
    switch.extend(1, pbias_y - 0.155)
    switch.extend(0, UNIT_Y - 1.0)
    d.metal(1, 0, UNIT_Y - 1.0, switch.strips[0] + 0.08, UNIT_Y - 0.7)
    labels["ibias"] = (1, 0.2, UNIT_Y - 0.85)
    switch_gate = switch.gate("top")

    invp = Mos(d, devices["small_p"], 1.0, 38.6)
    bias_off = Mos(d, devices["small_p"], 1.0, 40.3)
    d.metal(1, invp.strips[0] - 0.08, invp.y, invp.strips[0] + 0.08, TOP)
    d.box(POLY, invp.fingers[0][0], invp.top + 0.17, 2.5, bias_off.y - 0.17)
    en_gate = (invp.top + bias_off.y) / 2
    d.square(CONT, 2.35, en_gate, 0.16)
    d.metal(1, 2.2, en_gate - 0.155, 2.5, en_gate + 0.155)
    d.cut(1, 2.35, en_gate)
    d.metal(2, 0, en_gate - 0.2, EN_X + 0.2, en_gate + 0.2)
    d.via(EN_X, en_gate, 2, 3)
    labels["en"] = (2, 0.2, en_gate)

    # en_b from xinvp and to the switch gate
    enb_p = invp.y + 0.25
    invp.tap(1, enb_p)
    d.metal(2, invp.strips[1] - 0.2, enb_p - 0.2, ENB_X, enb_p + 0.2)
    d.via(ENB_X, enb_p, 2, 3)
    d.metal(1, switch.contacts[0] - 0.15, switch_gate - 0.155, ENB_X, switch_gate + 0.155)
    d.via(ENB_X, switch_gate, 1, 3)

    # xbias_off drain over to the xbias bar
    off_y = bias_off.y + 0.25
    bias_off.tap(1, off_y)
    d.wire(2, [(bias_off.strips[1], off_y), (4.6, off_y), (4.6, bar_y), (xbias.strips[1], bar_y)], 0.4)

    # INPUT PAIR
    # A (xinp) B (xinn) B A between dummies on tail, all in one well on tail. Sources down to the tail strap,
    # drains to stage1 and mirror bars at two heights, gates up to the inn and inp lines.
    pair = [Mos(d, devices["pair"], x, PAIR_Y) for x in PAIR_X]
    tail_y = PAIR_Y - 0.6
    stage1_y, mirror_y = PAIR_Y + 3.3, PAIR_Y + 6.7
    inn_y, inp_y = None, PAIR_Y + 11.2
    d.box(NWELL, PAIR_X[0] - 0.7, PAIR_Y - 0.4, 28.6, PAIR_Y + 10.35)
    d.box(NWELL, PAIR_X[0] - 2.74, PAIR_Y - 0.4, PAIR_X[0] - 0.7, PAIR_Y + 3.3)
    d.metal(1, SMALL_X + 0.58, tail_y - 0.15, 27.4, tail_y + 0.15)
    for x in (PAIR_X[0] - 1.5, 26.3):
        d.place(devices["ntap"], x, PAIR_Y + 1.0)
        d.metal(1, x + 0.1, tail_y, x + 0.9, PAIR_Y + 1.1)
    for index, device in enumerate(pair):
        inn_y = device.gate("top")
        x = device.contacts[0]
        if index in (0, 5):
            device.extend(0, tail_y)
            device.extend(1, tail_y)
            device.extend(0, inn_y + 0.155)
            d.metal(1, device.strips[0] - 0.08, inn_y - 0.155, x, inn_y + 0.155)
            continue
        device.extend(0, tail_y)
        if index in (1, 4):
            device.tap(1, stage1_y)
            d.metal(1, x - 0.15, inn_y, x + 0.15, inp_y + 0.2)
            d.cut(1, x, inp_y)
        else:
            device.tap(1, mirror_y)
            d.cut(1, x, inn_y)
    d.metal(2, 0, inn_y - 0.2, pair[3].contacts[0] + 0.2, inn_y + 0.2)
    d.metal(2, 0, inp_y - 0.2, pair[4].contacts[0] + 0.2, inp_y + 0.2)
    labels["inn"] = (2, 0.2, inn_y)
    labels["inp"] = (2, 0.2, inp_y)
    labels["tail"] = (1, 24.0, tail_y)

    # tail from xtail
    d.metal(2, TAIL_X - 0.2, bar_y - 0.2, units[1].strips[1], bar_y + 0.2)
    d.via(TAIL_X, bar_y, 2, 3)
    d.wire(3, [(TAIL_X, bar_y), (TAIL_X, tail_y)], 0.4)
    d.via(TAIL_X, tail_y, 1, 3)

    # LOADS
    # D A B B A D, A xload1 (the diode) and B xload2. Sources and dummies down into the vss rail.
    loads = [Mos(d, devices["load"], x, LOAD_Y) for x in LOAD_X]
    load_mirror_y, load_stage1_y = LOAD_Y + 1.3, LOAD_Y + 2.7
    load_gate = None
    for index, device in enumerate(loads):
        load_gate = device.gate("top")
        device.extend(0, RAIL)
        if index in (0, 5):
            device.extend(1, RAIL)
            device.extend(0, load_gate + 0.155)
            d.metal(1, device.strips[0] - 0.08, load_gate - 0.155, device.contacts[0], load_gate + 0.155)
        elif index in (1, 4):
            device.tap(1, load_mirror_y)
        else:
            device.tap(1, load_stage1_y)
    gate_line(d, load_gate, loads[1].contacts[0] - 0.15, loads[4].contacts[0] + 0.15)

    # mirror: the diode's gate line joins the loads' bar in the middle of the row, and one Metal3 line at
    # the right takes the bar up to the pair's
    centre = (loads[2].x + loads[2].width + loads[3].x) / 2
    d.via(centre, load_gate, 1, 3)
    d.via(centre, load_mirror_y, 2, 3)
    d.wire(3, [(centre, load_mirror_y), (centre, load_gate)], 0.4)
    d.metal(2, loads[1].strips[1] - 0.2, load_mirror_y - 0.2, MIRROR_X + 0.2, load_mirror_y + 0.2)
    d.metal(2, SMALL_X + 0.46, mirror_y - 0.2, MIRROR_X + 0.2, mirror_y + 0.2)
    for y in (load_mirror_y, mirror_y):
        d.via(MIRROR_X, y, 2, 3)
    d.wire(3, [(MIRROR_X, load_mirror_y), (MIRROR_X, mirror_y)], 0.4)
    labels["mirror"] = (2, 24.0, mirror_y)

    # TRIODE RESISTOR
    # xzero along x between the loads and the pair, stage1 at its left head and zero at its right.
    body = extent(devices["zero"], 128)
    d.place(devices["zero"], ZERO[0], ZERO[1], rotation=90)
    head_y = ZERO[1] + (body[0] + body[2]) / 2
    stage1_head = ZERO[0] - body[3] - 0.28
    zero_head = ZERO[0] + 0.28

    # stage1: pair bar, loads' bar and the resistor head on one Metal2 line at the left
    d.metal(2, stage1_head - 0.15, load_stage1_y - 0.2, stage1_head + 0.15, stage1_y + 0.2)
    d.cut(1, stage1_head, head_y)
    d.metal(2, stage1_head - 0.15, stage1_y - 0.2, pair[4].strips[1] + 0.2, stage1_y + 0.2)
    d.metal(2, stage1_head - 0.15, load_stage1_y - 0.2, 32.4, load_stage1_y + 0.2)
    labels["stage1"] = (2, 10.0, stage1_y)

    # DRIVER
    # Seven units of the load, four in the lower row and three above, gates on one strap between the rows.
    lower = [Mos(d, devices["load"], x, DRIVER_Y[0]) for x in DRIVER_X]
    upper = [Mos(d, devices["load"], x, DRIVER_Y[1]) for x in DRIVER_X[:3]]
    strap = DRIVER_Y[1] - (DRIVER_Y[0] + 4.0)
    driver_gate = None
    for device in lower:
        driver_gate = device.gate("top", reach=(0.17, strap - 0.17))
        device.extend(0, RAIL)
        device.tap(1, DRIVER_Y[0] + 2.0)
    for device in upper:
        device.extend(0, DRIVER_Y[1] + 4.45)
        device.tap(1, DRIVER_Y[1] + 2.0)
    gate_line(d, driver_gate, 32.0, lower[-1].contacts[0] + 0.15)
    d.metal(2, 32.0, load_stage1_y - 0.2, 32.4, driver_gate + 0.2)
    d.cut(1, 32.2, driver_gate)
    d.metal(1, upper[0].strips[0] - 0.08, DRIVER_Y[1] + 4.3, WIDTH - 0.2, DRIVER_Y[1] + 4.6)
    d.metal(1, WIDTH - 0.5, RAIL, WIDTH - 0.2, DRIVER_Y[1] + 4.6)

    # out: both driver bars, the two xsource bars and the MIM plate
    for y in (DRIVER_Y[0] + 2.0, DRIVER_Y[1] + 2.0):
        d.metal(2, lower[0].strips[1] - 0.2, y - 0.2, lower[-1].strips[1] + 0.2, y + 0.2)
        d.via(OUT_X, y, 2, 3)
    d.wire(3, [(OUT_X, DRIVER_Y[0] + 2.0), (OUT_X, CAP[1] + 0.1)], 0.4)
    d.via(OUT_X, CAP[1] + 0.1, 3, 5)
    for unit in units[2:]:
        d.via(unit.strips[4], bar_y, 2, 5)
    labels["out"] = (3, OUT_X, 4.0)

    # MILLER CAPACITOR
    # The top plate comes down on TopMetal1 to a stack onto the zero head, clear of the Metal5 plate.
    d.place(devices["miller"], *CAP)
    d.via(zero_head, head_y, 1, 6)
    d.metal(6, zero_head - 0.82, head_y - 0.82, zero_head + 0.82, CAP[1] + 1.5)
    labels["zero"] = (6, zero_head, head_y + 2.0)

    # SMALL NMOS
    # From the bottom: xtail_off, xstage1_off, xmirror_off, xinvn. Sources to a vss line up the left edge,
    # drains straight onto their nets, gates to the en_b line (xinvn's to en).
    d.metal(1, 0, RAIL, 0.3, 17.3)
    rows = {"tail": PAIR_Y, "stage1": stage1_y - 0.15, "mirror": mirror_y - 0.15, "inv": 17.0}
    small = {name: Mos(d, devices["small_n"], SMALL_X, y) for name, y in rows.items()}
    for name, device in small.items():
        d.metal(1, 0, device.y, device.strips[0] + 0.08, device.top)
        pad = device.gate("top", reach=(0.2, 0.54))
        lift = device.top + 0.6
        d.metal(1, device.contacts[0] - 0.15, pad, device.contacts[0] + 0.15, lift + 0.155)
        if name == "inv":
            lift = device.top + 0.9
            d.metal(1, device.contacts[0] - 0.15, pad, device.contacts[0] + 0.15, lift + 0.155)
            d.metal(1, device.contacts[0] - 0.15, lift - 0.155, EN_X + 0.2, lift + 0.155)
            d.via(EN_X, lift, 1, 3)
            d.metal(1, device.strips[1] - 0.08, device.y, ENB_X, device.top)
            d.via(ENB_X, device.y + 0.15, 1, 3)
            continue
        d.metal(1, device.contacts[0] - 0.15, lift - 0.155, ENB_X + 0.2, lift + 0.155)
        d.via(ENB_X, lift, 1, 3)
        if name == "tail":
            device.extend(1, tail_y - 0.15)
        else:
            device.tap(1, device.y + 0.15)
    d.wire(3, [(ENB_X, small["tail"].top + 0.6), (ENB_X, enb_p)], 0.4)
    d.wire(3, [(EN_X, small["inv"].top + 0.9), (EN_X, en_gate)], 0.4)
    labels["en_b"] = (3, ENB_X, 30.0)

    for name, (level, x, y) in labels.items():
        d.label(name, level, x, y)
    return d


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "opamp_miller.gds"
    write(draw(opamp_devices()).cell, target)


if __name__ == "__main__":
    main()
