# Writes each requested SG13_dev PCell to its own GDS; run by lna_core.py under klayout -zz
import json
import os

import pya

for name, device, params, path in json.loads(os.environ["PCELL_LIST"]):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device_cell = layout.create_cell(device, "SG13_dev", params)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device_cell.cell_index(), pya.Trans()))
    top.flatten(True)
    top.write(path)
