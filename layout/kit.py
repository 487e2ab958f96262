import json
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = ROOT / "build" / "layout"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_PATH = KIT / "libs.tech" / "klayout"
PR_GDS = KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"

# LAYERS
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126, 7: 134}  # 6 is TopMetal1, 7 is TopMetal2
CUT = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125, 6: 133}  # CUT[n] joins metal n and n + 1
CUT_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}
BELOW_MARGIN = {1: 0.1, 2: 0.1, 3: 0.1, 4: 0.1, 5: 0.1, 6: 0.5}  # metal n around CUT[n]
ABOVE_MARGIN = {1: 0.1, 2: 0.1, 3: 0.1, 4: 0.1, 5: 0.42, 6: 0.5}  # metal n + 1 around CUT[n]
MIN_WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64, 7: 2.0}
POLY, CONT = (5, 0), (6, 0)
TEXT = 25

GRID = 0.005
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def snap(value):
    return round(value / GRID) * GRID


# SIZES

def read_sizes(path):
    """The .param values of sizes.inc, lengths in um."""
    sizes = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for key, text in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                number, suffix = re.fullmatch(r"([-+\d.eE]+)([a-zA-Z]?)", text).groups()
                sizes[key] = float(number) * SI[suffix.lower()] * 1e6 if suffix else float(number)
    return sizes


def microns(value):
    return f"{round(value, 4):g}u"


# KIT DEVICES

def kit_devices(variants):
    """Every device variant, {name: (pcell, params)}, from the kit's PCells, each drawn alone by KLayout into its own GDS."""
    folder = SCRATCH / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    entries = [{"name": name, "pcell": pcell, "params": params, "gds": str(folder / f"{name}.gds")}
               for name, (pcell, params) in variants.items()]
    for entry in entries:
        Path(entry["gds"]).unlink(missing_ok=True)
    spec = folder / f"{next(iter(variants))}.json"
    spec.write_text(json.dumps(entries, indent=1))
    # The kit's PCell library writes and deletes a fixed file in the temporary folder while it loads,
    # so two builds at once (a fault's copy beside the product) need a folder each.
    with tempfile.TemporaryDirectory(prefix="henqg-klayout-") as private:
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "devices.py"), "-rd", f"spec={spec}"],
                       env=os.environ | {"KLAYOUT_PATH": str(KLAYOUT_PATH), "TMPDIR": private}, check=True)
    return {entry["name"]: gdstk.read_gds(entry["gds"]).top_level()[0] for entry in entries}


def fixed_cell(name):
    """A cell of the kit's sg13g2_pr.gds, such as npn13G2, with its dependencies."""
    library = gdstk.read_gds(str(PR_GDS))
    found = {cell.name: cell for cell in library.cells}
    if name not in found:
        raise SystemExit(f"no cell {name} in {PR_GDS}")
    return found[name]


def extent(cell, layer, datatype=0):
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes), max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


# DRAWING HELPERS

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.box((METAL[level], 0), x0, y0, x1, y1)

    def wire(self, level, points, width):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.metal(level, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cut(self, level, x, y):
        self.square((CUT[level], 0), x, y, CUT_SIZE[level])

    def via(self, x, y, low, high):
        """Cuts from metal low up to metal high, each metal with the landing that its cuts need."""
        for level in range(low, high + 1):
            needs = [MIN_WIDTH[level], 0.39]
            if level > low:
                needs.append(CUT_SIZE[level - 1] + 2 * ABOVE_MARGIN[level - 1])
            if level < high:
                needs.append(CUT_SIZE[level] + 2 * BELOW_MARGIN[level])
            self.square((METAL[level], 0), x, y, max(needs))
        for level in range(low, high):
            self.cut(level, x, y)

    def place(self, device, x, y, rotation=0):
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=math.radians(rotation)))

    def label(self, text, level, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level], texttype=TEXT))


def turned(point, quarters):
    x, y = point
    for _ in range(quarters % 4):
        x, y = -y, x
    return x, y


def write(cell, target):
    """One top cell and what it references into a GDS file; prints the size."""
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)
    (x0, y0), (x1, y1) = cell.bounding_box()
    shown = target.relative_to(ROOT) if target.is_relative_to(ROOT) else target
    print(f"wrote {shown}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
