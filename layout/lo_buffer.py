import sys
from pathlib import Path

import gdstk

from kit import CUT, METAL, ROOT, Drawing, fixed_cell, kit_devices, snap, write


def buffer_devices():
    variants = {
        "coupling_cap": ("cmim", {"w": "11.5u", "l": "11.5u"}),
        "bias_res": ("rhigh", {"w": "0.5u", "l": "3u", "b": "0"}),
        "stopper_res": ("rppd", {"w": "2u", "l": "0.5u", "b": "0"}),
        "degeneration_res": ("rppd", {"w": "4u", "l": "0.5u", "b": "0"}),
        "tap": ("ptap1", {"w": "1u", "l": "1u"}),
        "follower": ("npn13G2", {"Nx": 2}),
    }
    return kit_devices(variants)


def boxes(cell, layer, rotation=0):
    """Bounding boxes of a cell's shapes on one layer, after a turn of 0 or -90 degrees."""
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if rotation == -90:
            x0, y0, x1, y1 = y0, -x1, y1, -x0
        found.append((x0, y0, x1, y1))
    return found


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# FLOORPLAN
# The coupling capacitor sits at the left edge, its Metal5 bottom plate being the input, so the core's
# Metal5 stub ends on the plate and the input node has no wire of its own. Its top plate leaves on
# TopMetal1 for a via stack onto the stopper's head. The follower is one npn13G2 of two emitters,
# and the sink, reflected so that its collector faces down, shares its substrate ring.
# Wiring capacitance is mostly fringe, so it follows the length of a wire more than its width or
# level. A femtofarad on the base costs twice what it costs on the input and four times what it
# costs on the output, so the base strap is the shortest wire of the three.

PLATE_EDGE = 0.6       # Metal5 plate beyond the MIM
ROW_Y = 8.0            # centre of the npn row
PITCH = 5.8            # single-emitter npn cells whose substrate rings coincide
EMITTER_PITCH = 1.85   # between the emitters of one npn13G2
RAIL_OFFSET = 4.1      # vcc and vss rails above and below the row
RAIL_WIDTH = 0.6
GAP = 0.45             # between the implants of neighbouring devices
VIA1 = 0.19


