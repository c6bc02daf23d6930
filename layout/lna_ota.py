import sys

from kit import Drawing, Fingers, wire

drawing = Drawing("lna_ota")
risers = []


def via(x, y, bottom="Metal1", top="Metal2"):
    drawing.stack(bottom, top, x, y)


def riser(net, x, y1, y2, end="Metal3"):
    # metal2 from a rail or gate pad to the net's metal3 track; risers of two nets never share a column
    for other, ox, low, high in risers:
        if other != net and abs(ox - x) < 0.63 and min(high, max(y1, y2)) > max(low, min(y1, y2)) - 0.5:
            raise ValueError(f"{net} at x = {x} runs into {other} at x = {ox}")
    risers.append((net, x, min(y1, y2), max(y1, y2)))
    via(x, y1)
    wire(drawing, "Metal2", [(x, y1), (x, y2)])
    if end == "Metal3":
        via(x, y2, "Metal2", "Metal3")
    else:
        via(x, y2)


def track(y, x1, x2):
    wire(drawing, "Metal3", [(x1, y), (x2, y)])


def join(left, right, y):
    # metal1 across the gap between two rails
    drawing.rect("Metal1", left - 0.1, y - 0.2, right + 0.1, y + 0.2)


def pair(kind, width, length, count, gap, y, **options):
    # two devices mirrored about x = 0, gate contacts outside
    span = count * (length + 0.38) + 0.3
    left = Fingers(drawing, kind, width, length, count, -gap / 2 - span, y, contact="left", **options)
    right = Fingers(drawing, kind, width, length, count, gap / 2, y, contact="right", **options)
    return left, right


def taps(kind, xs, y):
    for x in xs:
        if kind == "ptap1":
            drawing.device("ptap1", {}, x, y)
        else:
            drawing.device("ntap1", {"w": "1u", "l": "1u"}, x, y)


# folding sinks m14 (left) and m15 (right), three rows of seven fingers each
folds = [pair("nmosHV", 8, 8, 7, 3, 12 * row) for row in range(3)]
for m14, m15 in folds:
    join(m14.bottom_right, m15.bottom_left, m14.bottom_y)
    taps("ptap1", (-58, -44, -30, -16, -4, 3, 15, 29, 43, 57), m14.y - 1.5)

# cascodes m16, m17 and cmfb tail sinks m24, m25
m16, m17 = pair("nmosHV", 8, 8, 4, 3, 36)
m24 = Fingers(drawing, "nmosHV", 8, 8, 1, -47, 36, contact="left")
m25 = Fingers(drawing, "nmosHV", 8, 8, 1, 38.32, 36, contact="right")

# cmfb input pairs m26, m27 (cta) and m28, m29 (ctb), thin oxide
m26 = Fingers(drawing, "nmos", 2, 1, 1, -53, 36, contact="left")
m27 = Fingers(drawing, "nmos", 2, 1, 1, -57, 36, contact="left")
m28 = Fingers(drawing, "nmos", 2, 1, 1, 51.32, 36, contact="right")
m29 = Fingers(drawing, "nmos", 2, 1, 1, 55.32, 36, contact="right")
join(m27.bottom_left, m26.bottom_right, 35.3)
join(m28.bottom_left, m29.bottom_right, 35.3)

# bias sinks
m33 = Fingers(drawing, "nmosHV", 8, 8, 8, -63.5, 48, contact="left", diode=True)
m7 = Fingers(drawing, "nmosHV", 0.6, 6, 1, 6.0, 48, contact="left", diode=True)
m5 = Fingers(drawing, "nmosHV", 8, 8, 1, 14.7, 48, contact="left", diode=True)
m1 = Fingers(drawing, "nmosHV", 8, 8, 2, 25.4, 48, contact="left", diode=True)
m2 = Fingers(drawing, "nmosHV", 8, 8, 1, 44.5, 48, contact="left")
m8 = Fingers(drawing, "nmosHV", 8, 8, 1, 55.2, 48, contact="left")
join(m33.bottom_left, m8.bottom_right, 47.3)
taps("ptap1", (-62, -50, -40, -28, -16, -6, 5, 16, 28, 40, 52, 62), 46.5)
drawing.rect("Metal1", 47, 56.9, m2.top_right, 57.3)

# thick oxide over the nmos rows, clear of the cmfb inputs
drawing.rect("ThickGateOx", -64.5, -2.0, 64.5, 32.6)
drawing.rect("ThickGateOx", -48.0, 32.0, 48.0, 46.5)
drawing.rect("ThickGateOx", -64.8, 46.0, 64.8, 57.0)

