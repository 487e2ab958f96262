import sys
from pathlib import Path

import gdstk

from kit import CONT, POLY, ROOT, Drawing, kit_devices, write

NWELL = (31, 0)


def mirror_devices():
    variants = {
        "unit": ("nmos", {"w": "2u", "l": "4u", "ng": "1"}),
        "switch_n": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
        "pass_n": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
        "inverter_p": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
        "rail_tap": ("ptap1", {"w": "0.5u", "l": "44.5u"}),
        "well_tap": ("ntap1", {"w": "1u", "l": "1u"}),
    }
    return kit_devices(variants)


# ARRAY PATTERN
# Active units, top row first: R is the iref diode (xref), B the base leg, 0 to 3 the bit legs.
# Units come in pairs about the centre unit, and the groups are spread so that their second moments
# match the array's as well. The two orientations of row sit at different heights, which moves a
# group's centroid off the centre by at most 0.07 um up or down. A ring of dummies surrounds it.
PATTERN = [
    "B31BBB3",
    "B3RB23B",
    "2RBBR02",
    "B323BRB",
    "B23BBRB",
    "3BBB231",
    "BB331B3",
    "RBB0BBR",
    "3B133BB",
    "132BBB3",
    "BRBB32B",
    "BRB323B",
    "20RBBR2",
    "B32BR3B",
    "3BBB13B",
]
GATE = {"R": "bias", "B": "bias", "0": "gate0", "1": "gate1", "2": "gate2", "3": "gate3"}
DRAIN = {"R": "ref_drain", "B": "out", "0": "out", "1": "out", "2": "out", "3": "out"}

# FLOORPLAN
# Rows alternate in orientation, so two rows share a gate channel between them and a vss rail with
# substrate ties outside them. Gate lines run on Metal2 along the channels and drain lines on Metal2
# over the rows; Metal3 spines at the sides join them across rows.
COLUMNS, ROWS = 9, 17
PITCH_X, PAIR_PITCH = 5.0, 8.0
ARRAY_X = 14.2                      # left edge of the dummy column's Activ
UNIT_W, UNIT_H = 4.68, 2.0          # unit Activ
SOURCE_X, DRAIN_X = 0.15, 4.53      # contact columns within the unit
POLY_X = (0.34, 4.34)
STUB_X = {"up": 1.34, "down": 3.34}  # gate stubs of the two orientations, clear of each other
CHANNEL = {"bias": 3.0, "gate0": 3.5, "gate1": 4.0, "gate2": 4.5, "gate3": 5.0}  # above the pair's rail
DRAIN_TRACK = {"ref_drain": 0.5, "out": 1.5}  # above the unit's Activ bottom
GATE_SPINE = {"bias": -5.3, "gate0": -4.4, "gate1": -3.5, "gate2": -2.6, "gate3": -1.7}  # from ARRAY_X
RIGHT_X = ARRAY_X + (COLUMNS - 1) * PITCH_X + UNIT_W
VSS_SPINE = (ARRAY_X - 0.8, RIGHT_X + 0.8)
DRAIN_SPINE = {"ref_drain": RIGHT_X + 1.7, "out": RIGHT_X + 2.6}
SPINE_W, TRACK_W = 0.4, 0.24
VSS_RAIL_Y, VDD_RAIL_Y, EDGE_RAIL_W = -3.9, 65.4, 0.8
BIT_PAIR = [2, 3, 4, 5]             # pair whose rail each bit's switches sit on


def row_bottom(row):
    """Bottom of a row's Activ; odd rows face up with their rail below, even rows face down."""
    pair, upper = divmod(row - 1, 2)
    return pair * PAIR_PITCH + (0.75 if not upper else 5.25) if row > 0 else -2.75


def unit_kind(row, column):
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return None
    return PATTERN[ROWS - 2 - row][column - 1]


# UNITS

