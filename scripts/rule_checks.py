import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer and datatype of the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# the reach of a tie is a polygon inscribed in its circle, with a vertex on each axis and
# diagonal, so it falls short of the circle by 6 nm at most and errs towards a violation
DISC_SIDES = 128

# rule, layer, space (um), width above (um), parallel run above (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 0.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class InputError(Exception):
    pass


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot be read ({error})") from None

    tops = layout.top_cells()
    names = sorted(cell.name for cell in tops)
    if not tops:
        raise InputError(f"{path}: no top cell")
    if top_name is None:
        if len(tops) == 1:
            top_name = names[0]
        elif path.stem in names:
            top_name = path.stem
        else:
            raise InputError(f"{path}: {len(tops)} top cells and none named {path.stem}, give one with --top")
    top = layout.cell(top_name)
    if top is None:
        raise InputError(f"{path}: no cell named {top_name}")
    if top.bbox().empty():
        raise InputError(f"{path}: top cell {top_name} is empty")
    return layout, top


def shapes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def disc(radius):
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def substrate_tie_violations(layout, top):
    dbu = layout.dbu
    layer = {name: shapes(layout, top, name)
             for name in ("Activ", "Cont", "pSD", "nSD.block", "NWell", "PWell.block", "DigiSub")}

    # wells and diffusions as the kit's deck derives them
    digisub = layer["DigiSub"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = db.Region(top.bbox()) - layer["PWell.block"] - layer["NWell"] - digisub_gap
    nactiv = layer["Activ"] - (layer["pSD"] + layer["nSD.block"])
    pactiv = layer["Activ"] & layer["pSD"]
    nact_fet = nactiv & pwell
    ptap = pactiv & pwell

    ties = ptap.overlapping(layer["Cont"])
    reach = ties.minkowski_sum(disc(TIE_REACH / dbu))
    uncovered = nact_fet - reach

    for polygon in uncovered.each():
        yield f"LU.b Activ at {place(polygon.bbox(), dbu)}: N+ farther than {TIE_REACH:g} um from a substrate tie"


def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def spacing_violations(layout, top):
    dbu = layout.dbu
    for rule, name, space, width, run in SPACING_RULES:
        metal = shapes(layout, top, name)
        if metal.is_empty():
            continue

        half_width = round(width / dbu / 2)
        wide = metal.sized(-half_width).sized(half_width)
        if wide.is_empty():
            continue

        # shielding is off because a wide line's own edges, which lie on the metal's edges,
        # would otherwise shield it from another wide line
        pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1,
                                       shielded=False)

        seen = set()
        for pair in pairs.each():
            key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
            if key in seen:
                continue
            seen.add(key)
            yield (f"{rule} {name} at {place(pair.bbox(), dbu)}: space {pair.distance() * dbu:.3f} um beside "
                   f"a line wider than {width:g} um over a run above {run:g} um, {space:g} um needed")


def main():
    parser = argparse.ArgumentParser(description="Substrate-tie distance and wide-metal spacing of one GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell, or the one named like the file)")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
    except InputError as error:
        print(f"rule_checks: {error}, no rule was checked", file=sys.stderr)
        return 2

    count = 0
    for violation in (*substrate_tie_violations(layout, top), *spacing_violations(layout, top)):
        print(violation)
        count += 1

    print(f"{top.name} in {arguments.gds}: {count} violation{'' if count == 1 else 's'}")
    return 0 if count == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
