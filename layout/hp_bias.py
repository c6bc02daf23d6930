import sys

from kit import Drawing

# unit sites of the dac array: A is the ib_hp diode m1, B the offset m2, 0 to 3 the code bits m3 to m6
# and d a dummy, so that every group is point symmetric about the centre unit of bit 0
CORE = ["ABA3ABA", "B3AdA3B", "ABA3ABA", "2210122", "ABA3ABA", "B3AdA3B", "ABA3ABA"]
SITES = ["d" * 9] + ["d" + row + "d" for row in CORE] + ["d" * 9]

DRAIN = {"B": "D12", "0": "D0", "1": "D1", "2": "D2", "3": "D3"}
SPINES = ["D12", "D0", "D1", "D2", "D3"]
SPINE_X = {net: 105 + 2 * index for index, net in enumerate(SPINES)}

PITCH_X = 11.6
PITCH_Y = 3.6
ARRAY_RIGHT = 8 * PITCH_X + 10.68

ROW_LEFT = 54
ROW_RIGHT = ROW_LEFT + 25 * 2.38 + 0.3
BIASN_X = ROW_RIGHT + 1
BIASP_X = ROW_RIGHT + 2.6
EN_X = 118.41
SUPPLY_X = 52.5


def via(bottom, top, x, y):
    drawing.stack(bottom, top, x, y)


