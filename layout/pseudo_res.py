import sys

from kit import Drawing, Fingers

ROWS = 1
FINGERS = 13


def stripe(x, index, length):
    return x + index * (length + 0.38) + 0.15


def via(x, y):
    drawing.stack("Metal1", "Metal2", x, y)


def wire(points):
    # metal2 path of 0.3 um, one rectangle a segment
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        drawing.rect("Metal2", min(x1, x2) - 0.15, min(y1, y2) - 0.15, max(x1, x2) + 0.15, max(y1, y2) + 0.15)


drawing = Drawing("pseudo_res")

# replica diode m5, one row of 13 fingers of 0.3 um by 2 um
width = FINGERS * 2.38 + 0.3
for row in range(ROWS):
    y = 4 * row
    drawing.device("pmos", {"w": "%gu" % (0.3 * FINGERS), "l": "2u", "ng": str(FINGERS)}, 0, y)
    drawing.rect("GatPoly", 0.34, y + 0.4, width - 0.34, y + 0.9)
    drawing.rect("Metal1", 0.07, y + 1.1, 61.2, y + 1.4)
    drawing.rect("Metal1", -1.2, y - 1.2, stripe(0, FINGERS, 2) + 0.08, y - 0.9)
    for index in range(FINGERS + 1):
        x = stripe(0, index, 2)
        if index % 2:
            drawing.rect("Metal1", x - 0.08, y + 0.3, x + 0.08, y + 1.4)
            if x < width - 0.5:
                drawing.rect("Cont", x - 0.08, y + 0.58, x + 0.08, y + 0.74)
        else:
            drawing.rect("Metal1", x - 0.08, y - 1.2, x + 0.08, y + 0.3)
    for x in [x for x in (2, 17, 32, 47) if x + 1.6 < width]:
        drawing.device("ntap1", {"w": "1u", "l": "1u"}, x, y - 2.1)
    via(-1, y - 1.05)
    via(61, y + 1.25)
drawing.rect("NWell", -0.6, -2.6, width + 0.6, 4 * ROWS - 3.1)

# balanced element m1 and m2, a at the left, m in the middle, b at the right
drawing.device("pmos", {"w": "0.6u", "l": "2u", "ng": "2"}, 0, 20)
drawing.rect("GatPoly", 0.34, 20.4, 4.72, 20.9)
drawing.rect("Cont", 1.26, 20.58, 1.42, 20.74)
drawing.rect("Metal1", 1.1, 20.5, 1.6, 20.95)
drawing.rect("Metal1", 0.07, 18.8, 0.23, 20.3)
drawing.rect("Metal1", 4.83, 18.8, 4.99, 20.3)
drawing.rect("Metal1", 2.45, 20.3, 2.61, 21.7)
drawing.device("ntap1", {"w": "1u", "l": "1u"}, 2.03, 21.6)
drawing.rect("NWell", -0.5, 19.6, 5.5, 22.9)

# level shift source m6 on vdd
drawing.device("pmos", {"w": "2u", "l": "2u", "ng": "2"}, 10, 20)
drawing.rect("GatPoly", 10.34, 21.1, 14.72, 21.6)
drawing.rect("Cont", 11.26, 21.28, 11.42, 21.44)
drawing.rect("Metal1", 11.1, 21.2, 11.6, 21.65)
drawing.rect("Metal1", 12.45, 18.8, 12.61, 20)
drawing.rect("Metal1", 10.07, 21, 10.23, 23)
drawing.rect("Metal1", 14.83, 21, 14.99, 23)
drawing.rect("Metal1", 10.07, 22.7, 14.99, 23.3)
drawing.device("ntap1", {"w": "1u", "l": "1u"}, 12, 23)
drawing.rect("NWell", 9.5, 19.6, 15.6, 24.3)

# thick-oxide follower m3 and diode m4 in the well on s
drawing.device("pmosHV", {"w": "2u", "l": "1u", "ng": "1"}, 20, 20)
drawing.device("pmosHV", {"w": "6u", "l": "1u", "ng": "3"}, 23, 20)
drawing.rect("GatPoly", 20.34, 22.1, 21.34, 22.7)
drawing.rect("GatPoly", 23.34, 22.1, 27.1, 22.7)
for x in (20, 23):
    drawing.rect("Cont", x + 0.76, 22.36, x + 0.92, 22.52)
    drawing.rect("Metal1", x + 0.6, 22.25, x + 1.1, 22.7)
