import math
import sys
from pathlib import Path

import gdstk

from kit import CONT, METAL, POLY, ROOT, Drawing, extent, fixed_cell, kit_devices, write

NWELL = (31, 0)
OUT_Y = 24.86  # centre of the core's input bars, above and below its centre


def driver_devices():
    variants = {
        "sink": ("nmos", {"w": "40u", "l": "0.13u", "ng": "20"}),
        "keeper": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
        "small_n": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
        "diode_n": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
        "inv_n": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
        "inv_p": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
        "mirror_p": ("pmos", {"w": "40u", "l": "1u", "ng": "8"}),
        "output_p": ("pmos", {"w": "50u", "l": "1u", "ng": "10"}),
        "header": ("pmosHV", {"w": "80u", "l": "0.4u", "ng": "16"}),
        "shift_n": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
        "shift_p": ("pmosHV", {"w": "0.3u", "l": "1u", "ng": "1"}),
        "shunt": ("rppd", {"w": "2u", "l": "2u", "b": "0"}),
        "stopper": ("rppd", {"w": "12u", "l": "0.5u", "b": "0"}),
        "rp": ("rppd", {"w": "2u", "l": "6u", "b": "0"}),
        "rref": ("rppd", {"w": "1u", "l": "20u", "b": "0"}),
        "rebn": ("rppd", {"w": "1u", "l": "6u", "b": "0"}),
        "rmid": ("rppd", {"w": "1u", "l": "9.5u", "b": "0"}),
        "rst": ("rhigh", {"w": "0.5u", "l": "40u", "b": "0"}),
        "coupling": ("cmim", {"w": "30u", "l": "30u"}),
        "decap": ("cmim", {"w": "20u", "l": "20u"}),
        "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
        "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    }
    devices = kit_devices(variants)
    devices["npn"] = fixed_cell("npn13G2")
    return devices


# DEVICE HELPERS

class Mos:
    """A MOS PCell with its gate strapped above the channel, sources strapped below on Metal1 and drains on a
    Metal2 bar across the middle. (x, y) is the lower left corner of its Activ."""

    def __init__(self, drawing, device, x, y, gate="left"):
        x0, y0, x1, y1 = extent(device, 1)
        self.width, self.finger = x1 - x0, y1 - y0
        drawing.place(device, x - x0, y - y0)
        top = y + self.finger
        columns = sorted({round(p.bounding_box()[0][0], 3): p.bounding_box() for p in device.get_polygons(layer=8, datatype=0)
                          if p.bounding_box()[1][1] - p.bounding_box()[0][1] > self.finger - 0.01}.values())
        centres = [x - x0 + (box[0][0] + box[1][0]) / 2 for box in columns]
        fingers = [p.bounding_box() for p in device.get_polygons(layer=5, datatype=0)]
        poly_left = x - x0 + min(f[0][0] for f in fingers)
        poly_right = x - x0 + max(f[1][0] for f in fingers)

        # gate strap, contacted beyond one end of the Activ
        gate_x = x - 0.3 if gate == "left" else x + self.width + 0.3
        drawing.box(POLY, min(gate_x - 0.15, poly_left), top + 0.17, max(gate_x + 0.15, poly_right), top + 0.51)
        drawing.square(CONT, gate_x, top + 0.34, 0.16)
        drawing.metal(1, gate_x - 0.15, top + 0.185, gate_x + 0.15, top + 0.495)
        self.gate = (gate_x, top + 0.34)

        # sources down to a strap, drains up through Via1 to a bar
        self.sources, self.drains = centres[0::2], centres[1::2]
        for centre in self.sources:
            drawing.metal(1, centre - 0.08, y - 0.45, centre + 0.08, y)
        drawing.metal(1, self.sources[0] - 0.08, y - 0.75, self.sources[-1] + 0.08, y - 0.45)
        self.source = (self.sources[0], self.sources[-1], y - 0.6)
        middle = y + self.finger / 2
        for centre in self.drains:
            drawing.metal(1, centre - 0.15, middle - 0.16, centre + 0.15, middle + 0.16)
            drawing.cut(1, centre, middle)
        drawing.metal(2, self.drains[0] - 0.2, middle - 0.2, self.drains[-1] + 0.2, middle + 0.2)
        self.drain = (self.drains[0], self.drains[-1], middle)
        self.x, self.y = x, y

    def diode(self, drawing):
        """Gate to drain, through a Via1 at the gate contact and Metal2 down to the bar."""
        gx, gy = self.gate
        drawing.cut(1, gx, gy)
        drawing.metal(2, gx - 0.2, self.drain[2] - 0.2, gx + 0.2, gy + 0.2)
        left = min(gx, self.drain[0]) - 0.2
        right = max(gx, self.drain[1]) + 0.2
        drawing.metal(2, left, self.drain[2] - 0.2, right, self.drain[2] + 0.2)


def resistor(drawing, device, x, y, rotated=False):
    """A resistor PCell with its body from (x, y) along y, or along x when rotated; returns its two head centres."""
    x0, y0, x1, y1 = extent(device, 128)
    width, length = x1 - x0, y1 - y0
    heads = sorted((p.bounding_box() for p in device.get_polygons(layer=8, datatype=0)), key=lambda b: b[0][1])
    near, far = [((b[0][0] + b[1][0]) / 2, (b[0][1] + b[1][1]) / 2) for b in (heads[0], heads[-1])]
    if not rotated:
        drawing.place(device, x, y)
        return (x + near[0], y + near[1]), (x + far[0], y + far[1])
    # turned by a quarter: (u, v) goes to (-v, u), so the body runs along y from x - width
    drawing.place(device, x, y, rotation=90)
    return (x - near[1], y + near[0]), (x - far[1], y + far[0])


def ptap_row(drawing, device, x, y, count, pitch=2.0):
    for index in range(count):
        drawing.place(device, x + index * pitch, y)


# ONE SIDE
# The p side, drawn above the block's centre line; the n side is the same cell reflected. The coupling
# capacitor lies against the block's right edge, which faces the core, and its top plate reaches the core's
# input bar on TopMetal2. The ten followers sit in two rows to its left, over their sink, and the pin
# network closes the rows on the left.

CAP_X, CAP_Y = -31.2, 13.0  # lower left corner of the coupling MIM
ROW_Y = (19.5, 26.16)
CELL_X = [-36.85 - 6.7 * index for index in range(5)]
SINK_X, SINK_Y = -46.5, 13.1
KEEPER_X = -48.2
STOPPER = (-68.6, 15.5)
SHUNT = (-72.5, 20.5)
EMITTER_X = -33.2
VBB_X, VBD_X, ENB_X = -71.5, -35.7, -48.5


def draw_side(devices):
    d = Drawing("lo_driver_side")
    pins = {}

    # coupling capacitor, its Metal5 plate on the emitter, its top plate out to the core's bar
    d.place(devices["coupling"], CAP_X, CAP_Y)
    for x in (-3.5, -5.5):
        d.via(x, OUT_Y, 6, 7)
    d.metal(7, -6.5, OUT_Y - 1.0, 0.0, OUT_Y + 1.0)
    pins["out"] = (-0.5, OUT_Y)

    # followers in two rows, the lower one reflected so that both rows share one base line between them:
    # emitters on Metal2 through the row centres, collectors on Metal1 outside, with Metal4 rails over them
    base_y = (ROW_Y[0] + ROW_Y[1]) / 2
    for row_y, turn in zip(ROW_Y, (-1, 1)):
        for x in CELL_X:
            d.cell.add(gdstk.Reference(devices["npn"], (x, row_y), x_reflection=turn < 0))
            d.metal(1, x - 0.4, min(base_y, row_y - turn * 1.1), x + 0.4, max(base_y, row_y - turn * 1.1))
            d.metal(1, x - 0.4, min(row_y + turn * 1.1, row_y + turn * 2.7), x + 0.4, max(row_y + turn * 1.1, row_y + turn * 2.7))
            d.via(x, row_y + turn * 2.7, 1, 4)
        d.metal(2, CELL_X[-1] - 0.3, row_y - 0.3, EMITTER_X + 0.3, row_y + 0.3)
        d.metal(1, CELL_X[-1] - 0.9, row_y + turn * 2.7 - 0.3, CELL_X[0] + 0.9, row_y + turn * 2.7 + 0.3)
        d.metal(4, -75.5, row_y + turn * 2.7 - 0.4, CELL_X[0] + 0.9, row_y + turn * 2.7 + 0.4)
    d.metal(1, STOPPER[0] + 0.2, base_y - 0.15, CELL_X[0] + 0.5, base_y + 0.15)

    # sink and keeper on one drain bar, joined to the emitter rows on the right
    sink = Mos(d, devices["sink"], SINK_X, SINK_Y, gate="right")
    keeper = Mos(d, devices["keeper"], KEEPER_X, sink.drain[2] - 0.15)
    d.metal(2, keeper.drains[0] - 0.2, sink.drain[2] - 0.2, EMITTER_X + 0.3, sink.drain[2] + 0.2)
    d.metal(2, EMITTER_X - 0.3, sink.drain[2] - 0.2, EMITTER_X + 0.3, ROW_Y[1] + 0.3)
    d.metal(1, keeper.sources[0] - 0.08, sink.source[2] - 0.15, sink.source[1] + 0.08, sink.source[2] + 0.15)
    d.metal(1, keeper.sources[0] - 0.08, sink.source[2], keeper.sources[0] + 0.08, keeper.y)
    d.via(EMITTER_X, 18.0, 2, 5)
    d.metal(5, EMITTER_X - 0.3, 17.6, CAP_X - 0.3, 18.4)

    # gates down to the shared lines in the middle of the block
    d.via(*sink.gate, 1, 3)
    d.wire(3, [sink.gate, (sink.gate[0], 10.5)], 0.4)
    d.via(*keeper.gate, 1, 3)
    d.wire(3, [keeper.gate, (keeper.gate[0], 10.5)], 0.4)
    pins["vbd"], pins["enb"] = (sink.gate[0], 10.5), (keeper.gate[0], 10.5)

    # substrate ties under the sink, on its source strap
    for x in (-46.0, -42.0, -38.0):
        d.place(devices["ptap"], x, 11.2)
        d.metal(1, x + 0.2, 11.9, x + 0.8, sink.source[2])
    d.metal(1, -42.2, 10.2, -41.6, sink.source[2])
    pins["vss"] = (-41.9, 10.5)

    # stopper along the base rows, shunt from the pin to vbb
    base, pin = resistor(d, devices["stopper"], *STOPPER, rotated=True)
    shunt_pin, shunt_vbb = resistor(d, devices["shunt"], *SHUNT)
    d.metal(1, shunt_pin[0], shunt_pin[1] - 0.15, pin[0] + 0.15, shunt_pin[1] + 0.15)
    d.metal(1, pin[0] - 0.15, shunt_pin[1] - 0.15, pin[0] + 0.15, pin[1])
    d.cut(1, -70.0, shunt_pin[1])
    d.metal(2, -70.2, shunt_pin[1] - 0.2, -69.8, shunt_pin[1] + 0.2)
    pins["lo"] = (-70.0, shunt_pin[1])
    d.via(VBB_X, shunt_vbb[1], 1, 3)
    d.metal(1, VBB_X - 0.2, shunt_vbb[1] - 0.15, shunt_vbb[0], shunt_vbb[1] + 0.15)
    d.wire(3, [(VBB_X, shunt_vbb[1]), (VBB_X, 10.5)], 0.4)
    pins["vbb"] = (VBB_X, 10.5)
    pins["vcc"] = [ROW_Y[0] - 2.7, ROW_Y[1] + 2.7]
    return d, pins


# MIDDLE BAND
# Between the two sides, under the three decoupling capacitors, Metal3 runs up and down and Metal4 across.

BAND_Y = {"vbd": 8.0, "enb": 6.0, "vbb": 4.0, "vbn": 2.0, "vss": 0.0}
DECAP_X = {"vbb": -75.4, "vbn": -53.6, "vbd": -21.5}  # left edges of the decoupling MIMs, which span y -10 to 10
VCC_X, VSS_X = -75.1, -76.6


def top_plate_tap(d, x_plate, x_via, y):
    """A TopMetal1 tab from a MIM top plate to a TopVia1 on a Metal5 island, and down to Metal4."""
    d.metal(6, min(x_plate, x_via - 0.82), y - 0.82, max(x_plate, x_via + 0.82), y + 0.82)
    d.via(x_via, y, 4, 6)


def draw_band(d, devices, pins):
    # decoupling capacitors, bottom plates to vss through their rings
    for name, x in DECAP_X.items():
        d.place(devices["decap"], x, -10.0)
        d.via(x - 0.3, BAND_Y["vss"], 4, 5)
    top_plate_tap(d, DECAP_X["vbd"] + 0.6, -23.3, BAND_Y["vbd"])
    top_plate_tap(d, DECAP_X["vbb"] + 0.6, -77.8, BAND_Y["vbb"])
    top_plate_tap(d, DECAP_X["vbn"] + 19.4, -31.8, BAND_Y["vbn"])

    # lines from the two sides, joined across the centre line
    for name in ("vbd", "enb", "vbb"):
        x = pins[name][0]
        d.wire(3, [(x, -pins[name][1]), (x, pins[name][1])], 0.4)
        d.via(x, BAND_Y[name], 3, 4)
    x = pins["vss"][0]
    for y in (-pins["vss"][1], pins["vss"][1]):
        d.via(x, y, 1, 3)
    d.wire(3, [(x, -pins["vss"][1]), (x, pins["vss"][1])], 0.4)
    d.via(x, BAND_Y["vss"], 3, 4)

    # across the band on Metal4
    d.wire(4, [(-81.2, BAND_Y["vbd"]), (-23.3, BAND_Y["vbd"])], 0.4)
    d.wire(4, [(-98.0, BAND_Y["enb"]), (pins["enb"][0], BAND_Y["enb"])], 0.4)
    d.wire(4, [(-92.72, BAND_Y["vbb"]), (pins["vbb"][0], BAND_Y["vbb"])], 0.4)
    d.wire(4, [(-79.72, BAND_Y["vbn"]), (-31.8, BAND_Y["vbn"])], 0.4)
    d.wire(4, [(VSS_X, BAND_Y["vss"]), (DECAP_X["vbd"] - 0.3, BAND_Y["vss"])], 0.4)

    # vcc trunk to the collector rails of both sides
    d.wire(3, [(VCC_X, -30.2), (VCC_X, 37.0)], 0.8)
    for y in pins["vcc"]:
        for sign in (1, -1):
            d.via(VCC_X, sign * y, 3, 4)


# BIAS COLUMN
# Left of the band, from the top: enable logic, the vcc headers, the PMOS mirror of the PTAT current, the
# NMOS diodes and pull-downs, and the PTAT pair at the bottom.

PG_X, REF_X, PA_X, ENB_X_BIAS, SLEEP_X, WAKE_X, EN_X = -109.3, -107.5, -106.0, -98.0, -109.3, -102.0, -100.0
VBB_COLUMN = -92.72
DIODE = (-90.0, 20.2)  # centre of the vbn diode
REBN = (-78.6, 18.5)  # rebn turned along x, ending left of the vss trunk


def join_gates(d, left, right):
    """A poly bridge between the gate straps of two devices in one row."""
    y = left.y + left.finger
    d.box(POLY, left.x + left.width - 0.5, y + 0.17, right.x + 0.5, y + 0.51)


def draw_bias(d, devices):
    pins = {}

    # vss lines with substrate ties, and the vss trunk on Metal3
    for y in (-16.5, -42.5, 38.0):
        d.metal(1, -112.5, y - 0.25, -76.2, y + 0.25)
    for x in range(-110, -78, 4):
        d.place(devices["ptap"], x, -17.9)
        d.metal(1, x + 0.2, -17.0, x + 0.8, -16.5)
        d.place(devices["ptap"], x, -44.0)
        d.metal(1, x + 0.2, -43.1, x + 0.8, -42.5)
    for y in (-42.5, -16.5, 38.0):
        d.via(VSS_X, y, 1, 3)
    d.wire(3, [(VSS_X, -42.5), (VSS_X, 38.0)], 0.4)
    d.via(VSS_X, BAND_Y["vss"], 3, 4)
    pins["vss"] = (VSS_X, -40.0)

    # ENABLE
    inv_n = Mos(d, devices["inv_n"], -99.0, 39.5)
    inv_p = Mos(d, devices["inv_p"], -95.5, 39.5)
    shift_a = Mos(d, devices["shift_n"], -108.0, 39.5)
    shift_b = Mos(d, devices["shift_n"], -104.0, 39.5)
    latch_c = Mos(d, devices["shift_p"], -108.0, 35.5)
    latch_d = Mos(d, devices["shift_p"], -104.0, 35.5)

    # NMOS sources down to the vss line, with ties beside them; latch sources to vcc on Metal4
    for device in (inv_n, shift_a, shift_b):
        d.metal(1, device.source[0] - 0.08, 38.0, device.source[0] + 0.08, device.y - 0.45)
    for x in (-111.5, -101.9):
        d.place(devices["ptap"], x, 39.5)
        d.metal(1, x + 0.2, 38.0, x + 0.8, 39.6)
    d.metal(1, latch_c.sources[0] - 0.08, latch_c.source[2] - 0.15, latch_d.sources[0] + 0.08, latch_c.source[2] + 0.15)
    d.via(-106.0, latch_c.source[2], 1, 4)
    d.wire(4, [(-106.0, latch_c.source[2]), (VCC_X, latch_c.source[2])], 0.4)
    d.via(VCC_X, latch_c.source[2], 3, 4)

    # inverter from vdd in its own well: en in, enb out
    d.box(NWELL, -96.2, 38.4, -92.4, 42.4)
    d.place(devices["ntap"], -93.9, 39.5)
    d.metal(1, inv_p.sources[0] - 0.08, inv_p.source[2] - 0.15, -93.0, inv_p.source[2] + 0.15)
    d.metal(1, -93.8, inv_p.source[2] - 0.15, -93.0, 39.6)
    d.cut(1, -93.4, 39.2)
    d.metal(2, -93.6, 39.0, -93.2, 39.4)
    pins["vdd"] = (-93.4, 39.2)
    d.metal(1, inv_n.gate[0] - 0.15, inv_n.gate[1], inv_n.gate[0] + 0.15, 41.45)
    d.metal(1, inv_p.gate[0] - 0.15, inv_p.gate[1], inv_p.gate[0] + 0.15, 41.45)
    d.metal(1, inv_n.gate[0] - 0.15, 41.15, inv_p.gate[0] + 0.15, 41.45)
    d.wire(2, [(inv_n.drain[0], inv_n.drain[2]), (inv_p.drain[0], inv_n.drain[2])], 0.4)
    d.via(ENB_X_BIAS, inv_n.drain[2], 2, 3)
    d.wire(3, [(ENB_X_BIAS, inv_n.drain[2]), (ENB_X_BIAS, -13.16)], 0.4)
    d.via(ENB_X_BIAS, BAND_Y["enb"], 3, 4)

    # en to the inverter and to the NMOS that pulls sleep low
    d.via(*shift_a.gate, 1, 3)
    d.via(inv_n.gate[0], 41.3, 1, 3)
    d.wire(3, [shift_a.gate, (shift_a.gate[0], 42.8), (inv_n.gate[0], 42.8), (inv_n.gate[0], 41.3)], 0.4)
    pins["en"] = (-102.0, 42.8)

    # enb to the NMOS that pulls wake low
    d.via(*shift_b.gate, 1, 2)
    d.wire(2, [shift_b.gate, (-100.5, shift_b.gate[1]), (-100.5, inv_n.drain[2]), (inv_n.drain[0], inv_n.drain[2])], 0.4)

    # sleep: shift_a and latch_c drains, latch_d gate, and down to the header gates
    d.via(latch_d.gate[0], latch_d.gate[1], 1, 2)
    d.wire(2, [(shift_a.drain[0], shift_a.drain[2]), (shift_a.drain[0], 37.2), (latch_c.drain[0], 37.2), (latch_c.drain[0], latch_c.drain[2])], 0.4)
    d.wire(2, [(SLEEP_X, 37.2), (latch_d.gate[0], 37.2), latch_d.gate], 0.4)
    d.via(SLEEP_X, 37.2, 2, 3)
    d.wire(3, [(SLEEP_X, 37.2), (SLEEP_X, 24.34)], 0.4)

    # wake: shift_b and latch_d drains, latch_c gate
    d.wire(2, [(shift_b.drain[0], shift_b.drain[2]), (-101.8, shift_b.drain[2]), (-101.8, latch_d.drain[2]), (latch_d.drain[0], latch_d.drain[2])], 0.4)
    d.via(*latch_c.gate, 1, 3)
    d.via(-101.8, latch_c.gate[1], 2, 3)
    d.wire(3, [latch_c.gate, (-101.8, latch_c.gate[1])], 0.4)

    # HEADERS
    header_0 = Mos(d, devices["header"], -109.0, 28.0)
    header_1 = Mos(d, devices["header"], -95.0, 28.0)
    header_b = Mos(d, devices["header"], -109.0, 19.0)
    join_gates(d, header_0, header_1)
    d.box(NWELL, -111.2, 26.8, -79.6, 37.4)
    d.box(NWELL, -111.2, 17.8, -95.0, 26.8)
    for x, y, strap in ((-81.6, 29.0, header_1.source), (-110.9, 21.0, header_b.source), (-110.9, 34.5, latch_c.source)):
        d.place(devices["ntap"], x, y)
        low, high = sorted((y + 0.5, strap[2]))
        d.metal(1, x + 0.2, low - 0.15, x + 0.8, high + 0.15)
        d.metal(1, min(x + 0.2, strap[0]), strap[2] - 0.15, max(x + 0.8, strap[1]), strap[2] + 0.15)
    for device in (header_0, header_b):
        d.via(*device.gate, 1, 3)
    d.metal(1, header_0.sources[0], header_0.source[2] - 0.15, header_1.sources[-1], header_0.source[2] + 0.15)
    for device, x in ((header_1, -90.0), (header_b, -97.0)):
        d.via(x, device.source[2], 1, 4)
        d.wire(4, [(x, device.source[2]), (VCC_X, device.source[2])], 0.4)
        d.via(VCC_X, device.source[2], 3, 4)
    d.wire(2, [(header_0.drain[0], header_0.drain[2]), (header_1.drain[1], header_0.drain[2])], 0.4)
    d.via(REF_X, header_0.drain[2], 2, 3)

    # vbb string: header to vbb, rmid along the top, the vbn diode below it with rebn and the pull-down
    vbn_head, vbb_head = resistor(d, devices["rmid"], -80.0, 24.8, rotated=True)
    d.wire(2, [(header_b.drain[1], header_b.drain[2]), (VBB_COLUMN, header_b.drain[2]), (VBB_COLUMN, vbb_head[1]), vbb_head], 0.4)
    d.cut(1, *vbb_head)
    d.via(VBB_COLUMN, header_b.drain[2], 2, 3)
    d.wire(3, [(VBB_COLUMN, header_b.drain[2]), (VBB_COLUMN, BAND_Y["vbb"])], 0.4)
    d.via(VBB_COLUMN, BAND_Y["vbb"], 3, 4)

    d.place(devices["npn"], *DIODE)
    x, y = DIODE
    d.metal(1, x + 0.6, y - 1.26, x + 0.9, y + 1.25)
    vbn_pull = Mos(d, devices["small_n"], -84.0, 22.0)
    d.metal(1, x - 0.4, y + 1.1, x + 0.4, vbn_pull.drain[2] + 0.2)
    d.cut(1, x, vbn_pull.drain[2])
    d.wire(2, [(x, vbn_pull.drain[2]), (vbn_head[0], vbn_pull.drain[2])], 0.4)
    d.via(*vbn_head, 1, 3)
    d.via(vbn_head[0], vbn_pull.drain[2], 2, 3)
    d.wire(3, [vbn_head, (vbn_head[0], BAND_Y["vbn"])], 0.4)
    d.via(vbn_head[0], BAND_Y["vbn"], 3, 4)
    pins["vbn"] = (vbn_head[0], 12.0)
    pins["vbb"] = (VBB_COLUMN, 12.0)

    # rebn from the diode's emitter to the vss trunk
    vss_head, emitter_head = resistor(d, devices["rebn"], *REBN, rotated=True)
    d.wire(2, [(x, y), (emitter_head[0], y), emitter_head], 0.4)
    d.cut(1, *emitter_head)
    d.cut(1, *vss_head)
    d.wire(2, [vss_head, (VSS_X, vss_head[1])], 0.4)
    d.via(VSS_X, vss_head[1], 2, 3)
    d.metal(1, vbn_pull.sources[0] - 0.08, vbn_pull.source[2] - 0.15, vss_head[0] + 0.15, vbn_pull.source[2] + 0.15)
    d.metal(1, vss_head[0] - 0.15, vss_head[1], vss_head[0] + 0.15, vbn_pull.source[2] + 0.15)
    d.via(*vbn_pull.gate, 1, 3)
    d.wire(3, [vbn_pull.gate, (vbn_pull.gate[0], 26.4), (ENB_X_BIAS, 26.4)], 0.4)

    # PMOS MIRROR
    mirror_a = Mos(d, devices["mirror_p"], -109.0, 10.0)
    mirror_b = Mos(d, devices["mirror_p"], -96.5, 10.0, gate="right")
    join_gates(d, mirror_a, mirror_b)
    mirror_b.diode(d)
    outputs = [Mos(d, devices["output_p"], x, y) for y in (2.0, -6.0) for x in (-109.0, -94.0)]
    for left, right in (outputs[0:2], outputs[2:4]):
        join_gates(d, left, right)
        d.via(*left.gate, 1, 3)
        d.metal(1, left.sources[0] - 0.08, left.source[2] - 0.15, right.sources[-1] + 0.08, left.source[2] + 0.15)
        d.via(REF_X, left.source[2], 1, 3)
        d.wire(2, [(left.drain[0], left.drain[2]), (-81.2, left.drain[2])], 0.4)
    d.box(NWELL, -111.2, -8.9, -79.0, 16.2)
    d.place(devices["ntap"], -110.9, 11.0)
    d.metal(1, -110.7, mirror_a.source[2] - 0.15, -110.1, 11.2)
    d.metal(1, -110.7, mirror_a.source[2] - 0.15, mirror_a.sources[0], mirror_a.source[2] + 0.15)
    d.place(devices["ntap"], -80.4, 9.0)
    for x in (-105.0, -90.0):
        d.place(devices["ntap"], x, -8.4)
        d.metal(1, x + 0.2, -7.5, x + 0.8, outputs[2].source[2])
    d.metal(1, -80.3, 9.25, -79.9, 9.55)
    d.metal(1, mirror_a.sources[0] - 0.08, mirror_a.source[2] - 0.15, -79.9, mirror_a.source[2] + 0.15)
    d.via(*mirror_a.gate, 1, 3)
    d.via(REF_X, mirror_a.source[2], 1, 3)
    d.wire(3, [(REF_X, outputs[2].source[2]), (REF_X, header_0.drain[2])], 0.4)
    d.wire(3, [(PG_X, -0.66), (PG_X, mirror_a.gate[1])], 0.4)
    d.via(PA_X, mirror_a.drain[2], 2, 3)
    d.wire(3, [(PA_X, mirror_a.drain[2]), (PA_X, -17.5)], 0.4)
    d.via(PA_X, -17.5, 3, 4)

    # vbd: output drains, rref, diode and pull-down
    d.wire(2, [(-81.2, -14.0), (-81.2, BAND_Y["vbd"])], 0.4)
    d.via(-81.2, BAND_Y["vbd"], 2, 4)
    ref_low, ref_high = resistor(d, devices["rref"], -78.6, -12.0)
    d.metal(1, outputs[0].sources[-1], outputs[0].source[2] - 0.15, -78.9, outputs[0].source[2] + 0.15)
    d.metal(1, -79.35, outputs[0].source[2] - 0.15, -79.05, ref_high[1] + 0.15)
    d.metal(1, -79.35, ref_high[1] - 0.15, ref_high[0], ref_high[1] + 0.15)
    vbd_pull = Mos(d, devices["small_n"], -90.0, -14.5)
    vbd_diode = Mos(d, devices["diode_n"], -86.0, -15.0)
    vbd_diode.diode(d)
    d.wire(2, [(vbd_pull.drain[0], -14.0), (ref_low[0], -14.0), (ref_low[0], ref_low[1])], 0.4)
    d.cut(1, ref_low[0], ref_low[1])
    for device in (vbd_pull, vbd_diode):
        d.metal(1, device.sources[0] - 0.08, -16.5, device.sources[0] + 0.08, device.y)
    d.via(*vbd_pull.gate, 1, 3)
    d.wire(3, [(ENB_X_BIAS, -13.16), vbd_pull.gate], 0.4)

    # PTAT PAIR
    # xqa at the upper left, diode-connected inside its own cell; the eight others in the other places.
    centres_x = [-105.35, -98.65, -91.95]
    rows_y = [-23.0, -30.11, -37.22]
    for row, y in enumerate(rows_y):
        for column, x in enumerate(centres_x):
            d.place(devices["npn"], x, y)
            d.metal(1, x - 0.4, y - 2.95, x + 0.4, y - 1.1)
            if row == 0 and column == 0:
                d.metal(1, x + 0.6, y - 1.26, x + 0.9, y + 1.25)
                d.metal(1, x - 0.2, y + 1.0, x + 0.9, y + 1.26)
                continue
            d.metal(1, x - 0.4, y + 1.1, x + 0.4, y + 2.7)
        first = 1 if row == 0 else 0
        d.metal(2, centres_x[first] - 0.3, y - 0.3, -87.7, y + 0.3)
        d.metal(1, -109.5, y - 2.95, centres_x[-1] + 0.5, y - 2.65)
        d.metal(1, centres_x[first] - 0.9, y + 2.4, centres_x[-1] + 0.9, y + 3.0)
        d.cut(1, -109.3, y - 2.8)
        d.via(-99.2 if first else -105.9, y + 2.7, 1, 3)
    d.metal(2, -109.5, rows_y[-1] - 3.0, -109.1, -21.8)
    d.wire(3, [(-105.9, rows_y[-1] + 2.7), (-105.9, -19.7)], 0.4)
    d.wire(3, [(PG_X, -0.66), (PG_X, -19.7), (-99.2, -19.7), (-99.2, rows_y[0] + 2.7)], 0.4)
    d.wire(4, [(PA_X, -17.5), (PG_X, -17.5), (PG_X, -22.0)], 0.4)
    d.via(PG_X, -22.0, 2, 4)

    # xqa's emitter to vss, the others' emitters through rp
    d.wire(2, [(centres_x[0], rows_y[0]), (centres_x[0] - 1.6, rows_y[0]), (centres_x[0] - 1.6, -16.5)], 0.4)
    d.cut(1, centres_x[0] - 1.6, -16.5)
    d.metal(2, -88.3, rows_y[-1] - 0.3, -87.7, rows_y[0] + 0.3)
    rp_low, rp_high = resistor(d, devices["rp"], -86.5, -40.2)
    d.wire(2, [(-88.0, rp_high[1]), (rp_high[0], rp_high[1])], 0.4)
    d.cut(1, rp_high[0], rp_high[1])
    d.metal(1, rp_low[0] - 0.3, -42.5, rp_low[0] + 0.3, rp_low[1])

    # start-up resistor from pg to vss, up the left edge
    st_low, st_high = resistor(d, devices["rst"], -112.0, -41.5)
    d.metal(1, st_high[0] - 0.2, st_high[1] - 0.15, PG_X + 0.15, -0.6)
    d.metal(1, st_low[0] - 0.2, -42.5, st_low[0] + 0.2, st_low[1])
    return pins


# BLOCK

def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "lo_driver.gds"
    devices = driver_devices()
    side, pins = draw_side(devices)
    top = Drawing("lo_driver")
    top.cell.add(gdstk.Reference(side.cell, (0, 0)))
    top.cell.add(gdstk.Reference(side.cell, (0, 0), x_reflection=True))
    draw_band(top, devices, pins)
    bias = draw_bias(top, devices)

    top.label("out_p", 7, *pins["out"])
    top.label("out_n", 7, pins["out"][0], -pins["out"][1])
    top.label("lo_p", 2, *pins["lo"])
    top.label("lo_n", 2, pins["lo"][0], -pins["lo"][1])
    for name in ("vbb", "vbn", "en", "vss"):
        top.label(name, 3, *bias[name])
    top.label("vdd", 2, *bias["vdd"])
    top.label("vcc", 3, VCC_X, 0.0)
    write(top.cell, target)


if __name__ == "__main__":
    main()
