import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def layer(self, name, purpose=0):
        number = LAYERS[name][0]
        return self.layout.layer(number, purpose)

    def device(self, kind, params, x, y, rotation=0):
        # the kit's pcells are made one at a time and shared between instances
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(kind, "SG13_dev", params)
        cell = self.variants[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
        return cell

    def stack(self, bottom, top, x, y):
        # the kit's via stack leaves 0.29 by 0.2 um pads, under the minimum metal area
        self.device("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)
        names = [name for name in METALS[METALS.index(bottom):METALS.index(top) + 1] if name.startswith("Metal")]
        for name in names:
            self.rect(name, x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(db.DBox(x1, y1, x2, y2))

    def pin(self, name, net, x1, y1, x2, y2):
        # a pin shape and its text on the pin purpose make a port in the extraction
        self.rect(name, x1, y1, x2, y2)
        self.top.shapes(self.layer(name, 2)).insert(db.DBox(x1, y1, x2, y2))
        text = db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self.layer(name, 2)).insert(text)
        self.top.shapes(self.layer(name, 25)).insert(text)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
