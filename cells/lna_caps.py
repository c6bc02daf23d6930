#!/usr/bin/env python3
import sys

UNIT = "5.7u"
CIN_UNITS = 107
CF_UNITS = 1
PITCH = 80
SYMBOL = "sg13g2_pr/cap_cmim.sym"
# output loads, which set the upper edge and the cmfb margin
# one mim may cover 5625 um2 at most, so each 15 pF load is two 70.695 um squares with the
# capacitance, edge included, of one 100 um square
LOADS = (("CLP1", "70.695u", "OUTP", "VSS"), ("CLP2", "70.695u", "OUTP", "VSS"),
         ("CLN1", "70.695u", "OUTN", "VSS"), ("CLN2", "70.695u", "OUTN", "VSS"),
         ("CLD", "73u", "OUTP", "OUTN"))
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


def main():
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {typed out by cells/lna_caps.py} -300 -500 0 0 0.3 0.3 {}",
           "T {unit 5.7 um square, 49.6 fF; cin %d units, cf %d unit per side} -300 -470 0 0 0.2 0.2 {}"
           % (CIN_UNITS, CF_UNITS)]
    label = 0
    roles = layout()
    for index, ((row, col), (role, half)) in enumerate(sorted(roles.items())):
        x, y = col * PITCH, row * PITCH
        top, bottom = nets(role, half)
        out.append("C {%s} %d %d 0 0 {name=C%d model=cap_cmim w=%s l=%s m=1 spiceprefix=X}"
                   % (SYMBOL, x, y, index + 1, UNIT, UNIT))
        for dy, net in ((-30, top), (30, bottom)):
            label += 1
            out.append("C {lab_pin.sym} %d %d 0 1 {name=l%d sig_type=std_logic lab=%s}" % (x, y + dy, label, net))
    for index, (name, side, top, bottom) in enumerate(LOADS):
        x, y = -200, 200 * index
        out.append("C {%s} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}"
                   % (SYMBOL, x, y, name, side, side))
        for dy, net in ((-30, top), (30, bottom)):
            label += 1
            out.append("C {lab_pin.sym} %d %d 0 1 {name=l%d sig_type=std_logic lab=%s}" % (x, y + dy, label, net))
    for index, (net, kind) in enumerate(PORTS):
        out.append("C {%s.sym} -300 %d 0 0 {name=p%d lab=%s}" % (kind, -400 + 20 * index, index + 1, net))
    sys.stdout.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