# top sources m22, m20 | m21, m23 on vdd
m20, m21 = pair("pmos", 4, 2, 12, 3, 63)
m22 = Fingers(drawing, "pmos", 4, 2, 8, -52.7, 63, contact="left")
m23 = Fingers(drawing, "pmos", 4, 2, 8, 33.36, 63, contact="right")
join(m22.bottom_left, m23.bottom_right, 62.3)
join(m22.top_right, m20.top_left, 68.1)
join(m21.top_right, m23.top_left, 68.1)
taps("ntap1", (-50, -40, -25, -12, 11, 24, 39, 49), 61.2)

# cascodes m18, m19, cmfb loads m30, m31 and the bias sources
m18, m19 = pair("pmos", 10, 0.5, 2, 3, 72)
m10 = Fingers(drawing, "pmos", 4, 0.5, 1, -50.5, 72, contact="left", diode=True)
m9 = Fingers(drawing, "pmos", 1.7, 4, 1, -46.5, 72, contact="left")
m4 = Fingers(drawing, "pmos", 4, 2, 4, -40, 72, contact="left")
m3 = Fingers(drawing, "pmos", 4, 2, 4, -28, 72, contact="left", diode=True)
m30 = Fingers(drawing, "pmos", 4, 2, 4, -16, 72, contact="left", diode=True)
m31 = Fingers(drawing, "pmos", 4, 2, 4, 6.18, 72, contact="right", diode=True)
m6 = Fingers(drawing, "pmos", 4, 2, 4, 18.18, 72, contact="right")
m32 = Fingers(drawing, "pmos", 4, 2, 4, 30.18, 72, contact="right")
join(m9.bottom_left, m30.bottom_right, 71.3)
join(m31.bottom_left, m32.bottom_right, 71.3)
taps("ntap1", (-45, -37, -25, -12, 10, 22, 33), 70.2)

# t1 and t2 down from the cascode sources
for cascode, source, side in ((m18, m20, -1), (m19, m21, 1)):
    x = cascode.stripe(0) if side < 0 else cascode.stripe(2)
    if side < 0:
        join(source.top_right, x + 0.16, 68.1)
    else:
        join(x - 0.16, source.top_left, 68.1)
    drawing.rect("Metal1", x - 0.16, 68.1, x + 0.16, 71.3)

# tail m11, four rows of two sixteen-finger halves
tails = [pair("pmos", 4, 2, 16, 3.24, 87 + 8 * row) for row in range(4)]
for left, right in tails:
    join(left.bottom_right, right.bottom_left, left.bottom_y)
    taps("ntap1", (-35, -25, -12, 11, 24, 34), left.y - 1.8)
drawing.rect("NWell", -56.0, 60.5, 56.0, 115.5)

# input pair, 2 rows of 22 two-finger units: dummy, abba groups, dummy
UNIT = 1.76
PAIR_Y = (119, 133)
pair_left = -(22 * UNIT + 0.3) / 2
for row, y in enumerate(PAIR_Y):
    pattern = "ABBA" if row == 0 else "BAAB"
    roles = ["D"] + [pattern[index % 4] for index in range(20)] + ["D"]
    for index, role in enumerate(roles):
        x = pair_left + index * UNIT
        drawing.device("pmosHV", {"w": "20u", "l": "0.5u", "ng": "2"}, x, y)
        middle = x + 1.03
        if role == "D":
            drawing.rect("GatPoly", x + 0.34, y + 10.1, x + 1.72, y + 11.5)
            drawing.rect("Cont", middle - 0.08, y + 11.12, middle + 0.08, y + 11.28)
            via(middle, y + 11.2)
            side = -20 if index == 0 else 20
            wire(drawing, "Metal2", [(middle, y + 11.2), (side, y + 11.2)])
            via(middle, y + 2.5)
        else:
            gate_y = y + 10.45 if role == "A" else y - 0.45
            bar = (y + 10.1, y + 10.7) if role == "A" else (y - 0.7, y - 0.1)
            drawing.rect("GatPoly", x + 0.34, bar[0], x + 1.72, bar[1])
            drawing.rect("Cont", middle - 0.08, gate_y - 0.08, middle + 0.08, gate_y + 0.08)
            drawing.rect("Metal1", middle - 0.21, gate_y - 0.21, middle + 0.21, gate_y + 0.21)
            via(middle, y + 5 if role == "A" else y + 7.5)
        for stripe in (x + 0.15, x + 1.91):
            via(stripe, y + 2.5)

    # gate lines, tail and drain lines
    drawing.rect("Metal1", -21.71, y + 10.24, pair_left + 20 * UNIT + 1.24, y + 10.66)
    drawing.rect("Metal1", pair_left + UNIT + 0.82, y - 0.66, 21.71, y - 0.24)
    wire(drawing, "Metal2", [(-20.3, y + 2.5), (20.3, y + 2.5)], 0.5)
    wire(drawing, "Metal2", [(-19.1, y + 5), (19.1, y + 5)], 0.5)
    wire(drawing, "Metal2", [(-19.1, y + 7.5), (19.1, y + 7.5)], 0.5)
    via(-18.41, y + 5, "Metal2", "Metal4")
    via(18.41, y + 7.5, "Metal2", "Metal4")
    via(-21.5, y + 10.45, "Metal1", "Metal3")
    via(21.5, y - 0.45, "Metal1", "Metal3")
