import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lookup  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "circuits" / "sizes.inc"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
WINDOW_CORNERS = ("ss_cold", "ss_hot", "ff_cold")
VDD = {"tt": 1.2, "ss_cold": 1.14, "ss_hot": 1.14, "ff_cold": 1.26}
BAND = np.linspace(57e9, 64e9, 29)
CENTRE = 60e9

# DESIGN CHOICES
R1 = 100.0  # rsil, against the loading by stage 2 and the driver current
UNITS = 8  # separate triode units per branch
BASE_LEG = 16  # N0 of the code mirror
CENTRE_CODE = 7
# replica at the centre code: R_100 / (ratio * (N0 + 7)), with R_100 = 100 mV / iref
# and a mirror LSB of 3 units against an iref diode of 11
MIRROR_RATIO = 3 / 11
UNIT_OHMS = 0.1 / 10e-6 / (MIRROR_RATIO * (BASE_LEG + CENTRE_CODE))
GATE_OHMS = 20e3  # bootstraps the gate from 1 GHz up
FEED_OHMS = 70e3
UNIT_L = 0.13
FINGERS = 2
HEADROOM = 0.1  # vc below vdd
WIDTHS = np.arange(2.0, 6.01, 0.25)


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
        "rppd": value["rppd20"], "per_area": per_area, "per_edge": per_edge,
    }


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
    r2 = UNIT_OHMS / UNITS
    c2 = 1 / (2 * math.pi * CENTRE * r2)
    c2_side = square_side(c2, tt)
    derive(f"R2 {r2:.0f} ohm from {UNITS} units of {UNIT_OHMS:.0f} ohm; C2 {c2 * 1e15:.2f} fF for a 60 GHz zero: cap_cmim {c2_side:.2f} um square")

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
            units = (BASE_LEG + CENTRE_CODE) * k["rppd"] / tt["rppd"] * g_unit * UNIT_OHMS
            code = units - BASE_LEG
            row = {"corner": corner, "first": first, "second": second, "code": code}
            for step in (-2, -1, 0, 1, 2):
                try:
                    vg = lookup.triode_vg(corner, g_unit * (BASE_LEG + round(code) + step) / (BASE_LEG + code) / width)
                except ValueError:
                    vg = math.inf
                row[step] = vg
            row["r"] = lookup.triode(corner, row[0], vds=0.001)["r"] if math.isfinite(row[0]) else math.nan
            rows.append(row)
            if corner in WINDOW_CORNERS:
                ceiling = VDD[corner] - HEADROOM
                # two codes either side cover op-amp offset and the replica error
                if max(row[step] for step in (-2, -1, 0, 1, 2)) > ceiling:
                    verdict.append(f"{corner}: vc {row[2]:.3f} V above {ceiling:.2f} V")
                if not 2 <= round(code) <= 13:
                    verdict.append(f"{corner}: code {code:.1f} leaves no neighbour")
        if not verdict:
            chosen = (width, rows)
            break
        print(f"unit width {width:.2f} um refused: {'; '.join(verdict)}")
    if chosen is None:
        sys.exit("no unit width keeps vc inside the window at every corner")

    width, rows = chosen
    derive(f"unit width {width:.2f} um, the narrowest inside the window, so vc sits as high as it may")
    for row in rows:
        derive(f"  {row['corner']:8s} stage-1 zero {row['first'] / 1e9:5.1f} GHz, stage-2 zero {row['second'] / 1e9:5.1f} GHz, "
               f"code {row['code']:5.1f}, vc {row[-2]:.3f} / {row[0]:.3f} / {row[2]:.3f} V, bridge r {row['r']:.2f}")

    # NEUTRALIZATION
    vg_tt = rows[0][0]
    small = lookup.triode("tt", vg_tt, vds=0.001)
    bridge = small["r"] * small["g"] / (2 * math.pi * CENTRE) * width * UNITS
    cn_side = square_side(bridge, tt)
    derive(f"bridge of {UNITS} units at tt: {bridge * 1e15:.2f} fF (r {small['r']:.2f}); neutralizing cap_cmim {cn_side:.2f} um square")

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
        f".param cn_w={cn_side:.2f}u cn_l={cn_side:.2f}u",
        f".param feed_l={feed_l:.2f}u",
    ]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
