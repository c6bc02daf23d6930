import os
import sys

from kit import Drawing

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells"))
import lna_caps  # noqa: E402

PITCH = 9.0
SIDE = 5.7
PLATE = (0.33, 5.37)
ROLES = lna_caps.layout()
ROWS = sorted({row for row, _ in ROLES})
COLUMNS = sorted({col for _, col in ROLES})
LEFT = COLUMNS[0] * PITCH
RIGHT = COLUMNS[-1] * PITCH + SIDE
BOTTOM = ROWS[0] * PITCH
TOP = ROWS[-1] * PITCH + SIDE

# vertical spines outside the dummy ring, from the array outwards
VSS_TM1 = (LEFT - 3.4, RIGHT + 3.4)
X_SPINE = {"XP": LEFT - 7.4, "XN": RIGHT + 7.4}
VSS_M3 = (LEFT - 2.9, RIGHT + 2.9)
IN_SPINE = {"INP": LEFT - 6.5, "INN": RIGHT + 6.5}

# metal4 lines under each row, by bottom plate net
# inp and inn lie beside the gap lines below and above the row, so both x nets pass both inputs alike
LINE = {"INP": 1.0, "VSS": 2.85, "INN": 4.7}
CF_STACK = 3.75


def centre(row, col):
    return col * PITCH + SIDE / 2, row * PITCH + SIDE / 2


def gap_net(gap):
    # gap k lies between rows k and k + 1, and the top plate nets alternate there
    return "XP" if gap % 2 == 0 else "XN"


drawing = Drawing("lna_caps")
units = {}
for (row, col), (role, half) in sorted(ROLES.items()):
    drawing.device("cmim", {"w": lna_caps.UNIT, "l": lna_caps.UNIT}, col * PITCH, row * PITCH)
    units[(row, col)] = lna_caps.nets(role, half)

# top plates on topmetal2, fed from the gap above or below
gaps = {}
for (row, col), (top, _) in units.items():
    if not top.startswith("X"):
        continue
    gap = row if gap_net(row) == top else row - 1
    gaps.setdefault(gap, []).append((row, col))

# the gaps alternate, so xn takes both end gaps beside the dummy rows and one line more than xp.
# xp gets a full line serving no unit in the next gap, among the dummies, to see the same ground.
spare = max(gaps) + 1
lines = {net: sum(gap_net(gap) == net for gap in gaps) for net in X_SPINE}
if gap_net(spare) != "XP" or lines["XN"] != lines["XP"] + 1:
    raise SystemExit("x lines no longer match with one spare xp line")
gaps[spare] = []
full = [centre(0, col)[0] for col in COLUMNS[1:-1]]

for gap, served in sorted(gaps.items()):
    net = gap_net(gap)
    y = gap * PITCH + SIDE / 2 + PITCH / 2
    xs = [centre(row, col)[0] for row, col in served] or full
    if net == "XP":
        drawing.rect("TopMetal2", X_SPINE["XP"] - 1, y - 1, max(xs) + 1, y + 1)
    else:
        drawing.rect("TopMetal2", min(xs) - 1, y - 1, X_SPINE["XN"] + 1, y + 1)
    for row, col in served:
        x, _ = centre(row, col)
        if row == gap:
            via = row * PITCH + PLATE[1] - 0.95
            drawing.rect("TopMetal2", x - 1, via, x + 1, y)
        else:
            via = row * PITCH + PLATE[0] + 0.95
            drawing.rect("TopMetal2", x - 1, y, x + 1, via)
        drawing.stack("TopMetal1", "TopMetal2", x, via)

for net, x in X_SPINE.items():
    ends = [gap * PITCH + SIDE / 2 + PITCH / 2 for gap in gaps if gap_net(gap) == net]
    drawing.pin("TopMetal2", net, x - 1, min(ends) - 1, x + 1, max(ends) + 1)

# dummy top plates, in runs from either edge to the vss spines on topmetal1
for row in ROWS:
    dummies = [col for col in COLUMNS if units[(row, col)][0] == "VSS"]
    left = [col for index, col in enumerate(COLUMNS) if col in dummies and COLUMNS[:index + 1] == dummies[:index + 1]]
    right = [col for col in dummies if col not in left]
    _, y = centre(row, 0)
    if left:
        drawing.rect("TopMetal2", VSS_TM1[0] - 1, y - 1, centre(row, left[-1])[0] + 1, y + 1)
        drawing.stack("TopMetal1", "TopMetal2", VSS_TM1[0], y)
    if right:
        drawing.rect("TopMetal2", centre(row, right[0])[0] - 1, y - 1, VSS_TM1[1] + 1, y + 1)
        drawing.stack("TopMetal1", "TopMetal2", VSS_TM1[1], y)
    for col in dummies:
        drawing.stack("TopMetal1", "TopMetal2", centre(row, col)[0], y)

for x in VSS_TM1:
    drawing.rect("TopMetal1", x - 1, BOTTOM, x + 1, TOP)
    for row in ROWS[:-1]:
        drawing.stack("Metal3", "TopMetal1", x, row * PITCH + 7.2)