wire(drawing, "Metal3", [(-21.5, PAIR_Y[0] + 10.45), (-21.5, PAIR_Y[1] + 10.45)])
wire(drawing, "Metal3", [(21.5, PAIR_Y[0] - 0.45), (21.5, PAIR_Y[1] - 0.45)])

# pair well on tail, with its ties between the rows
well_y = PAIR_Y[0] + 11.5
taps("ntap1", (-10.5, -0.5, 9.5), well_y)
for x in (-10, 0, 10):
    via(x, well_y + 0.5, "Metal1", "Metal3")
track(well_y + 0.5, -20, 20)
drawing.rect("NWell", pair_left - 1.0, PAIR_Y[0] - 1.0, -pair_left + 1.0, PAIR_Y[1] + 10.62)
drawing.rect("ThickGateOx", pair_left - 0.7, PAIR_Y[0] - 1.2, -pair_left + 0.7, PAIR_Y[1] + 11.7)

# tail from m11 up to the pair
for x in (-20, 20):
    for left, right in tails:
        via(x, left.top_y)
    wire(drawing, "Metal2", [(x, tails[0][0].top_y), (x, PAIR_Y[1] + 11.2)])
    via(x, well_y + 0.5, "Metal2", "Metal3")

# folding nodes f1 (x < 0) and f2 on metal4 from the pair down to m14, m15, m16 and m17
for x, y_top in ((-18.41, PAIR_Y[1] + 5), (18.41, PAIR_Y[1] + 7.5)):
    wire(drawing, "Metal4", [(x, folds[0][0].top_y), (x, y_top)])
    for fold in folds:
        via(x, fold[0].top_y, "Metal1", "Metal4")
    via(x, m16.bottom_y, "Metal1", "Metal4")

# vss
riser("VSS", 0, folds[0][0].bottom_y, 47.3, end="Metal1")
for fold in folds[1:]:
    via(0, fold[0].bottom_y)
riser("VSS", -46.85, 23.3, 35.3, end="Metal1")
riser("VSS", 38.47, 23.3, 35.3, end="Metal1")

# outputs straight up from the nmos cascodes to the pmos cascodes
join(m16.top_right, -2.3, m16.top_y)
join(2.3, m17.top_left, m17.top_y)
for x, net in ((-2.53, "OUTN"), (2.53, "OUTP")):
    risers.append((net, x, m16.top_y, m18.top_y))
    via(x, m16.top_y)
    via(x, m18.top_y)
    wire(drawing, "Metal2", [(x, m16.top_y), (x, m18.top_y)])

# vbn
for x in (-60.96, 60.96):
    for fold in folds:
        via(x, fold[0].gate[1])
    riser("VBN", x, folds[0][0].gate[1], 48.5)
riser("VBN", -47.5, 44.45, 48.5)
riser("VBN", 47.5, 44.45, 48.5)
riser("VBN", 23.23, m5.top_y, 48.5)
riser("VBN", -34, m4.top_y, 48.5)
track(48.5, -60.96, 60.96)

# vcn
riser("VCN", m16.gate_x, m16.gate[1], 49.5)
riser("VCN", m17.gate_x, m17.gate[1], 49.5)
riser("VCN", m7.stripe(1), m7.top_y, 49.5)
riser("VCN", 21, m6.top_y, 49.5)
track(49.5, m16.gate_x, m17.gate_x)

