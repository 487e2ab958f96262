import sys
from pathlib import Path

import gdstk

from kit import METAL, TEXT

NAMES = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
assert set(NAMES) == set(METAL.values())

# PINS
PINS = {
    "lo_p": ("INPUT", "ANALOG"),
    "lo_n": ("INPUT", "ANALOG"),
    "i_p": ("OUTPUT", "ANALOG"),
    "i_n": ("OUTPUT", "ANALOG"),
    "q_p": ("OUTPUT", "ANALOG"),
    "q_n": ("OUTPUT", "ANALOG"),
    "code0": ("INPUT", "SIGNAL"),
    "code1": ("INPUT", "SIGNAL"),
    "code2": ("INPUT", "SIGNAL"),
    "code3": ("INPUT", "SIGNAL"),
    "en": ("INPUT", "SIGNAL"),
    "iref": ("INPUT", "ANALOG"),
    "vcc": ("INOUT", "POWER"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}


def number(value):
    return f"{round(value, 3):.3f}"


def polygon_lines(polygon, indent):
    points = " ".join(f"{number(x)} {number(y)}" for x, y in polygon.points)
    return f"{indent}POLYGON {points} ;"


def main(gds, target):
    top = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    # shapes keep the GDS frame, and ORIGIN moves its lower-left corner onto the placement point
    origin = (-x0, -y0)
    flat = top.copy(top.name + "_flat").flatten()
    shapes = {layer: [polygon for polygon in flat.polygons if polygon.layer == layer and polygon.datatype == 0] for layer in NAMES}

    # each pin is every shape of its labelled layer under its label
    pins = {}
    for label in top.labels:
        if label.texttype != TEXT or label.layer not in NAMES:
            continue
        under = [polygon for polygon in shapes[label.layer] if polygon.contain(label.origin)]
        if not under:
            raise SystemExit(f"pin {label.text}: no {NAMES[label.layer]} under its label")
        pins.setdefault(label.text, []).extend((label.layer, polygon) for polygon in under)
    if missing := set(PINS) - set(pins):
        raise SystemExit(f"no label for pin {', '.join(sorted(missing))}")
    if extra := set(pins) - set(PINS):
        raise SystemExit(f"label {', '.join(sorted(extra))} is no pin of the macro")

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {top.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {number(origin[0])} {number(origin[1])} ;",
        f"  FOREIGN {top.name} 0 0 ;",
        f"  SIZE {number(x1 - x0)} BY {number(y1 - y0)} ;",
        "  SYMMETRY X Y ;",
    ]
    for name, (direction, use) in PINS.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, polygon in pins[name]:
            lines += [f"      LAYER {NAMES[layer]} ;", polygon_lines(polygon, "        ")]
        lines += ["    END", f"  END {name}"]

    # OBSTRUCTIONS
    # Every metal of the macro that is not a pin shape, merged layer by layer.
    lines.append("  OBS")
    for layer, name in NAMES.items():
        if not shapes[layer]:
            continue
        pin_shapes = [polygon for pin in pins.values() for pin_layer, polygon in pin if pin_layer == layer]
        merged = gdstk.boolean(shapes[layer], [], "or")
        blocked = gdstk.boolean(merged, pin_shapes, "not") if pin_shapes else merged
        if blocked:
            lines.append(f"    LAYER {name} ;")
            lines += [polygon_lines(polygon, "      ") for polygon in blocked]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]

    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    print(f"wrote {target}: {len(pins)} pins, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:3])