# bottom plates on metal4 lines, joined by metal3 spines at the sides
for row in ROWS:
    cols = {}
    for col in COLUMNS:
        cols.setdefault(units[(row, col)][1], []).append(col)
    for net, line in LINE.items():
        if net not in cols:
            continue
        y = row * PITCH + line
        xs = [centre(row, col)[0] for col in cols[net]]
        if net == "INP":
            x1, x2 = IN_SPINE["INP"] - 0.5, max(xs) + 0.3
        elif net == "INN":
            x1, x2 = min(xs) - 0.3, IN_SPINE["INN"] + 0.5
        else:
            x1, x2 = VSS_M3[0] - 0.5, VSS_M3[1] + 0.5
        drawing.rect("Metal4", x1, y - 0.25, x2, y + 0.25)
        for x in xs:
            drawing.stack("Metal4", "Metal5", x, y)
        for x in VSS_M3 if net == "VSS" else (IN_SPINE[net],):
            drawing.stack("Metal3", "Metal4", x, y)

for net, x in IN_SPINE.items():
    drawing.pin("Metal3", net, x - 0.5, BOTTOM, x + 0.5, TOP)

# feedback bottom plates down to metal2, under a grounded metal3 shield
outputs = {}
for (row, col), (top, bottom) in units.items():
    if bottom.startswith("OUT"):
        x, y = centre(row, col)[0], row * PITCH + CF_STACK
        drawing.stack("Metal2", "Metal5", x, y)
        outputs[bottom] = (x, y)
        drawing.rect("Metal3", x - 1, y + 0.55, x + 1, TOP + 0.6)
        for shielded in ROWS:
            if shielded * PITCH + LINE["VSS"] > y + 0.55:
                drawing.stack("Metal3", "Metal4", x, shielded * PITCH + LINE["VSS"])

# output loads above the array, each under the 5625 um2 limit of one mim
loads = {name: (float(side.rstrip("u")), top, bottom) for name, side, top, bottom in lna_caps.LOADS}
middle = (outputs["OUTN"][0] + outputs["OUTP"][0]) / 2
base = TOP + 15.3
half = loads["CLD"][0] / 2
step = 2 * half + 4
place = {"CLD": (middle - half, base)}
grounded = [name for name in loads if loads[name][2] == "VSS"]
for index, name in enumerate(name for name in grounded if loads[name][1] == "OUTN"):
    place[name] = (middle - half - 3.6 - loads[name][0], base + index * step)
for index, name in enumerate(name for name in grounded if loads[name][1] == "OUTP"):
    place[name] = (middle + half + 3.6, base + index * step)
for name, (x, y) in place.items():
    side = "%gu" % loads[name][0]
    drawing.device("cmim", {"w": side, "l": side}, x, y)

trunk = {"OUTN": min(x for x, _ in place.values()) - 6, "OUTP": max(x + loads[n][0] for n, (x, _) in place.items()) + 6}
route = TOP + 7.3
height = max(y + loads[n][0] for n, (_, y) in place.items())
for net, (x, y) in outputs.items():
    drawing.rect("Metal2", x - 0.25, y, x + 0.25, route + 0.25)
    far = trunk[net]
    drawing.rect("Metal2", min(x, far) - 0.25, route - 0.25, max(x, far) + 0.25, route + 0.25)
    drawing.stack("Metal2", "TopMetal2", far, route)
    drawing.pin("TopMetal2", net, far - 2, route - 1, far + 2, height - 20)

# cld bottom plate from the outn line underneath
x, _ = outputs["OUTN"]
drawing.rect("Metal2", x - 0.25, route, x + 0.25, base + 10)
drawing.stack("Metal2", "Metal5", x, base + 10)

# top plates from the output trunks on topmetal2
for name, (x, y) in place.items():
    side, top, bottom = loads[name]
    strap = y + (30 if top == "OUTN" else 40)
    far = trunk[top]
    drawing.rect("TopMetal2", min(x + 5, far), strap - 2.5, max(x + side - 5, far), strap + 2.5)
    via = x + 5
    while via < x + side - 5:
        drawing.stack("TopMetal1", "TopMetal2", via, strap)
        via += 3

# vss spines and the substrate tie
for x in VSS_M3:
    drawing.rect("Metal3", x - 0.5, BOTTOM - 7, x + 0.5, height)
    for name, (left_x, y) in place.items():
        side, _, bottom = loads[name]
        if bottom == "VSS" and left_x < x < left_x + side:
            for offset in (10, side - 10):
                drawing.stack("Metal3", "Metal5", x, y + offset)
drawing.device("ptap1", {}, VSS_M3[0] - 0.39, BOTTOM - 6.8)
drawing.stack("Metal1", "Metal3", VSS_M3[0], BOTTOM - 6.41)
drawing.pin("Metal3", "VSS", VSS_M3[0] - 0.5, BOTTOM - 5, VSS_M3[0] + 0.5, BOTTOM)

drawing.write(sys.argv[1])