def draw_unit(d, device, x, row, kind):
    """One unit with its gate strap toward the channel; a dummy has gate, drain and source on the rail."""
    bottom = row_bottom(row)
    top = bottom + UNIT_H
    up = row % 2 == 1
    if up:
        d.place(device, x, bottom)
        strap, rail = top + 0.34, bottom - 0.75
    else:
        d.cell.add(gdstk.Reference(device, (x, top), x_reflection=True))
        strap, rail = bottom - 0.34, top + 0.75
    stub = x + STUB_X["up" if up else "down"]

    # gate strap beyond the Activ, two contacts under a Metal1 pad
    d.box(POLY, x + POLY_X[0], strap + (0.17 if up else -0.17), x + POLY_X[1], top if up else bottom)
    for offset in (-0.17, 0.17):
        d.square(CONT, stub + offset, strap, 0.16)
    d.metal(1, stub - 0.3, strap - 0.155, stub + 0.3, strap + 0.155)

    # source to the rail
    d.metal(1, x + SOURCE_X - 0.08, rail, x + SOURCE_X + 0.08, bottom if up else top)
    if kind is None:
        d.metal(1, x + DRAIN_X - 0.08, rail, x + DRAIN_X + 0.08, strap)
        d.metal(1, stub - 0.3, strap - 0.155, x + DRAIN_X + 0.08, strap + 0.155)
        return

    # drain up to its track, gate stub to its channel line
    track = bottom + DRAIN_TRACK[DRAIN[kind]]
    d.metal(1, x + DRAIN_X - 0.15, track - 0.195, x + DRAIN_X + 0.15, track + 0.195)
    d.cut(1, x + DRAIN_X, track)
    pair = (row - 1) // 2
    line = pair * PAIR_PITCH + CHANNEL[GATE[kind]]
    d.metal(1, stub - 0.15, min(strap, line - 0.2), stub + 0.15, max(strap, line + 0.2))
    d.cut(1, stub, line)