def draw(devices):
    drawing = Drawing("lo_buffer")
    follower = devices["follower"]
    npn = fixed_cell("npn13G2")

    # npn terminals in the cell's own frame: base strip low, collector strip high, emitter on Metal2
    strips = sorted(boxes(follower, (METAL[1], 0)), key=lambda box: box[1])
    base_strip, collector_strip = strips[0], strips[-1]
    follower_m2 = boxes(follower, (METAL[2], 0))[0]
    follower_ring = boxes(follower, (14, 0))[0]  # pSD around the substrate ring
    sink_base = sorted(boxes(npn, (METAL[1], 0)), key=lambda box: box[1])[0]
    emitter_m2 = boxes(npn, (METAL[2], 0))[0]
    ring = boxes(npn, (14, 0))[0]
    base_y = ROW_Y + centre(base_strip)[1]

    # COUPLING CAPACITOR
    cap = devices["coupling_cap"]
    size = boxes(cap, (36, 0))[0][2]
    drawing.place(cap, PLATE_EDGE, PLATE_EDGE)
    top_plate = boxes(cap, (METAL[6], 0))[0]
    plate_right = size + 2 * PLATE_EDGE

    # STOPPER
    # Turned so that its heads stand left and right at the height of the base strips.
    stopper = devices["stopper_res"]
    stack_x = snap(plate_right + 0.7)
    heads = sorted(boxes(stopper, (METAL[1], 0), -90), key=lambda box: box[0])
    origin_x = stack_x - centre(heads[0])[0]
    origin_y = base_y - centre(heads[0])[1]
    drawing.place(stopper, origin_x, origin_y, rotation=-90)
    bb_bottom = heads[0][1] + origin_y
    b_head_x = centre(heads[1])[0] + origin_x
    outline = boxes(stopper, (111, 0), -90)
    stopper_right = max(box[2] for box in outline) + origin_x
    stopper_bottom = min(box[1] for box in outline) + origin_y

    # top plate over to the stack on the stopper's bb head
    drawing.via(stack_x, base_y, 1, 6)
    drawing.box((METAL[6], 0), PLATE_EDGE + top_plate[2] - 1.0, base_y - 0.82, stack_x + 0.82, base_y + 0.82)

    # BIAS RESISTOR
    # Straight below the stack, its upper head on bb and its lower head the vbb port.
    bias = devices["bias_res"]
    bias_heads = sorted(boxes(bias, (METAL[1], 0)), key=lambda box: box[1])
    bias_top = max(box[3] for box in boxes(bias, (111, 0)))
    bias_x = stack_x - centre(bias_heads[1])[0]
    bias_y = snap(stopper_bottom - GAP - bias_top)
    drawing.place(bias, bias_x, bias_y)
    upper = centre(bias_heads[1])[1] + bias_y
    lower = centre(bias_heads[0])[1] + bias_y
    drawing.metal(1, stack_x - 0.15, upper - 0.13, stack_x + 0.15, bb_bottom + 0.1)
    drawing.label("vbb", 1, stack_x, lower)

    # FOLLOWER AND SINK
    first_x = snap(stopper_right + GAP - follower_ring[0])
    follower_xs = [first_x, first_x + EMITTER_PITCH]
    sink_x = first_x + EMITTER_PITCH + PITCH
    drawing.place(follower, first_x, ROW_Y)
    drawing.cell.add(gdstk.Reference(npn, (snap(sink_x), ROW_Y), x_reflection=True))

    # BASE AND OUTPUT
    # The base strap joins the stopper's head to the base strip on Metal1. The output bar runs on
    # Metal2 straight above it from the first emitter, so that much of the base wiring couples to the
    # emitters, which follow it, and ends on the sink's collector, which the reflection has brought
    # to the height of the base strips.
    strap_half = (base_strip[3] - base_strip[1]) / 2
    drawing.metal(1, b_head_x - 0.15, base_y - strap_half, first_x + base_strip[0] + 0.3, base_y + strap_half)
    drawing.metal(2, first_x + follower_m2[0], base_y - 0.1, first_x + follower_m2[2], ROW_Y + follower_m2[1] + 0.05)
    drawing.metal(2, first_x + follower_m2[0], base_y - 0.1, sink_x + 0.45, base_y + 0.1)
    for offset in (-0.21, 0.21):
        drawing.square((CUT[1], 0), sink_x + offset, base_y, VIA1)
    drawing.label("out", 2, sink_x, base_y)

    # collector strip of the follower up to the vcc rail
    collector_y = ROW_Y + centre(collector_strip)[1]
    vcc_y = ROW_Y + RAIL_OFFSET
    for x in follower_xs:
        drawing.metal(1, x - 0.3, collector_y, x + 0.3, vcc_y)
    drawing.metal(1, follower_xs[0] - 2.0, vcc_y - RAIL_WIDTH / 2, follower_xs[1] + 2.0, vcc_y + RAIL_WIDTH / 2)
    drawing.label("vcc", 1, follower_xs[0], vcc_y)

    # sink base up to its vbn pad beside the vcc rail
    drawing.metal(1, sink_x - 0.3, ROW_Y - centre(sink_base)[1], sink_x + 0.3, vcc_y + RAIL_WIDTH / 2)
    drawing.label("vbn", 1, sink_x, vcc_y)

    # DEGENERATION
    # Turned like the stopper, right of the sink; the emitter leaves the sink's Metal2 patch sideways.
    degeneration = devices["degeneration_res"]
    heads = sorted(boxes(degeneration, (METAL[1], 0), -90), key=lambda box: box[0])
    outline_left = min(box[0] for box in boxes(degeneration, (111, 0), -90))
    origin_x = snap(sink_x + (ring[2] - ring[0]) / 2 + GAP - outline_left)
    origin_y = ROW_Y - centre(heads[0])[1]
    drawing.place(degeneration, origin_x, origin_y, rotation=-90)
    es_x = centre(heads[0])[0] + origin_x
    vss_head_x = centre(heads[1])[0] + origin_x
    drawing.metal(2, sink_x + emitter_m2[2] - 0.1, ROW_Y - 0.15, es_x + 0.1, ROW_Y + 0.15)
    drawing.square((CUT[1], 0), es_x, ROW_Y, VIA1)

    # VSS RAIL
    # Substrate ties under the follower, clear of its ring's pSD.
    vss_y = ROW_Y - RAIL_OFFSET - 0.3
    rail_left = follower_xs[0] - 2.0
    drawing.metal(1, rail_left, vss_y - RAIL_WIDTH / 2, vss_head_x + 0.15, vss_y + RAIL_WIDTH / 2)
    drawing.metal(1, vss_head_x - 0.15, vss_y, vss_head_x + 0.15, ROW_Y)
    for x in follower_xs:
        drawing.place(devices["tap"], x - 0.5, vss_y - 0.5)
    drawing.label("vss", 1, rail_left + 0.5, vss_y)

    drawing.label("in", 5, 0.3, plate_right / 2)
    return drawing


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "lo_buffer.gds"
    drawing = draw(buffer_devices())
    write(drawing.cell, target)


if __name__ == "__main__":
    main()
