import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import lookup  # noqa: E402
from henqg import facts  # noqa: E402
from henqg.facts import IREF, IREF_SOURCE_OHMS, IREF_TOLERANCE, VC_HEADROOM  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "circuits" / "sizes.inc"

LOCKED = facts.corners()
CORNERS = tuple(LOCKED)
WINDOW_CORNERS = ("ss_cold", "ss_hot", "ff_cold")
VDD = {name: corner.vdd for name, corner in LOCKED.items()}
TEMP = {name: corner.temperature for name, corner in LOCKED.items()}
BAND = np.linspace(*facts.BAND, 29)
CENTRE = facts.CENTRE

# DESIGN CHOICES
R1 = 68.0  # rsil, a third of R2 so that stage 2 hardly loads stage 1
UNITS = facts.UNIT_COUNT
BASE_LEG = facts.N0
CENTRE_CODE = 7
# The replica holds the string units of iref and carries iref * ratio * (N0 + code), so
# its resistance at the centre code is REPLICA_UNITS R_unit / (ratio * (N0 + CENTRE_CODE))
# whatever iref is.
MIRROR_RATIO = facts.MIRROR
REPLICA_UNITS = facts.STRING_UNITS
GATE_OHMS = 20e3  # bootstraps the gate from 1 GHz up
FEED_OHMS = facts.FEED_OHMS
UNIT_L = 0.13
FINGERS = 2
# loop_bias string: VCM is ten rppd units carrying iref and the current of its source
# resistance, so VCM follows rppd across corners and the absolute iref, and vc with both.
STRING_UNIT_L = 5.6
VCM_UNITS = 10
VRB_UNITS = 7
# The iref pin sits at the VGS of the iref diode, from the trim's operating point at
# each corner (code 8, 10 uA). A lower pin means more current through the source resistance.
IREF_PIN = {"tt": 0.310, "ss_cold": 0.375, "ss_hot": 0.314, "ff_cold": 0.299}
# The top of the iref range is checked where vc has the least room, as the trim judges
# it: the code that the trim selects there with no mismatch and two either side under
# the trim's own ceiling. The table reads vc TABLE_VC_OFFSET under the trim's operating point at
# that current (the PMOS mirror's gain, the VRT holder's error and the replica's VDS
# are not in it), and the trim selects one code under the sizing's estimate.
HIGH_IREF_CORNERS = ("ss_cold", "ss_hot")
TRIM_CODE = {"ss_cold": 10, "ss_hot": 12}
TABLE_VC_OFFSET = 0.019
# The op-amp's output source runs in weak inversion and keeps its gain only with
# about OUTPUT_SWING_UT thermal voltages across it, so the window is the tighter of
# that and the shared vc ceiling.
OUTPUT_SWING_UT = 2.3
RN_W = 2.0  # neutralizer width, um
# Wiring from b_k to out_k of the drawn core lies across R2 like the gate bridge.
# The value is the extracted one (signoff extract signoff/ppf_core.toml ppf_core).
WIRING_BRIDGE = 2.29e-15
NEUTRALIZER_SCALE = 1.1  # from trims at ss_hot and ff_cold, see the design notes
WIDTHS = np.arange(0.60, 6.01, 0.04)  # two fingers on a 20 nm grid


def passives(corner):
    table = lookup.load("passives", corner)
    value = {name: float(column[0]) for name, column in table.items()}
    rsil_per_um = (value["rsil20"] - value["rsil10"]) / 10
    rhigh_per_um = (value["rhigh10"] - value["rhigh5"]) / 5
    # cmim: C = area * a + perimeter * p, from a 3x3 and a 6x6 plate
    per_area = (value["cmim6x6"] - 2 * value["cmim3x3"]) / 18
    per_edge = (value["cmim3x3"] - 9 * per_area) / 12
    return {
        "rsil_per_um": rsil_per_um, "rsil_ends": value["rsil10"] - 10 * rsil_per_um,
        "rhigh_per_um": rhigh_per_um, "rhigh_ends": value["rhigh5"] - 5 * rhigh_per_um,
        "rppd": value["rppd20"], "rppd_per_um": (value["rppd20"] - value["rppd10"]) / 10,
        "rppd_ends": 2 * value["rppd10"] - value["rppd20"], "rppd_unit": value["rppd10"] + (STRING_UNIT_L - 10) * (value["rppd20"] - value["rppd10"]) / 10,
        "per_area": per_area, "per_edge": per_edge,
    }


def string_current(corner, source=IREF):
    return source + (VDD[corner] - IREF_PIN[corner]) / IREF_SOURCE_OHMS