def hline(layer, x1, x2, y, width=0.3):
    drawing.rect(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(layer, x, y1, y2, width=0.3):
    drawing.rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def tie_strip(kind, left, right, y):
    # a long tap turned on its side, bottom edge at y
    width = "1u" if kind == "ntap1" else "0.78u"
    drawing.device(kind, {"w": width, "l": "%gu" % round(right - left, 2)}, right, y, rotation=90)


# row of 25 fingers of 1 um by 2 um, gate rail below, drain rail above, sources on metal2
def finger_row(kind, y, drain_x, gate_x):
    drawing.device(kind, {"w": "25u", "l": "2u", "ng": "25"}, ROW_LEFT, y)
    drawing.rect("GatPoly", ROW_LEFT + 0.34, y - 0.7, ROW_RIGHT - 0.34, y - 0.18)
    for finger in range(25):
        x = ROW_LEFT + 1.34 + finger * 2.38
        drawing.rect("Cont", x - 0.08, y - 0.52, x + 0.08, y - 0.36)
    hline("Metal1", ROW_LEFT, gate_x + 0.21, y - 0.44, 0.32)
    via("Metal1", "Metal2", gate_x, y - 0.44)
    hline("Metal1", ROW_LEFT, drain_x + 0.21, y + 1.43)
    via("Metal1", "Metal2", drain_x, y + 1.43)
    hline("Metal2", SUPPLY_X, ROW_RIGHT, y + 0.5)
    for stripe in range(26):
        x = ROW_LEFT + 0.15 + stripe * 2.38
        if stripe % 2:
            drawing.rect("Metal1", x - 0.08, y + 1, x + 0.08, y + 1.58)
        else:
            via("Metal1", "Metal2", x, y + 0.5)


drawing = Drawing("hp_bias")

# dac array of 1 um by 10 um thick-oxide units, one row every 3.6 um
track_left = {}
track_y = {}
for row, sites in enumerate(SITES):
    y = row * PITCH_Y
    nets = [DRAIN[site] for site in sites if site in DRAIN]
    order = [net for net in SPINES if net in nets]
    for index, net in enumerate(order):
        track_y[(row, net)] = y - 1.1 - 0.6 * index
    for column, site in enumerate(sites):
        x = column * PITCH_X
        drawing.device("nmosHV", {"w": "1u", "l": "10u", "ng": "1"}, x, y)
        drawing.rect("Metal1", x + 0.07, y - 0.75, x + 0.23, y)
        if site == "d":
            # a dummy is wholly on vss, gate contacted under the vss rail, so that lvs drops it
            drawing.rect("GatPoly", x + 4.84, y - 0.75, x + 5.84, y)
            drawing.rect("Cont", x + 5.26, y - 0.68, x + 5.42, y - 0.52)
            drawing.rect("Metal1", x + 10.45, y - 0.75, x + 10.61, y)
            continue
        drawing.rect("GatPoly", x + 4.84, y + 1, x + 5.84, y + 1.62)
        drawing.rect("Cont", x + 5.26, y + 1.3, x + 5.42, y + 1.46)
        if site == "A":
            drawing.rect("Metal1", x + 10.45, y + 1, x + 10.61, y + 1.53)
        else:
            net = DRAIN[site]
            via("Metal1", "Metal2", x + 10.53, y + 0.5)
            vline("Metal2", x + 10.53, y + 0.5, track_y[(row, net)])
            via("Metal2", "Metal3", x + 10.53, track_y[(row, net)])
            track_left.setdefault((row, net), x + 10.53)
    hline("Metal1", -1.2, ARRAY_RIGHT, y + 1.38)
    via("Metal1", "Metal2", -1, y + 1.38)
    hline("Metal1", -2.8, ARRAY_RIGHT, y - 0.6)
    for net in order:
        hline("Metal3", track_left[(row, net)], SPINE_X[net], track_y[(row, net)])
        via("Metal2", "Metal3", SPINE_X[net], track_y[(row, net)])
drawing.rect("ThickGateOx", -0.6, -0.6, ARRAY_RIGHT + 0.4, 8 * PITCH_Y + 1.8)

# ib_hp and vss spines, substrate ties below and above the array
top_tie = 8 * PITCH_Y + 2.2
vline("Metal2", -1, 1.38, 8 * PITCH_Y + 1.38)
drawing.rect("Metal1", -2.8, -1.9, -2.2, top_tie + 0.78)
tie_strip("ptap1", -2.8, ARRAY_RIGHT, -1.85)
drawing.rect("Metal1", -2.8, -1.3, ARRAY_RIGHT, -0.45)
tie_strip("ptap1", -2.8, ARRAY_RIGHT, top_tie)

# thick-oxide trim switches m7 to m11 above their spines, then the enable switch m12
switch_y = top_tie + 3.5
for net in SPINES:
    lowest = min(y for (row, each), y in track_y.items() if each == net)
    vline("Metal2", SPINE_X[net], lowest, switch_y + 0.7)
    via("Metal1", "Metal2", SPINE_X[net], switch_y + 0.7)
gates = {}
for index, x in enumerate([SPINE_X[net] - 0.15 for net in SPINES] + [SPINE_X["D3"] + 1.85]):
    drawing.device("nmosHV" if index < 5 else "nmos", {"w": "1u", "l": "0.5u", "ng": "1"}, x, switch_y)
    drawing.rect("GatPoly", x + 0.34, switch_y - 0.62, x + 0.84, switch_y - 0.18)
    drawing.rect("Cont", x + 0.51, switch_y - 0.48, x + 0.67, switch_y - 0.32)
    drawing.rect("Metal1", x + 0.42, switch_y - 0.85, x + 0.76, switch_y - 0.27)
    gates[index] = x
    if index < 5:
        drawing.rect("Metal1", x + 0.95, switch_y + 1, x + 1.11, switch_y + 1.6)
drawing.rect("ThickGateOx", gates[0] - 0.4, switch_y - 0.9, gates[4] + 1.5, switch_y + 1.6)
drawing.rect("Metal1", gates[0] + 0.95, switch_y + 1.3, gates[5] + 0.23, switch_y + 1.6)
drawing.rect("Metal1", gates[5] + 0.07, switch_y + 1, gates[5] + 0.23, switch_y + 1.6)

# m12 drain up to the pr_biasp spine
enable = gates[5]
drawing.rect("Metal1", enable + 0.95, switch_y + 1, enable + 1.11, switch_y + 2.4)
hline("Metal1", enable + 0.95, BIASP_X + 0.21, switch_y + 2.25)
via("Metal1", "Metal2", BIASP_X, switch_y + 2.25)

# m16, four rows of 25 thick-oxide fingers, each with the diode's gate below and drain above
nmos_y = switch_y + 5.5
tie_strip("ptap1", 51.9, ROW_RIGHT, nmos_y - 2)
for row in range(4):
    finger_row("nmosHV", nmos_y + 3 * row, BIASN_X, BIASN_X)
nmos_top = nmos_y + 3 * 3 + 2.2
tie_strip("ptap1", 51.9, ROW_RIGHT, nmos_top)
vline("Metal2", SUPPLY_X, top_tie + 0.39, nmos_top + 0.39, 0.6)
for y in (top_tie + 0.39, nmos_y - 1.61, nmos_top + 0.39):
    via("Metal1", "Metal2", SUPPLY_X, y)
drawing.rect("ThickGateOx", ROW_LEFT - 0.6, nmos_y - 0.8, BIASN_X + 0.5, nmos_top - 0.4)

# m13 and m15 in alternating pairs of rows, m14 at the right in the same well
pmos_y = nmos_top + 5
tie_strip("ntap1", 51.9, 119, pmos_y - 2.2)
for row, device in enumerate("ABBAABBA"):
    drain_x = BIASP_X if device == "A" else BIASN_X
    finger_row("pmos", pmos_y + 3 * row, drain_x, BIASP_X)
pmos_top = pmos_y + 3 * 7 + 2.2
tie_strip("ntap1", 51.9, 119, pmos_top)
vline("Metal2", SUPPLY_X, pmos_y - 1.7, pmos_top + 0.5, 0.6)
for y in (pmos_y - 1.7, pmos_top + 0.5):
    via("Metal1", "Metal2", SUPPLY_X, y)
vline("Metal2", BIASN_X, nmos_y - 0.44, pmos_y + 3 * 7 + 1.43)
vline("Metal2", BIASP_X, switch_y + 2.25, pmos_y + 3 * 7 + 1.43)
drawing.rect("NWell", 51.3, pmos_y - 2.8, 119.7, pmos_top + 1.6)

# m14 pulls pr_biasp up while en is low
pull_y = pmos_top - 2
pull_x = EN_X - 0.41
drawing.device("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, pull_x, pull_y)
drawing.rect("Metal1", pull_x + 0.07, pull_y + 1, pull_x + 0.23, pmos_top + 0.2)
drawing.rect("GatPoly", pull_x + 0.26, pull_y - 0.62, pull_x + 0.56, pull_y - 0.18)
drawing.rect("Cont", pull_x + 0.33, pull_y - 0.48, pull_x + 0.49, pull_y - 0.32)
drawing.rect("Metal1", pull_x + 0.24, pull_y - 0.9, pull_x + 0.58, pull_y - 0.27)
via("Metal1", "Metal2", pull_x + 0.66, pull_y + 0.5)
hline("Metal2", BIASP_X, pull_x + 0.66, pull_y + 0.5)

# en from m12 to m14, and vdd down to the gate of m7 on metal3
hline("Metal1", enable + 0.42, EN_X + 0.21, switch_y - 0.7)
via("Metal1", "Metal3", EN_X, switch_y - 0.7)
vline("Metal3", EN_X, switch_y - 0.7, pull_y - 0.6)
via("Metal1", "Metal3", EN_X, pull_y - 0.6)
first = gates[0]
drawing.rect("Metal1", first + 0.42, switch_y - 1.4, first + 1.26, switch_y - 0.85)
via("Metal1", "Metal3", first + 1.05, switch_y - 1.2)
vline("Metal3", first + 1.05, switch_y - 1.2, pmos_y - 1.7)
via("Metal1", "Metal3", first + 1.05, pmos_y - 1.7)

# ports
drawing.pin("Metal2", "IB_HP", -1.15, 2, -0.85, 3)
drawing.pin("Metal1", "VSS", -2.8, 10, -2.2, 11)
drawing.pin("Metal2", "VDD", SUPPLY_X - 0.3, pmos_y + 5, SUPPLY_X + 0.3, pmos_y + 6)
for bit in range(4):
    x = gates[bit + 1]
    drawing.pin("Metal1", "TRIM%d" % bit, x + 0.42, switch_y - 0.85, x + 0.76, switch_y - 0.27)
drawing.pin("Metal1", "EN", enable + 0.42, switch_y - 0.85, enable + 0.76, switch_y - 0.27)
drawing.pin("Metal2", "PR_BIASP", BIASP_X - 0.15, pmos_y, BIASP_X + 0.15, pmos_y + 1)
drawing.pin("Metal2", "PR_BIASN", BIASN_X - 0.15, pmos_y, BIASN_X + 0.15, pmos_y + 1)

drawing.write(sys.argv[1])