def draw_array(d, devices):
    gate_reach, drain_reach = {}, {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            kind = unit_kind(row, column)
            x = ARRAY_X + column * PITCH_X
            draw_unit(d, devices["unit"], x, row, kind)
            if kind is None:
                continue
            pair = (row - 1) // 2
            gate_reach.setdefault((pair, GATE[kind]), []).append(x + STUB_X["up" if row % 2 else "down"])
            drain_reach.setdefault((row, DRAIN[kind]), []).append(x + DRAIN_X)

    # gate lines from the left spines, drain lines to the right spines
    for (pair, net), stubs in gate_reach.items():
        y = pair * PAIR_PITCH + CHANNEL[net]
        d.metal(2, ARRAY_X + GATE_SPINE[net] - 0.2, y - TRACK_W / 2, max(stubs) + 0.2, y + TRACK_W / 2)
        d.cut(2, ARRAY_X + GATE_SPINE[net], y)
    for (row, net), drains in drain_reach.items():
        y = row_bottom(row) + DRAIN_TRACK[net]
        d.metal(2, min(drains) - 0.2, y - 0.15, DRAIN_SPINE[net] + 0.2, y + 0.15)
        d.cut(2, DRAIN_SPINE[net], y)

    # vss rails with substrate ties, down to the spines at both sides
    for pair in range(ROWS // 2 + 1):
        y = pair * PAIR_PITCH
        left = 3.9 if pair in BIT_PAIR else VSS_SPINE[0] - 0.2
        d.metal(1, left, y - 0.25, VSS_SPINE[1] + 0.2, y + 0.25)
        d.place(devices["rail_tap"], ARRAY_X - 0.1, y + 0.25, rotation=-90)
        for x in VSS_SPINE:
            d.via(x, y, 1, 3)

    # spines
    top_line = (ROWS // 2 - 1) * PAIR_PITCH + CHANNEL["gate3"]
    for net, offset in GATE_SPINE.items():
        d.metal(3, ARRAY_X + offset - SPINE_W / 2, CHANNEL["bias"] - 0.3, ARRAY_X + offset + SPINE_W / 2, top_line + 0.3)
    for net, x in DRAIN_SPINE.items():
        d.metal(3, x - SPINE_W / 2, row_bottom(1) + 0.2, x + SPINE_W / 2, row_bottom(ROWS - 2) + 2.0)
    for x in VSS_SPINE:
        d.metal(3, x - SPINE_W / 2, VSS_RAIL_Y, x + SPINE_W / 2, (ROWS // 2) * PAIR_PITCH + 0.2)


# SWITCH STRIP
# Left of the spines, one row of switches a bit on the rail of its pair: the inverter (PMOS in one
# well along the strip), the off device and the pass device. The code input enters on Metal2 at the
# left edge.

INVERTER_P_X, INVERTER_N_X, OFF_X, PASS_X = 1.9, 4.0, 5.6, 7.2
VDD_SPINE_X = 0.5


def small(d, device, x, top, width):
    """A minimum device with its Activ top at top and its gate contact left of the Activ; returns the pad."""
    d.place(device, x, top - width)
    d.box(POLY, x - 0.45, top + 0.17, x + 0.47, top + 0.51)
    d.square(CONT, x - 0.3, top + 0.34, 0.16)
    d.metal(1, x - 0.45, top + 0.185, x - 0.15, top + 0.495)
    return x - 0.3, top + 0.34


def draw_bit(d, devices, bit, top):
    inverter_p = small(d, devices["inverter_p"], INVERTER_P_X, top, 0.5)
    inverter_n = small(d, devices["switch_n"], INVERTER_N_X, top, 0.3)
    small(d, devices["switch_n"], OFF_X, top, 0.3)
    pass_gate = small(d, devices["pass_n"], PASS_X, top, 0.5)
    rail = top - 1.6

    # code along the top of the row to the three gates it drives
    d.metal(2, 0.0, top + 0.21, pass_gate[0] + 0.15, top + 0.47)
    for x, y in (inverter_p, inverter_n, pass_gate):
        d.cut(1, x, y)
    d.label(f"code{bit}", 2, 0.1, top + 0.34)

    # code_b from both inverter drains to the off gate
    for x in (INVERTER_P_X, INVERTER_N_X):
        d.metal(1, x + 0.51, top - 0.395, x + 0.81, top - 0.005)
        d.cut(1, x + 0.66, top - 0.2)
    d.metal(2, INVERTER_P_X + 0.51, top - 0.33, INVERTER_N_X + 0.81, top - 0.07)
    d.label(f"code{bit}_b", 2, INVERTER_P_X + 1.5, top - 0.2)
    d.metal(1, INVERTER_N_X + 0.58, top - 0.1, INVERTER_N_X + 0.74, top + 0.495)
    d.metal(1, INVERTER_N_X + 0.58, top + 0.185, OFF_X - 0.15, top + 0.495)

    # PMOS source and well tap to the vdd spine
    d.metal(1, INVERTER_P_X + 0.07, top - 2.37, INVERTER_P_X + 0.23, top - 0.5)
    d.place(devices["well_tap"], INVERTER_P_X - 0.3, top - 2.45)
    d.metal(1, VDD_SPINE_X - 0.2, top - 1.15, INVERTER_P_X + 0.23, top - 0.85)
    d.via(VDD_SPINE_X, top - 1.0, 1, 3)

    # NMOS sources down to the pair's vss rail
    for x, width in ((INVERTER_N_X, 0.3), (OFF_X, 0.3)):
        d.metal(1, x + 0.07, rail, x + 0.23, top - width)

    # gate line from the off drain and pass source to its spine
    net = f"gate{bit}"
    d.metal(1, OFF_X + 0.58, top - 0.33, PASS_X + 0.3, top - 0.03)
    d.cut(1, PASS_X + 0.15, top - 0.18)
    d.metal(2, PASS_X, top - 0.31, ARRAY_X + GATE_SPINE[net] + 0.2, top - 0.05)
    d.cut(2, ARRAY_X + GATE_SPINE[net], top - 0.18)

    # bias from the pass drain to its spine
    d.metal(1, PASS_X + 0.58, top - 1.1, PASS_X + 0.74, top - 0.5)
    d.metal(1, PASS_X + 0.51, top - 1.1, PASS_X + 0.81, top - 0.8)
    d.cut(1, PASS_X + 0.66, top - 0.95)
    d.metal(2, PASS_X + 0.51, top - 1.08, ARRAY_X + GATE_SPINE["bias"] + 0.2, top - 0.82)
    d.cut(2, ARRAY_X + GATE_SPINE["bias"], top - 0.95)


def draw_strip(d, devices):
    tops = [pair * PAIR_PITCH + 1.6 for pair in BIT_PAIR]
    for bit, top in enumerate(tops):
        draw_bit(d, devices, bit, top)
    d.box(NWELL, 1.0, tops[0] - 2.7, 3.1, tops[-1] + 0.35)
    d.metal(3, VDD_SPINE_X - SPINE_W / 2, tops[0] - 1.2, VDD_SPINE_X + SPINE_W / 2, VDD_RAIL_Y)


# BLOCK

def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "code_mirror.gds"
    devices = mirror_devices()
    d = Drawing("code_mirror")
    draw_array(d, devices)
    draw_strip(d, devices)

    # rails along the bottom and top edges
    right = DRAIN_SPINE["out"] + SPINE_W / 2
    d.metal(3, 0.0, VSS_RAIL_Y - EDGE_RAIL_W / 2, right, VSS_RAIL_Y + EDGE_RAIL_W / 2)
    d.metal(3, 0.0, VDD_RAIL_Y - EDGE_RAIL_W / 2, right, VDD_RAIL_Y + EDGE_RAIL_W / 2)
    d.label("vss", 3, 1.0, VSS_RAIL_Y)
    d.label("vdd", 3, 1.0, VDD_RAIL_Y)

    middle = 4 * PAIR_PITCH
    for net in ("bias", "gate0", "gate1", "gate2", "gate3"):
        d.label(net, 3, ARRAY_X + GATE_SPINE[net], middle)
    for net, x in DRAIN_SPINE.items():
        d.label(net, 3, x, middle)
    write(d.cell, target)


if __name__ == "__main__":
    main()