def common_mode(corner, kit, source=IREF):
    current = string_current(corner, source)
    return VCM_UNITS * kit["rppd_unit"] * current, VRB_UNITS * kit["rppd_unit"] * current


def gate_voltages(corner, conductance, width, vcm, code, centre=None):
    """vc at the centre code, by default the one nearest the predicted code, and two either side.

    conductance is the unit's at the predicted code. A code past the table's end reads inf.
    """
    centre = round(code) if centre is None else centre
    found = {}
    for step in (-2, -1, 0, 1, 2):
        try:
            found[step] = lookup.triode_vg(corner, conductance * (BASE_LEG + centre + step) / (BASE_LEG + code) / width, vcm=vcm)
        except ValueError:
            found[step] = math.inf
    return found


def square_side(capacitance, kit):
    """Side in um of a square cap_cmim of this capacitance."""
    a, p = kit["per_area"], kit["per_edge"]  # F per um2 and F per um
    return (-4 * p + math.sqrt(16 * p * p + 4 * a * capacitance)) / (2 * a)


def image(frequency, zero):
    return np.abs((frequency - zero) / (frequency + zero))


def best_second_zero(first):
    """The stage-2 zero that gives the least worst-case image over the band."""
    candidates = np.linspace(45e9, 80e9, 701)
    worst = [np.max(image(BAND, first) * image(BAND, zero)) for zero in candidates]
    return float(candidates[int(np.argmin(worst))])


