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


class Fingers:
    """One multi-finger PCell with its stripes strapped to rails and its gates joined by a poly bar.

    Even stripes go down to the bottom rail and odd stripes up to the top rail, both on Metal1.
    The gate contact sits at one end of the bar, outside the diffusion.
    """

    def __init__(self, drawing, kind, width, length, count, x, y, contact="left", diode=False):
        self.drawing = drawing
        self.pitch = length + 0.38
        self.x, self.y, self.width, self.length, self.count = x, y, width, length, count
        self.top = y + width
        drawing.device(kind, {"w": "%gu" % round(width * count, 3), "l": "%gu" % length, "ng": str(count)}, x, y)

        # rails
        self.bottom_y = y - 0.7
        self.top_y = self.top + 1.1
        bottoms = [self.stripe(index) for index in range(0, count + 1, 2)]
        tops = [self.stripe(index) for index in range(1, count + 1, 2)]
        for stripe in bottoms:
            drawing.rect("Metal1", stripe - 0.08, y - 0.9, stripe + 0.08, y)
        for stripe in tops:
            drawing.rect("Metal1", stripe - 0.08, self.top, stripe + 0.08, self.top + 1.3)
        drawing.rect("Metal1", bottoms[0] - 0.2, y - 0.9, bottoms[-1] + 0.2, y - 0.5)
        self.top_left, self.top_right = tops[0] - 0.2, tops[-1] + 0.2

        # gate bar and its contact
        gates_right = x + 0.34 + (count - 1) * self.pitch + length
        self.gate_x = x - 0.5 if contact == "left" else self.stripe(count) + 0.65
        gate_y = self.top + 0.45
        drawing.rect("GatPoly", min(self.gate_x - 0.25, x + 0.34), self.top + 0.1,
                     max(self.gate_x + 0.25, gates_right), self.top + 0.7)
        drawing.rect("Cont", self.gate_x - 0.08, gate_y - 0.08, self.gate_x + 0.08, gate_y + 0.08)
        drawing.rect("Metal1", self.gate_x - 0.21, gate_y - 0.21, self.gate_x + 0.21, gate_y + 0.21)
        self.gate = (self.gate_x, gate_y)
        if diode:
            self.top_left = min(self.top_left, self.gate_x - 0.21)
            self.top_right = max(self.top_right, self.gate_x + 0.21)
            drawing.rect("Metal1", self.gate_x - 0.21, gate_y, self.gate_x + 0.21, self.top + 1.3)
        drawing.rect("Metal1", self.top_left, self.top + 0.9, self.top_right, self.top + 1.3)
        self.bottom_left, self.bottom_right = bottoms[0] - 0.2, bottoms[-1] + 0.2

    def stripe(self, index):
        return self.x + 0.15 + index * self.pitch

    @property
    def right(self):
        return self.stripe(self.count) + 0.15


def wire(drawing, layer, points, width=0.3):
    # one rectangle a segment, square ends
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        drawing.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
