#!/usr/bin/env python3
import sys

UNIT = "5.7u"
CIN_UNITS = 107
CF_UNITS = 1
PITCH = 120
ROW_PITCH = 140
ROW_UNITS = 12
SYMBOL = "sg13g2_pr/cap_cmim.sym"
# output loads, which set the upper edge and the cmfb margin
# one mim may cover 5625 um2 at most, so each 15 pF load is two 70.695 um squares with the
# capacitance, edge included, of one 100 um square
LOADS = (("CLP1", "70.695u", "OUTP", "VSS"), ("CLP2", "70.695u", "OUTP", "VSS"),
         ("CLN1", "70.695u", "OUTN", "VSS"), ("CLN2", "70.695u", "OUTN", "VSS"),
         ("CLD", "73u", "OUTP", "OUTN"))
GROUPS = (("CIN", "P", "cin p"), ("CIN", "N", "cin n"), ("CF", "P", "cf p"), ("CF", "N", "cf n"),
          ("DUMMY", None, "dummies"))
PORTS = (("INP", "ipin"), ("INN", "ipin"), ("XP", "iopin"), ("XN", "iopin"),
         ("OUTP", "iopin"), ("OUTN", "iopin"), ("VSS", "iopin"))


def layout():
    # both halves interleaved in a checkerboard, feedback units at the centre
    units = 2 * (CIN_UNITS + CF_UNITS)
    side = 1
    while side * side < units:
        side += 1
    if side % 2:
        side += 1
    cells = [(row, col) for row in range(side) for col in range(side)]
    centre = (side - 1) / 2
    cells.sort(key=lambda rc: ((rc[0] - centre) ** 2 + (rc[1] - centre) ** 2, rc))
    roles = {}
    wanted = {"P": CF_UNITS, "N": CF_UNITS}
    for row, col in cells:
        half = "P" if (row + col) % 2 == 0 else "N"
        if wanted[half]:
            roles[(row, col)] = ("CF", half)
            wanted[half] -= 1
    count = {"P": 0, "N": 0}
    for row, col in sorted(cells):
        if (row, col) in roles:
            continue
        half = "P" if (row + col) % 2 == 0 else "N"
        if count[half] < CIN_UNITS:
            roles[(row, col)] = ("CIN", half)
            count[half] += 1
        else:
            roles[(row, col)] = ("DUMMY", None)
    if count["P"] != CIN_UNITS or count["N"] != CIN_UNITS:
        raise SystemExit("array too small for the input units")
    for row in range(-1, side + 1):
        for col in range(-1, side + 1):
            if (row, col) not in roles:
                roles[(row, col)] = ("DUMMY", None)
    return roles


def nets(role, half):
    # top plate on X
    if role == "CIN":
        return ("X" + half, "IN" + half)
    if role == "CF":
        return ("X" + half, "OUTN" if half == "P" else "OUTP")
    return ("VSS", "VSS")


def units_by_role():
    groups = {}
    for index, (cell, role) in enumerate(sorted(layout().items())):
        groups.setdefault(role, []).append("C%d" % (index + 1))
    return groups


class Sheet:
    def __init__(self):
        self.texts, self.wires, self.parts = [], [], []
        self.labels = 0

    def wire(self, *points, net):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wires.append("N %d %d %d %d {lab=%s}" % (x1, y1, x2, y2, net))

    def label(self, x, y, net, right):
        self.labels += 1
        self.parts.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}"
                          % (x, y, int(right), self.labels, net))

    def cap(self, x, y, name, side):
        self.parts.append("C {%s} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}"
                          % (SYMBOL, x, y, name, side, side))

    def array(self, x0, names, top, bottom, title):
        # top plates on a spine at the left, bottom plates on one at the right
        columns = min(len(names), ROW_UNITS)
        left, right = x0 - 40, x0 + (columns - 1) * PITCH + 40
        self.texts.append("T {%s} %d %d 0 0 0.3 0.3 {}" % (title, left, -150))
        rows = [names[start:start + columns] for start in range(0, len(names), columns)]
        for number, row in enumerate(rows):
            y = number * ROW_PITCH
            xs = [x0 + column * PITCH for column in range(len(row))]
            for x, name in zip(xs, row):
                self.cap(x, y, name, UNIT)
            self.wire((left, y - 30), *[(x, y - 30) for x in xs], net=top)
            self.wire(*[(x, y + 30) for x in xs], (right, y + 30), net=bottom)
            if number:
                self.wire((left, y - ROW_PITCH - 30), (left, y - 30), net=top)
                self.wire((right, y - ROW_PITCH + 30), (right, y + 30), net=bottom)
        last = (len(rows) - 1) * ROW_PITCH
        self.wire((right, last + 30), (right, last + 70), net=bottom)
        self.label(right, last + 70, bottom, right=True)
        if top == bottom:
            self.wire((left, last - 30), (left, last + 70), (right, last + 70), net=top)
        else:
            self.wire((left, -70), (left, -30), net=top)
            self.label(left, -70, top, right=False)
        return right + 40

    def loads(self, x0):
        # CLD across the outputs between the halves of CLP and CLN
        (plus1, plus_side, plus_net, ground), (plus2, *_), (minus1, minus_side, minus_net, _), (minus2, *_), \
            (across, across_side, *_) = LOADS
        self.texts.append("T {output loads, which set the upper edge\nand the cmfb margin} %d %d 0 0 0.3 0.3 {}"
                          % (x0 - 60, -150))
        for offset, name, side in ((0, plus1, plus_side), (160, plus2, plus_side), (320, across, across_side),
                                   (480, minus1, minus_side), (640, minus2, minus_side)):
            self.cap(x0 + offset, 0, name, side)
        self.wire((x0 - 60, -30), (x0, -30), (x0 + 160, -30), (x0 + 320, -30), net=plus_net)
        self.label(x0 - 60, -30, plus_net, right=False)
        self.wire((x0 + 320, 30), (x0 + 320, 80), (x0 + 400, 80), (x0 + 400, -80), (x0 + 480, -80),
                  (x0 + 640, -80), (x0 + 700, -80), net=minus_net)
        self.wire((x0 + 480, -80), (x0 + 480, -30), net=minus_net)
        self.wire((x0 + 640, -80), (x0 + 640, -30), net=minus_net)
        self.label(x0 + 700, -80, minus_net, right=True)
        self.wire((x0, 30), (x0, 130), (x0 + 160, 130), (x0 + 480, 130), (x0 + 640, 130), (x0 + 700, 130), net=ground)
        for offset in (160, 480, 640):
            self.wire((x0 + offset, 30), (x0 + offset, 130), net=ground)
        self.label(x0 + 700, 130, ground, right=True)


def main():
    sheet = Sheet()
    units = units_by_role()
    x = 0
    for role, half, title in GROUPS:
        names = units[(role, half)]
        top, bottom = nets(role, half)
        count = "%d unit%s" % (len(names), "s" if len(names) > 1 else "")
        x = sheet.array(x, names, top, bottom, "%s, %s" % (title, count)) + 400
    sheet.loads(x + 60)
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {typed out by cells/lna_caps.py} -300 -500 0 0 0.3 0.3 {}",
           "T {unit 5.7 um square, 49.6 fF; cin %d units, cf %d unit per side} -300 -470 0 0 0.2 0.2 {}"
           % (CIN_UNITS, CF_UNITS)]
    out += sheet.texts + sheet.wires + sheet.parts
    for index, (net, kind) in enumerate(PORTS):
        out.append("C {%s.sym} -300 %d 0 0 {name=p%d lab=%s}" % (kind, -400 + 20 * index, index + 1, net))
    sys.stdout.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