def main():
    kit = {corner: passives(corner) for corner in CORNERS}
    tt = kit["tt"]
    notes = []

    def derive(text):
        notes.append(text)
        print(text)

    # STAGE 1
    r1_l = (R1 - tt["rsil_ends"]) / tt["rsil_per_um"]
    c1 = 1 / (2 * math.pi * CENTRE * R1)
    c1_side = square_side(c1, tt)
    derive(f"R1 {R1:.0f} ohm: rsil 1 x {r1_l:.2f} um at {tt['rsil_per_um']:.3f} ohm/um plus {tt['rsil_ends']:.1f} ohm of heads")
    derive(f"C1 {c1 * 1e15:.2f} fF for a 60 GHz zero: cap_cmim {c1_side:.2f} um square")

    # STAGE 2
    unit_ohms = REPLICA_UNITS * tt["rppd_unit"] / (MIRROR_RATIO * (BASE_LEG + CENTRE_CODE))
    r2 = unit_ohms / UNITS
    c2 = 1 / (2 * math.pi * CENTRE * r2)
    c2_side = square_side(c2, tt)
    derive(f"R2 {r2:.0f} ohm from {UNITS} units of {unit_ohms:.0f} ohm; C2 {c2 * 1e15:.2f} fF for a 60 GHz zero: cap_cmim {c2_side:.2f} um square")

    # CONTROL WINDOW
    # Each corner's code follows from the stage-1 zero there, the cap corner of C2
    # and the rppd string that sets R_100.
    chosen = None
    for width in WIDTHS:
        verdict, rows = [], []
        for corner in CORNERS:
            k = kit[corner]
            first = 1 / (2 * math.pi * (R1 / tt["rsil_per_um"] * k["rsil_per_um"]) * c1 * k["per_area"] / tt["per_area"])
            second = best_second_zero(first)
            c2_corner = c2 * k["per_area"] / tt["per_area"]
            g_unit = 2 * math.pi * second * c2_corner / UNITS
            units = (BASE_LEG + CENTRE_CODE) * k["rppd"] / tt["rppd"] * g_unit * unit_ohms
            code = units - BASE_LEG
            vcm, vrb = common_mode(corner, k)
            row = {"corner": corner, "first": first, "second": second, "code": code, "vcm": vcm, "vrb": vrb}
            row |= gate_voltages(corner, g_unit, width, vcm, code)
            row["r"] = lookup.triode(corner, row[0], vds=0.001, vcm=vcm)["r"] if math.isfinite(row[0]) else math.nan
            if corner in HIGH_IREF_CORNERS:
                row["vcm_high"], _ = common_mode(corner, k, IREF * (1 + IREF_TOLERANCE))
                estimate = gate_voltages(corner, g_unit, width, row["vcm_high"], code, TRIM_CODE[corner])
                row["high"] = {step: vc + TABLE_VC_OFFSET for step, vc in estimate.items()}
            rows.append(row)
            if corner in WINDOW_CORNERS:
                thermal = 8.617e-5 * (TEMP[corner] + 273.15)
                ceiling = VDD[corner] - max(VC_HEADROOM, OUTPUT_SWING_UT * thermal)
                # two codes either side cover op-amp offset and the replica error
                if max(row[step] for step in (-2, -1, 0, 1, 2)) > ceiling:
                    verdict.append(f"{corner}: vc {row[2]:.3f} V above {ceiling:.3f} V")
                if corner in HIGH_IREF_CORNERS and max(row["high"].values()) > VDD[corner] - VC_HEADROOM:
                    verdict.append(f"{corner}: vc {row['high'][2]:.3f} V above {VDD[corner] - VC_HEADROOM:.3f} V "
                                   f"at {1e6 * string_current(corner, IREF * (1 + IREF_TOLERANCE)):.2f} uA")
                if not 2 <= round(code) <= 13:
                    verdict.append(f"{corner}: code {code:.1f} leaves no neighbour")
        if not verdict:
            chosen = (width, rows)
            break
        print(f"unit width {width:.2f} um refused: {'; '.join(verdict)}")
    if chosen is None:
        sys.exit("no unit width keeps vc inside the window at every corner")
    if chosen[0] == WIDTHS[0]:
        sys.exit(f"the first width tried, {WIDTHS[0]:.2f} um, is inside the window: the search does not reach the edge")

    width, rows = chosen
    derive(f"unit width {width:.2f} um, the narrowest inside the window, so vc sits as high as it may")
    for row in rows:
        derive(f"  {row['corner']:8s} stage-1 zero {row['first'] / 1e9:5.1f} GHz, stage-2 zero {row['second'] / 1e9:5.1f} GHz, "
               f"code {row['code']:5.1f}, VCM {row['vcm']:.3f} V, mirror VDS {row['vrb']:.3f} V, "
               f"vc {row[-2]:.3f} / {row[0]:.3f} / {row[2]:.3f} V, bridge r {row['r']:.2f}")
        if "high" in row:
            high = row["high"]
            derive(f"  {row['corner']:8s} at {1e6 * string_current(row['corner'], IREF * (1 + IREF_TOLERANCE)):.2f} uA: "
                   f"VCM {row['vcm_high']:.3f} V, trim's vc at code {TRIM_CODE[row['corner']]} and two either side "
                   f"{high[-2]:.3f} / {high[0]:.3f} / {high[2]:.3f} V")

    # NEUTRALIZATION
    # An rppd conductance of r G2 from the lagging input cancels the bridge for the image
    # and adds to the wanted output. rppd is 11% high at the slow corners, where r is
    # lowest, and 11% low at ff_cold, where r is highest, so it follows the bridge only in
    # part. It is sized for the middle of the corners' bridge plus the drawn wiring, less
    # the share that its own parasitics add.
    bridges = [row["r"] for row in rows]
    r_wire = 2 * math.pi * CENTRE * WIRING_BRIDGE * r2
    r_mid = (min(bridges) + max(bridges)) / 2 + r_wire
    rn = r2 / r_mid * NEUTRALIZER_SCALE
    rn_l = (rn - tt["rppd_ends"] / RN_W) / (tt["rppd_per_um"] / RN_W)
    derive(f"bridge r {min(bridges):.2f} to {max(bridges):.2f} over corners, {r_wire:.3f} more from {WIRING_BRIDGE * 1e15:.2f} fF of wiring; neutralizer {rn:.0f} ohm for r {r_mid:.3f}: rppd {RN_W:g} x {rn_l:.2f} um")

    # GATE AND FEED RESISTORS
    gate_l = (GATE_OHMS - tt["rhigh_ends"]) / tt["rhigh_per_um"]
    feed_l = (FEED_OHMS - tt["rhigh_ends"]) / tt["rhigh_per_um"]
    derive(f"gate rhigh 0.5 x {gate_l:.2f} um for {GATE_OHMS / 1e3:.0f} kohm, feeds 0.5 x {feed_l:.2f} um for {FEED_OHMS / 1e3:.0f} kohm")

    lines = [
        "* Generated by design/size.py from the device tables; do not edit.",
        *(f"* {note.strip()}" for note in notes),
        f".param r1_w=1u r1_l={r1_l:.2f}u",
        f".param c1_w={c1_side:.2f}u c1_l={c1_side:.2f}u",
        f".param unit_w={width:.2f}u unit_ng={FINGERS} unit_l={UNIT_L}u",
        f".param gate_l={gate_l:.2f}u",
        f".param c2_w={c2_side:.2f}u c2_l={c2_side:.2f}u",
        f".param rn_w={RN_W:g}u rn_l={rn_l:.2f}u",
        f".param feed_l={feed_l:.2f}u",
    ]
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
