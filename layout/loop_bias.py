import sys
from pathlib import Path

from kit import CONT, POLY, ROOT, Drawing, extent, kit_devices, snap, write

NWELL = (31, 0)
PSD = (14, 0)
SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21}
WIRE = 0.3


def bias_devices():
    variants = {
        "unit_n": ("nmos", {"w": "2u", "l": "4u", "ng": "1"}),
        "cascode_n": ("nmos", {"w": "16u", "l": "2u", "ng": "1"}),
        "follower_n": ("nmos", {"w": "8u", "l": "2u", "ng": "1"}),
        "foot_n": ("nmos", {"w": "64u", "l": "0.13u", "ng": "16"}),
        "min_n": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
        "pass_n": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
        "clamp_n": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
        "start_n": ("nmos", {"w": "0.5u", "l": "1u", "ng": "1"}),
        "mirror_p": ("pmos", {"w": "16u", "l": "4u", "ng": "1"}),
        "shunt_p": ("pmos", {"w": "80u", "l": "0.5u", "ng": "4"}),
        "fast_p": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
        "off_p": ("pmos", {"w": "0.5u", "l": "0.5u", "ng": "1"}),
        "unit_r": ("rppd", {"w": "1u", "l": "5.6u", "b": "0"}),
        "vcm_cap": ("cmim", {"w": "40u", "l": "40u"}),
        "fvf_cap": ("cmim", {"w": "26u", "l": "26u"}),
        "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
        "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    }
    return kit_devices(variants)


# NET-AWARE DRAWING
# Every wire is drawn with its net, so that shorts and tight spaces between nets on one metal are
# reported here before DRC and LVS run on the whole block.

class Board(Drawing):
    def __init__(self, name):
        super().__init__(name)
        self.shapes = []
        self.tracks = {}

    def put(self, net, level, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.metal(level, x0, y0, x1, y1)
        self.shapes.append((net, level, snap(x0), snap(y0), snap(x1), snap(y1)))

    def line(self, net, level, points, width=WIRE):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.put(net, level, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def stack(self, net, x, y, low, high):
        """Cuts from metal low to metal high, with the landings of Drawing.via."""
        for level in range(low, high + 1):
            needs = [0.2 if level < 6 else 1.64, 0.39]
            if level > low:
                needs.append({5: 1.26, 6: 1.64}.get(level, 0.39))
            if level < high:
                needs.append({5: 0.62, 6: 1.64}.get(level, 0.39))
            half = max(needs) / 2
            self.put(net, level, x - half, y - half, x + half, y + half)
        for level in range(low, high):
            self.cut(level, x, y)

    def column_via(self, net, x, y):
        """Via1 on a contact column, with a landing narrow enough for columns 0.51 um apart."""
        self.put(net, 1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        self.put(net, 2, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        self.cut(1, x, y)

    def check(self):
        found = []
        by_level = {}
        for shape in self.shapes:
            by_level.setdefault(shape[1], []).append(shape)
        for level, shapes in by_level.items():
            gap = SPACE.get(level, 0.6)
            for index, a in enumerate(shapes):
                for b in shapes[index + 1:]:
                    if a[0] == b[0]:
                        continue
                    dx = max(a[2] - b[4], b[2] - a[4])
                    dy = max(a[3] - b[5], b[3] - a[5])
                    apart = (dx * dx + dy * dy) ** 0.5 if dx > 0 and dy > 0 else max(dx, dy)
                    if apart < gap - 1e-6:
                        found.append(f"M{level} {a[0]} {a[2:]} against {b[0]} {b[2:]}")
        return found


class Mos:
    """A MOS PCell placed by the lower left corner of its Activ, with its contact columns known."""

    def __init__(self, board, device, x, y):
        x0, y0, x1, y1 = extent(device, 1)
        self.width, self.height = x1 - x0, y1 - y0
        board.place(device, x - x0, y - y0)
        self.x, self.y, self.top = x, y, y + self.height
        boxes = [p.bounding_box() for p in device.get_polygons(layer=8, datatype=0)]
        self.columns = sorted({round(x - x0 + (b[0][0] + b[1][0]) / 2, 3) for b in boxes if b[1][1] - b[0][1] > self.height - 0.01})
        fingers = [p.bounding_box() for p in device.get_polygons(layer=5, datatype=0)]
        self.fingers = sorted({(round(x - x0 + f[0][0], 3), round(x - x0 + f[1][0], 3)) for f in fingers})
        self.poly = (self.fingers[0][0], self.fingers[-1][1])

    def record(self, board, nets):
        """Columns as Metal1 of their nets, for the check."""
        for centre, net in zip(self.columns, nets):
            board.shapes.append((net, 1, snap(centre - 0.08), snap(self.y), snap(centre + 0.08), snap(self.top)))


def gate_strap(board, net, devices, side, contact_x):
    """One poly band across the gates of devices in a row, contacted at contact_x, returns the contact."""
    first, last = devices[0], devices[-1]
    if side == "top":
        top = max(device.top for device in devices)
        y0, y1 = top + 0.17, top + 0.51
    else:
        bottom = min(device.y for device in devices)
        y0, y1 = bottom - 0.51, bottom - 0.17
    left = min(first.poly[0], contact_x - 0.15)
    right = max(last.poly[1], contact_x + 0.15)
    board.box(POLY, left, y0, right, y1)
    for device in devices:
        edge = device.top if side == "top" else device.y
        for left_edge, right_edge in device.fingers:
            board.box(POLY, left_edge, min(y0, edge), right_edge, max(y1, edge))
    y = (y0 + y1) / 2
    board.square(CONT, contact_x, y, 0.16)
    board.put(net, 1, contact_x - 0.15, y0 + 0.015, contact_x + 0.15, y1 - 0.015)
    return contact_x, y


# FLOORPLAN
# From the bottom: the vss rail, the 2u/4u NMOS array, the rppd row, channel RN, the NMOS row, channel PN,
# the PMOS row and the vdd rail. The capacitors fill the right-hand column with the shunt beside the
# smaller one. Channels carry one Metal4 track a net. Devices reach them on Metal2, and nets that
# cross a row do so on Metal3.

ARRAY_X, ARRAY_PITCH, ARRAY_Y, ARRAY_ROW = 3.4, 5.0, 2.2, 3.6
ARRAY_ROWS = [("vrt", "iref"), ("pfeed", "copy_gate"), ("ibias", "iref"), ("vrt", "iref")]  # drain, gate
STRING_X, STRING_PITCH, STRING_Y = 3.6, 1.9, 17.2
RN_TRACKS = ["vrt_ref", "vcm", "vrb", "vrb_copy", "cb_foot", "ref_drain", "copy_gate", "pfeed", "vrt"]
RN_Y = 24.2
VSS_STRAP_Y = 33.9
N_Y = 34.8
PN_TRACKS = ["vc", "en", "iref", "vgate", "vcm_top", "vcas", "en_b", "fvf_gate", "fvf_drain", "pmirror", "pfeed", "cb_foot"]
PN_Y = 52.2
P_Y = 62.2
VDD_Y = 79.4
TRACK_PITCH = 0.8
SPINE = {"iref": 1.6, "copy_gate": 2.4, "vrt": 64.6, "pfeed": 65.4, "ibias": 66.2}
CAP_X = 67.6
LINK_X = {"cb_foot": 54.0}


def track_y(channel, net):
    names, base = (RN_TRACKS, RN_Y) if channel == "rn" else (PN_TRACKS, PN_Y)
    return base + TRACK_PITCH * names.index(net)


def drop(board, net, channel, x, y, from_column=True):
    """A Metal2 line from a terminal at (x, y) to the net's track."""
    if from_column:
        board.column_via(net, x, y)
    board.line(net, 2, [(x, y), (x, track_y(channel, net))])
    board.tracks.setdefault((channel, net), []).append((x, 2))


def rise(board, net, x, y0, y1):
    board.line(net, 3, [(x, y0), (x, y1)])


def draw(devices):
    b = Board("loop_bias")
    width = CAP_X + 41.2

    # RAILS
    b.put("vss", 1, 0.0, 0.0, width, 1.0)
    b.put("vss", 1, 0.0, 0.0, 0.8, VSS_STRAP_Y + 0.5)
    b.put("vss", 1, 0.0, VSS_STRAP_Y - 0.5, 56.0, VSS_STRAP_Y + 0.5)
    b.put("vdd", 1, 0.0, VDD_Y - 0.6, width, VDD_Y + 0.6)
    for x in [2.0 + 4.0 * i for i in range(16)]:
        b.place(devices["ptap"], x, 0.0)
    for y in (5.0, 10.0, 15.0, 20.0, 25.0, 30.0):
        b.place(devices["ptap"], 0.0, y)
    for x in [2.0, 9.6, 17.0, 28.0, 39.0, 53.0]:
        b.place(devices["ptap"], x, VSS_STRAP_Y - 0.5)

    # 2U/4U ARRAY
    # Rows by net, the two sink rows outside the copy and the op-amp bias. The op-amp row's last place
    # holds a dummy tied to vss.
    for row, (drain, gate) in enumerate(ARRAY_ROWS):
        y = ARRAY_Y + ARRAY_ROW * row
        count = 11 if drain == "ibias" else 12
        units = [Mos(b, devices["unit_n"], ARRAY_X + ARRAY_PITCH * i, y) for i in range(12)]
        for unit in units[:count]:
            unit.record(b, ["vss", drain])
        contact = gate_strap(b, gate, units[:count], "top", ARRAY_X - 0.3)
        b.put(gate, 1, SPINE[gate], contact[1] - 0.15, contact[0], contact[1] + 0.15)
        b.stack(gate, SPINE[gate], contact[1], 1, 3)
        b.put("vss", 1, 0.0, y - 0.75, units[-1].columns[-1] + 0.08, y - 0.45)
        for unit in units[:count]:
            b.put("vss", 1, unit.columns[0] - 0.08, y - 0.6, unit.columns[0] + 0.08, y)
            b.column_via(drain, unit.columns[1], y + 1.0)
        b.put(drain, 2, units[0].columns[1], y + 0.85, SPINE[drain], y + 1.15)
        b.stack(drain, SPINE[drain], y + 1.0, 2, 3)
        if count == 11:
            dummy = units[-1]
            dummy.record(b, ["vss", "vss"])
            tie = gate_strap(b, "vss", [dummy], "top", dummy.x + dummy.width + 0.3)
            b.put("vss", 1, tie[0] - 0.15, y - 0.75, tie[0] + 0.15, tie[1])
            for column in dummy.columns:
                b.put("vss", 1, column - 0.08, y - 0.6, column + 0.08, y)
            b.put("vss", 1, dummy.columns[-1], y - 0.75, tie[0] + 0.15, y - 0.45)
    top_row = ARRAY_Y + ARRAY_ROW * 3
    rise(b, "iref", SPINE["iref"], ARRAY_Y + 2.34, track_y("pn", "iref"))
    b.tracks.setdefault(("pn", "iref"), []).append((SPINE["iref"], 3))
    rise(b, "copy_gate", SPINE["copy_gate"], ARRAY_Y + ARRAY_ROW + 2.34, track_y("rn", "copy_gate"))
    b.tracks.setdefault(("rn", "copy_gate"), []).append((SPINE["copy_gate"], 3))
    rise(b, "vrt", SPINE["vrt"], ARRAY_Y + 1.0, 69.0)
    b.tracks.setdefault(("rn", "vrt"), []).append((SPINE["vrt"], 3))
    rise(b, "pfeed", SPINE["pfeed"], ARRAY_Y + ARRAY_ROW + 1.0, track_y("pn", "pfeed"))
    for channel in ("rn", "pn"):
        b.tracks.setdefault((channel, "pfeed"), []).append((SPINE["pfeed"], 3))
    rise(b, "ibias", SPINE["ibias"], 0.3, ARRAY_Y + 2 * ARRAY_ROW + 1.0)
    assert top_row + 2.51 < STRING_Y - 0.43

    # RPPD ROW
    # One row of 32 units: a dummy, the VRT string from its vss end, the VCM string from its vss end, the
    # cascode-gate string from vrb_copy, and a dummy. Each string runs up and down the row, so every
    # joint is a Metal1 bar between two heads at one height.
    heads = []
    for k in range(32):
        x = STRING_X + STRING_PITCH * k
        b.place(devices["unit_r"], x, STRING_Y)
        heads.append({"low": (x + 0.5, STRING_Y - 0.28), "high": (x + 0.5, STRING_Y + 5.88)})
    strings = [(1, ["vss"] + [f"rt{i}" for i in range(1, 13)] + ["vrt_ref"]),
               (14, ["vss"] + [f"cm{i}" for i in range(1, 4)] + ["cm4", "cm5", "cm6", "vrb", "cm8", "cm9", "vcm"]),
               (24, ["vrb_copy"] + [f"cb{i}" for i in range(6, 0, -1)] + ["cb_foot"])]
    node_at = {}
    for start, nodes in strings:
        for index, net in enumerate(nodes):
            end = "low" if index % 2 == 0 else "high"
            ks = [k for k in (start + index - 1, start + index) if start <= k < start + len(nodes) - 1]
            node_at[net] = (ks, end)
            for k in ks:
                hx, hy = heads[k][end]
                b.shapes.append((net, 1, snap(hx - 0.48), snap(hy - 0.15), snap(hx + 0.48), snap(hy + 0.15)))
            if len(ks) == 2:
                (xa, ya), (xb, _) = heads[ks[0]][end], heads[ks[1]][end]
                b.put(net, 1, xa, ya - 0.15, xb, ya + 0.15)
    for k in (0, 31):
        for end in ("low", "high"):
            hx, hy = heads[k][end]
            b.shapes.append(("vss", 1, snap(hx - 0.48), snap(hy - 0.15), snap(hx + 0.48), snap(hy + 0.15)))

    # dummies and string feet to vss: the left ones along Metal1 to the spine, the others down on Metal3
    low_y, high_y = heads[0]["low"][1], heads[0]["high"][1]
    b.put("vss", 1, 0.0, low_y - 0.15, heads[1]["low"][0], low_y + 0.15)
    b.put("vss", 1, 2.95, low_y - 0.15, 3.25, high_y + 0.15)
    b.put("vss", 1, 2.95, high_y - 0.15, heads[0]["high"][0], high_y + 0.15)
    right = heads[31]
    b.put("vss", 1, right["low"][0], low_y - 0.15, right["low"][0] + 1.0, low_y + 0.15)
    b.put("vss", 1, right["low"][0] + 0.7, low_y - 0.15, right["low"][0] + 1.0, high_y + 0.15)
    b.put("vss", 1, right["high"][0], high_y - 0.15, right["low"][0] + 1.0, high_y + 0.15)
    for hx, hy in (heads[14]["low"], right["low"]):
        b.stack("vss", hx, hy, 1, 3)
        rise(b, "vss", hx, 0.5, hy)
        b.stack("vss", hx, 0.5, 1, 3)

    # taps up to channel RN
    for net in ("vrt_ref", "vrb", "vcm", "vrb_copy", "cb_foot"):
        ks, end = node_at[net]
        hx, hy = heads[ks[-1] if net != "vrb" else ks[0]][end]
        drop(b, net, "rn", hx, hy)

    # NMOS ROW
    # Small devices at the left on the vss strap, then the string foot, the 16u/2u cascodes and the
    # 8u/2u devices. Gates are strapped on top, drains go up to channel PN and sources down to RN.
    def small(name, x, nets):
        device = Mos(b, devices[name], x, N_Y)
        device.record(b, nets)
        return device

    inv_n = small("min_n", 3.4, ["vss", "en_b"])
    copy_pass = small("pass_n", 5.2, ["copy_gate", "iref"])
    clamp = small("clamp_n", 7.6, ["vss", "vc"])
    copy_off = small("min_n", 9.4, ["vss", "copy_gate"])
    vgate_off = small("min_n", 11.2, ["vss", "vgate"])
    vcm_top_off = small("min_n", 13.0, ["vss", "vcm_top"])
    start = small("start_n", 15.4, ["vdd", "vcas"])
    contact = gate_strap(b, "en", [inv_n, copy_pass], "top", 3.1)
    drop(b, "en", "pn", *contact, from_column=False)
    b.cut(1, *contact)
    contact = gate_strap(b, "en_b", [clamp, copy_off, vgate_off, vcm_top_off], "top", 7.3)
    drop(b, "en_b", "pn", *contact, from_column=False)
    b.cut(1, *contact)
    contact = gate_strap(b, "iref", [start], "top", 15.1)
    drop(b, "iref", "pn", *contact, from_column=False)
    b.cut(1, *contact)
    for device in (inv_n, clamp, copy_off, vgate_off, vcm_top_off):
        c = device.columns[0]
        b.put("vss", 1, c - 0.08, VSS_STRAP_Y, c + 0.08, N_Y)
    mid = N_Y + 0.15
    for device, net in ((inv_n, "en_b"), (copy_pass, "iref"), (clamp, "vc"), (vgate_off, "vgate"), (vcm_top_off, "vcm_top")):
        drop(b, net, "pn", device.columns[1], device.top - 0.16)
    drop(b, "copy_gate", "rn", copy_pass.columns[0], mid)
    drop(b, "copy_gate", "rn", copy_off.columns[1], mid)
    drop(b, "vcas", "pn", start.columns[1], start.top - 0.16)
    b.put("vdd", 1, 14.3, mid - 0.15, start.columns[0] + 0.08, mid + 0.15)
    b.stack("vdd", 14.5, mid, 1, 3)
    rise(b, "vdd", 14.5, mid, VDD_Y)
    b.stack("vdd", 14.5, VDD_Y, 1, 3)

    # string foot: sources down to the strap, drains on a Metal2 bar
    foot = Mos(b, devices["foot_n"], 18.6, N_Y)
    foot.record(b, ["vss" if i % 2 == 0 else "cb_foot" for i in range(len(foot.columns))])
    for c in foot.columns[0::2]:
        b.put("vss", 1, c - 0.08, VSS_STRAP_Y, c + 0.08, N_Y)
    bar_y = N_Y + foot.height / 2
    for c in foot.columns[1::2]:
        b.column_via("cb_foot", c, bar_y)
    b.put("cb_foot", 2, foot.columns[1] - 0.15, bar_y - 0.2, foot.columns[-2] + 0.15, bar_y + 0.2)
    drop(b, "cb_foot", "rn", foot.columns[-2], bar_y, from_column=False)
    contact = gate_strap(b, "vgate", [foot], "top", 18.3)
    drop(b, "vgate", "pn", *contact, from_column=False)
    b.cut(1, *contact)

    # cascodes, all three gates on vcas
    cascodes = [Mos(b, devices["cascode_n"], x, N_Y) for x in (29.0, 32.4, 35.8)]
    for device, (source, drain) in zip(cascodes, (("ref_drain", "iref"), ("pfeed", "pmirror"), ("vrb_copy", "vcas"))):
        device.record(b, [source, drain])
        drop(b, source, "rn", device.columns[0], N_Y + 0.3)
        drop(b, drain, "pn", device.columns[1], device.top - 0.3)
    contact = gate_strap(b, "vcas", cascodes, "top", 28.7)
    drop(b, "vcas", "pn", *contact, from_column=False)
    b.cut(1, *contact)

    # 8u/2u devices: the vcm dummy, then the followers either side of the VRT diode
    eight_y = N_Y + 16.0 - 8.0
    dummy, follower_a, diode, follower_b = [Mos(b, devices["follower_n"], x, eight_y) for x in (40.0, 43.4, 46.8, 50.2)]
    for device, (source, drain) in zip((dummy, follower_a, diode, follower_b),
                                       (("vcm", "vcm_top"), ("vrt", "fvf_drain"), ("vrt_ref", "vgate"), ("vrt", "fvf_drain"))):
        device.record(b, [source, drain])
        drop(b, source, "rn", device.columns[0], eight_y + 0.3)
        drop(b, drain, "pn", device.columns[1], device.top - 0.3)
    contact = gate_strap(b, "vcm_top", [dummy], "top", 39.7)
    drop(b, "vcm_top", "pn", *contact, from_column=False)
    b.cut(1, *contact)
    contact = gate_strap(b, "vgate", [follower_a, diode, follower_b], "top", 43.1)
    drop(b, "vgate", "pn", *contact, from_column=False)
    b.cut(1, *contact)

    # PMOS ROW
    # The six 16u/4u mirror units in one row on one gate strap, the diode in the third place. The
    # pull-ups, all gated by en, sit at the top right of the row against the rail.
    mirror_nets = ["fvf_drain", "vcm_top", "pmirror", "vgate", "vcas", "fvf_drain"]
    mirrors = [Mos(b, devices["mirror_p"], 3.4 + 5.2 * k, P_Y) for k in range(6)]
    for device, net in zip(mirrors, mirror_nets):
        device.record(b, ["vdd", net])
        c = device.columns[0]
        b.put("vdd", 1, c - 0.08, device.top, c + 0.08, VDD_Y)
        drop(b, net, "pn", device.columns[1], P_Y + 0.3)
    b.box(PSD, mirrors[0].x - 0.18, P_Y - 0.3, mirrors[-1].x + mirrors[-1].width + 0.18, mirrors[0].top + 0.3)
    contact = gate_strap(b, "pmirror", mirrors, "bottom", 3.1)
    drop(b, "pmirror", "pn", *contact, from_column=False)
    b.cut(1, *contact)

    pull_nets = ["vcas", "en_b", "cb_foot", "pfeed", "pmirror", "fvf_drain"]
    pulls = []
    x = 36.4
    for net in pull_nets:
        name = "fast_p" if net in ("vcas", "en_b") else "off_p"
        device = Mos(b, devices[name], x, VDD_Y - 1.6)
        device.record(b, ["vdd", net])
        c = device.columns[0]
        b.put("vdd", 1, c - 0.08, device.top, c + 0.08, VDD_Y)
        drop(b, net, "pn", device.columns[1], device.y + 0.16)
        pulls.append(device)
        x += device.width + 1.0
    contact = gate_strap(b, "en", pulls, "bottom", 36.1)
    drop(b, "en", "pn", *contact, from_column=False)
    b.cut(1, *contact)
    b.box(NWELL, 2.6, P_Y - 1.0, x + 0.6, VDD_Y + 0.8)
    for x in [4.0 + 6.0 * i for i in range(8)]:
        b.place(devices["ntap"], x, VDD_Y - 0.5)

    # CAPACITORS AND SHUNT
    # The VCM capacitor sits on the vss rail, its plate tied down along its lower edge. The holder's
    # capacitor and shunt share the column above it.
    b.place(devices["vcm_cap"], CAP_X + 0.6, 0.6)
    for x in (CAP_X + 3.0, CAP_X + 13.0, CAP_X + 23.0, CAP_X + 33.0):
        b.stack("vss", x, 0.3, 1, 5)
    vcm_via = (CAP_X - 1.0, track_y("rn", "vcm"))
    b.tracks.setdefault(("rn", "vcm"), []).append((vcm_via[0], 4))
    b.stack("vcm", *vcm_via, 4, 6)
    b.put("vcm", 6, vcm_via[0] - 0.82, vcm_via[1] - 0.82, CAP_X + 2.0, vcm_via[1] + 0.82)

    fvf_x, fvf_y = CAP_X + 14.6, 50.6
    b.place(devices["fvf_cap"], fvf_x, fvf_y)
    fvf_via = (CAP_X + 11.0, track_y("pn", "fvf_drain"))
    b.tracks.setdefault(("pn", "fvf_drain"), []).append((fvf_via[0], 4))
    b.stack("fvf_drain", *fvf_via, 4, 6)
    b.put("fvf_drain", 6, fvf_via[0] - 0.82, fvf_via[1] - 0.82, fvf_x + 2.0, fvf_via[1] + 0.82)

    shunt = Mos(b, devices["shunt_p"], CAP_X + 3.0, VDD_Y - 1.2 - 20.0)
    shunt.record(b, ["vdd", "vrt", "vdd", "vrt", "vdd"])
    for c in shunt.columns[0::2]:
        b.put("vdd", 1, c - 0.08, shunt.top, c + 0.08, VDD_Y)
    shunt_mid = 69.0
    for c in shunt.columns[1::2]:
        b.column_via("vrt", c, shunt_mid)
    b.put("vrt", 2, SPINE["vrt"], shunt_mid - 0.2, fvf_x - 0.3, shunt_mid + 0.2)
    b.stack("vrt", SPINE["vrt"], shunt_mid, 2, 3)
    b.stack("vrt", fvf_x - 0.3, shunt_mid, 2, 5)
    contact = gate_strap(b, "fvf_gate", [shunt], "bottom", shunt.x - 0.3)
    drop(b, "fvf_gate", "pn", *contact, from_column=False)
    b.cut(1, *contact)
    # The kit's deck grows an nBuLay 1 um inside a wide NWell, so every tie sits wholly inside that.
    b.box(NWELL, shunt.x - 2.0, shunt.y - 1.0, shunt.x + shunt.width + 3.0, VDD_Y + 0.8)
    side_tap = shunt.x + shunt.width + 0.6
    b.place(devices["ntap"], side_tap, shunt.y + 2.0)
    b.put("vdd", 1, side_tap + 0.2, shunt.y + 2.5, side_tap + 0.8, VDD_Y)
    for x in (shunt.x - 0.6, shunt.x + 4.2):
        b.place(devices["ntap"], x, VDD_Y - 0.5)

    # LINKS BETWEEN THE CHANNELS
    for net, x in LINK_X.items():
        rise(b, net, x, track_y("rn", net), track_y("pn", net))
        for channel in ("rn", "pn"):
            b.tracks.setdefault((channel, net), []).append((x, 3))

    # TRACKS
    # Stacks of one net closer than 0.8 um are bridged on Metal2 and Metal3, and share their cuts.
    ports = {"iref", "ref_drain", "en", "vc", "vcm", "vrb", "vrt", "fvf_drain", "fvf_gate"}
    for (channel, net), ends in b.tracks.items():
        y = track_y(channel, net)
        ends = sorted(ends)
        cut_x = None
        for index, (x, low) in enumerate(ends):
            if index and x - ends[index - 1][0] < 0.8:
                for level in (2, 3):
                    b.put(net, level, ends[index - 1][0], y - 0.195, x, y + 0.195)
            if low < 4 and (cut_x is None or x - cut_x > 0.5):
                b.stack(net, x, y, low, 4)
                cut_x = x
        xs = [x for x, _ in ends]
        left = 0.0 if net in ports else min(xs) - 0.2
        b.put(net, 4, left, y - 0.2, max(xs) + 0.2, y + 0.2)

    # LABELS
    labelled = set()
    for (channel, net), ends in sorted(b.tracks.items()):
        if net in labelled:
            continue
        labelled.add(net)
        x = 0.3 if net in ports else min(ends)[0]
        b.label(net, 4, x, track_y(channel, net))
    b.label("vss", 1, 0.4, 0.5)
    b.label("vdd", 1, 0.4, VDD_Y)
    b.label("ibias", 3, SPINE["ibias"], 0.6)
    return b


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "loop_bias.gds"
    board = draw(bias_devices())
    problems = board.check()
    for problem in problems:
        print(problem)
    write(board.cell, target)
    if problems:
        raise SystemExit(f"{len(problems)} spacing problems between nets")


if __name__ == "__main__":
    main()