# ib
riser("IB", 30, m1.top_y, 50.5)
riser("IB", m2.gate_x, m2.gate[1], 50.5)
riser("IB", m8.gate_x, m8.gate[1], 50.5)
track(50.5, 30, m8.gate_x)

# vbl
riser("VBL", -10, m33.top_y, 53.5)
riser("VBL", 33, m32.top_y, 53.5)
track(53.5, -10, 33)

# cmfb: cta, ctb, vcm, cmx, cms
riser("CTA", -53.6, 35.3, 43)
riser("CTA", m24.stripe(1), m24.top_y, 43)
track(43, -53.6, m24.stripe(1))
riser("CTB", 53.6, 35.3, 43)
riser("CTB", m25.stripe(1), m25.top_y, 43)
track(43, m25.stripe(1), 53.6)
riser("VCM", m27.gate_x, m27.gate[1], 42)
riser("VCM", m29.gate_x, m29.gate[1], 42)
track(42, m27.gate_x, m29.gate_x)
riser("CMX", m26.stripe(1), m26.top_y, 58.5)
riser("CMX", m28.stripe(1), m28.top_y, 58.5)
riser("CMX", 11, m31.top_y, 58.5)
track(58.5, m26.stripe(1), m28.stripe(1))
riser("CMS", m27.stripe(1), m27.top_y, 59.5)
riser("CMS", m29.stripe(1), m29.top_y, 59.5)
riser("CMS", -11, m30.top_y, 59.5)
riser("CMS", m22.gate_x, m22.gate[1], 59.5)
riser("CMS", m23.gate_x, m23.gate[1], 59.5)
track(59.5, m27.stripe(1), m29.stripe(1))

# vcpa between m9 and m10
riser("VCPA", m10.stripe(0), m10.bottom_y, 79)
riser("VCPA", m9.stripe(1), m9.top_y, 79)
track(79, m10.stripe(0), m9.stripe(1))

# vbp
for x in (-40.5, 40.5):
    for left, right in tails:
        via(x, left.gate[1])
    riser("VBP", x, tails[-1][0].gate[1], 80.5)
    via(x, m4.gate[1])
    wire(drawing, "Metal2", [(x, m4.gate[1]), (x, 80.5)])
riser("VBP", -23, m3.top_y, 80.5)
riser("VBP", m20.gate_x, m20.gate[1], 80.5)
riser("VBP", m21.gate_x, m21.gate[1], 80.5)
riser("VBP", m6.gate_x, m6.gate[1], 80.5)
riser("VBP", 47, m2.top_y, 80.5)
track(80.5, -40.5, 47)

# vcp
riser("VCP", m10.gate_x, m10.gate[1], 84.5)
riser("VCP", m9.gate_x, m9.gate[1], 84.5)
riser("VCP", m18.gate_x, m18.gate[1], 84.5)
riser("VCP", m19.gate_x, m19.gate[1], 84.5)
riser("VCP", m8.stripe(1), m8.top_y, 84.5)
track(84.5, m10.gate_x, m8.stripe(1))

# vdd
for x in (-36, 36):
    for y in (62.3, 71.3) + tuple(left.bottom_y for left, right in tails[:-1]):
        via(x, y)
    riser("VDD", x, tails[-1][0].bottom_y, 62.3, end="Metal1")

# ports
drawing.pin("Metal2", "VDD", -36.15, 64, -35.85, 70)
drawing.pin("Metal1", "VSS", -40, -0.9, -20, -0.5)
drawing.pin("Metal3", "INP", -21.65, PAIR_Y[0] + 11, -21.35, PAIR_Y[1] + 10)
drawing.pin("Metal3", "INN", 21.35, PAIR_Y[0], 21.65, PAIR_Y[1] - 1)
drawing.pin("Metal2", "OUTP", 2.38, 60, 2.68, 66)
drawing.pin("Metal2", "OUTN", -2.68, 60, -2.38, 66)
drawing.pin("Metal1", "SENSEP", m26.gate_x - 0.21, m26.gate[1] - 0.21, m26.gate_x + 0.21, m26.gate[1] + 0.21)
drawing.pin("Metal1", "SENSEN", m28.gate_x - 0.21, m28.gate[1] - 0.21, m28.gate_x + 0.21, m28.gate[1] + 0.21)
drawing.pin("Metal3", "VCM", -20, 41.85, 20, 42.15)
drawing.pin("Metal1", "IB", 30, m1.top_y - 0.2, 33, m1.top_y + 0.2)
drawing.pin("Metal3", "VBL", 0, 53.35, 20, 53.65)

drawing.write(sys.argv[1])
