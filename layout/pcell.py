# run by klayout -zz -rd kind=nmos -rd params='{"w": "1u"}' -rd out=file.gds -r layout/pcell.py
import json

import pya

library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(kind, "SG13_dev", json.loads(params))
if device is None:
    raise SystemExit(f"SG13_dev has no PCell {kind}")

# flat, so that gdstk reads plain shapes
top = layout.create_cell("device")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
top.write(out)
