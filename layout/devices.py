import json
from pathlib import Path

import pya

for entry in json.loads(Path(spec).read_text()):  # noqa: F821 (klayout -zz -r layout/devices.py -rd spec=FILE)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(entry["name"])
    device = layout.create_cell(entry["pcell"], "SG13_dev", entry["params"])
    if device is None:
        raise SystemExit(f"no PCell {entry['pcell']} in SG13_dev")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

    # flat, without PCell context, so that gdstk reads plain shapes
    top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(entry["gds"], options)
