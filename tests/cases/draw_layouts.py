import json
import sys

import klayout.db as db

for drawing in json.load(sys.stdin):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, boxes in drawing["cells"].items():
        cell = layout.create_cell(name)
        for layer, datatype, left, bottom, right, top in boxes:
            index = layout.layer(layer, datatype)
            cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(drawing["path"])