drawing.rect("Metal1", 23.6, 22.25, 24.61, 22.7)
drawing.rect("Metal1", 24.45, 22, 24.61, 23.5)
drawing.rect("Metal1", 27.21, 22, 27.37, 23.5)
drawing.rect("Metal1", 24.45, 23.1, 27.37, 23.5)
drawing.rect("Metal1", 25.83, 18.5, 25.99, 20)
drawing.rect("Metal1", 20.07, 17, 20.23, 20)
drawing.rect("Metal1", 21.45, 18.5, 21.61, 20)
drawing.rect("Metal1", 23.07, 18.5, 23.23, 20)
drawing.rect("Metal1", 21.45, 18.5, 25.99, 19.3)
drawing.device("ntap1", {"w": "1u", "l": "1u"}, 21.85, 17.7)
drawing.rect("NWell", 19.3, 17.3, 28.3, 22.9)
drawing.rect("ThickGateOx", 19.38, 19.38, 28.2, 22.9)

# gate sink m7, four units of four 1 um fingers in series from vss (left) to g (right)
PITCH = 12.2
units = [Fingers(drawing, "nmosHV", 1, 2, 4, 31 + PITCH * index, 20) for index in range(4)]
for lower, upper in zip(units, units[1:]):
    joint = upper.x - 1.5
    drawing.rect("Metal1", lower.top_right, lower.top + 0.9, joint + 0.21, lower.top + 1.3)
    drawing.rect("Metal1", joint - 0.21, upper.y - 0.9, upper.bottom_left, upper.y - 0.5)
    via(joint, lower.top + 1.1)
    via(joint, upper.y - 0.7)
    wire([(joint, lower.top + 1.1), (joint, upper.y - 0.7)])
for unit in units:
    via(*unit.gate)
    wire([unit.gate, (unit.gate[0], unit.top + 2.2)])
wire([(units[0].gate[0], units[0].top + 2.2), (units[-1].gate[0], units[-1].top + 2.2)])
drain = units[-1].stripe(3)
via(drain, units[-1].top + 1.1)
wire([(drain, units[-1].top + 1.1), (drain, 16), (61, 16)])
drawing.rect("Metal1", 32.3, 18.2, 32.6, 19.2)
drawing.device("ptap1", {}, 32, 17.6)
for x in (55, 78):
    drawing.device("ptap1", {}, x, 17.6)
drawing.rect("Metal1", 32.14, 17.69, 78.64, 18.29)
drawing.rect("Metal1", 32.32, 16.99, 32.74, 17.69)

# midpoint hold switch m8 from m to ls, gate bar below, and its own substrate tie
drawing.device("nmosHV", {"w": "0.3u", "l": "0.45u", "ng": "1"}, 7, 20)
drawing.rect("GatPoly", 7.34, 19.2, 7.79, 19.9)
drawing.rect("GatPoly", 7.3, 18.9, 7.83, 19.3)
drawing.rect("Cont", 7.49, 19.02, 7.65, 19.18)
drawing.rect("Metal1", 7.36, 18.89, 7.78, 19.31)
drawing.rect("Metal1", 7.07, 20.3, 7.23, 24.6)
drawing.rect("Metal1", 7.9, 20.3, 8.06, 21.8)
drawing.device("ptap1", {}, 6.5, 17.0)

# internal nets on metal2
wire([(61, 1.25), (61, 16), (1.35, 16), (1.35, 20.72)])
via(1.35, 20.72)
wire([(-1, -1.05), (-1, 25.5), (24.53, 25.5), (24.53, 23.25)])
via(24.53, 23.25)
via(2.53, 22.1)
wire([(2.53, 22.1), (2.53, 24.6), (20.85, 24.6), (20.85, 22.48)])
via(20.85, 22.48)
via(12.53, 19)
wire([(12.53, 19), (22.34, 19)])
via(22.34, 19)
via(20.15, 17.2)
wire([(20.15, 17.2), (32.53, 17.2)])
via(6.89, 17.39)
wire([(6.89, 17.39), (6.89, 17.2), (20.15, 17.2)])
via(7.15, 24.6)
via(32.53, 17.2)

# ports
drawing.pin("Metal1", "A", 0.07, 18.8, 0.23, 20.3)
drawing.pin("Metal1", "B", 4.83, 18.8, 4.99, 20.3)
drawing.pin("Metal1", "VDD", 10.07, 22.7, 14.99, 23.3)
drawing.pin("Metal1", "PR_BIASP", 11.1, 21.2, 11.6, 21.65)
drawing.pin("Metal1", "PR_BIASN", units[0].gate[0] - 0.21, units[0].gate[1] - 0.21, units[0].gate[0] + 0.21, units[0].gate[1] + 0.21)
drawing.pin("Metal1", "VSS", 32.14, 17.69, 32.64, 18.29)
drawing.pin("Metal1", "LS", 7.9, 21.3, 8.06, 21.8)
drawing.pin("Metal1", "SETTLE", 7.36, 18.89, 7.78, 19.31)

drawing.write(sys.argv[1])
