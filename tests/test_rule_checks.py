import ast
import functools
import json
import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rule_checks.py"
DRAW = ROOT / "tests" / "cases" / "draw_layouts.py"
VIOLATION = re.compile(r"^(\S+) (\S+) at \(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\) um: ")


def klayout_python():
    python = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
    if not Path(python).is_file():
        pytest.fail(f"no python with the klayout module: {python} does not exist, set PYTHON_EXE")
    return python


@functools.cache
def kit_layer_map():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the kit's layer map cannot be read")
    lyp = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    layers = {}
    for properties in ElementTree.parse(lyp).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


def box(name, left, bottom, right, top):
    layer, datatype = kit_layer_map()[name if "." in name else name + ".drawing"]
    return [layer, datatype, left, bottom, right, top]


# substrate tie cases

def tie(x, y, contact=True, nwell=False):
    boxes = [box("Activ", x, y, x + 1, y + 1), box("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    if contact:
        boxes.append(box("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    if nwell:
        boxes.append(box("NWell", x - 1, y - 1, x + 2, y + 2))
    return boxes


def tie_layout(reach, diagonal):
    # N+ bar to the right of a tie at (0, 0) to (1, 1), and a small N+ square whose far
    # corner lies on the diagonal from the tie's corner
    corner = 1 + diagonal / 2 ** 0.5
    return (tie(0, 0)
            + [box("Activ", 2, 0, 1 + reach, 1)]
            + [box("Activ", corner - 0.2, corner - 0.2, corner, corner)])


def tie_pass():
    return tie_layout(19.9, 19.9) + [box("NWell", 40, 0, 50, 10), box("Activ", 42, 2, 48, 8)]


def tie_fail():
    return (tie_layout(20.1, 20.1)
            + tie(100, 0, contact=False) + [box("Activ", 102, 0, 104, 1)]
            + tie(200, 0, nwell=True) + [box("Activ", 205, 0, 207, 1)])


TIE_FAIL_PLACES = [
    (21.0, 0.0, 21.1, 1.0),
    (102.0, 0.0, 104.0, 1.0),
    (205.0, 0.0, 207.0, 1.0),
]

TIE_FAIL_DIAGONAL = 1 + 20.1 / 2 ** 0.5


# wide-metal spacing cases

def wide_pair(layer, x, y, width, space, run, neighbor, margin):
    # wide line below, a neighbor above it over the given run, and the gap between them
    wide_top = y + width
    boxes = [box(layer, x, y, x + run + 2 * margin, wide_top),
             box(layer, x + margin, wide_top + space, x + margin + run, wide_top + space + neighbor)]
    return boxes, (x + margin, wide_top, x + margin + run, wide_top + space)


# limit cases of each rule: width, space and run, just inside and just outside, and two wide lines
def spacing_cases(rule, layer, space, width, run, neighbor, margin):
    clear_width = width + max(0.1, width / 5)
    clear_space = round(space - 0.03, 3)
    clear_run = run * 2
    clear_run = clear_run or 1.0
    inside = [(width, clear_space, clear_run, neighbor), (clear_width, space, clear_run, neighbor),
              (clear_width, space, clear_run, clear_width)]
    if run:
        inside.append((clear_width, clear_space, run, neighbor))
    outside = [(width + 0.01, clear_space, clear_run, neighbor), (clear_width, space - 0.01, clear_run, neighbor),
               (clear_width, clear_space, run + 0.01, neighbor), (clear_width, space - 0.01, clear_run, clear_width)]
    pitch = clear_run + 2 * margin + 10 * space + 10
    cases = {}
    for kind, limits in (("inside", inside), ("outside", outside)):
        cases[kind] = [(rule, layer, *wide_pair(layer, index * pitch, 0, *case, margin))
                       for index, case in enumerate(limits)]
    return cases


def spacing_layouts(rules):
    passing, failing, expected = [], [], []
    for row, rule in enumerate(rules):
        cases = spacing_cases(*rule)
        lift = row * 60
        for _, _, boxes, _ in cases["inside"]:
            passing += [[*shape[:3], shape[3] + lift, shape[4], shape[5] + lift] for shape in boxes]
        for name, layer, boxes, gap in cases["outside"]:
            failing += [[*shape[:3], shape[3] + lift, shape[4], shape[5] + lift] for shape in boxes]
            expected.append((name, layer, (gap[0], gap[1] + lift, gap[2], gap[3] + lift), rule[2]))
    return passing, failing, expected


METAL1_RULES = [("M1.e", "Metal1", 0.22, 0.3, 0.0, 0.16, 1.0),
                ("M1.f", "Metal1", 0.6, 10.0, 10.0, 0.16, 1.0)]
METALN_RULES = [rule for n in range(2, 6)
                for rule in ((f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0, 0.2, 1.0),
                             (f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0, 0.2, 1.0))]
TOPMETAL2_RULES = [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 2.0, 10.0)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_checks")
    metal1 = spacing_layouts(METAL1_RULES)
    metaln = spacing_layouts(METALN_RULES)
    topmetal2 = spacing_layouts(TOPMETAL2_RULES)
    cells = {
        "tie_pass": {"tie_pass": tie_pass()},
        "tie_fail": {"tie_fail": tie_fail()},
        "metal1_pass": {"metal1_pass": metal1[0]},
        "metal1_fail": {"metal1_fail": metal1[1]},
        "metaln_pass": {"metaln_pass": metaln[0]},
        "metaln_fail": {"metaln_fail": metaln[1]},
        "topmetal2_pass": {"topmetal2_pass": topmetal2[0]},
        "topmetal2_fail": {"topmetal2_fail": topmetal2[1]},
        "no_cell": {},
        "empty_cell": {"empty_cell": []},
        "two_tops": {"first": tie_pass(), "second": tie_fail()},
        "named": {"other": tie_pass(), "named": tie_fail()},
    }
    drawings = [{"path": str(folder / f"{name}.gds"), "cells": content} for name, content in cells.items()]
    subprocess.run([klayout_python(), str(DRAW)], input=json.dumps(drawings), text=True, check=True)

    paths = {name: folder / f"{name}.gds" for name in cells}
    paths["text"] = folder / "text.gds"
    paths["text"].write_text("not a layout\n")
    paths["truncated"] = folder / "truncated.gds"
    paths["truncated"].write_bytes(paths["tie_pass"].read_bytes()[:100])
    expected = {"metal1": metal1[2], "metaln": metaln[2], "topmetal2": topmetal2[2]}
    return paths, expected


def check(path, *options):
    return subprocess.run([klayout_python(), str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=60)


def violations(result):
    found = []
    for line in result.stdout.splitlines():
        match = VIOLATION.match(line)
        if match:
            found.append((match[1], match[2], tuple(float(value) for value in match.groups()[2:])))
    return found


def assert_summary(result, count):
    assert result.stdout.splitlines()[-1].endswith(f": {count} violation{'' if count == 1 else 's'}"), \
        result.stdout + result.stderr
    assert result.returncode == (0 if count == 0 else 1)


def contains(outer, point):
    return outer[0] <= point[0] <= outer[2] and outer[1] <= point[1] <= outer[3]


def test_layer_table_matches_the_kit():
    tree = ast.parse(SCRIPT.read_text())
    table = next(ast.literal_eval(node.value) for node in tree.body
                 if isinstance(node, ast.Assign) and node.targets[0].id == "LAYERS")
    kit = kit_layer_map()
    for name, source in table.items():
        assert kit[name if "." in name else name + ".drawing"] == source, name


def test_ties_within_reach_pass(drawn):
    paths, _ = drawn
    result = check(paths["tie_pass"])
    assert violations(result) == []
    assert_summary(result, 0)


def test_far_nplus_is_found_where_it_lies(drawn):
    paths, _ = drawn
    result = check(paths["tie_fail"])
    found = violations(result)
    assert all(rule == "LU.b" and layer == "Activ" for rule, layer, _ in found)
    places = [place for _, _, place in found]
    for expected in TIE_FAIL_PLACES:
        assert any(place == pytest.approx(expected, abs=0.001) for place in places), (expected, places)

    # only the far corner of the diagonal square lies beyond 20 um
    corner = TIE_FAIL_DIAGONAL
    diagonal = [place for place in places if place not in TIE_FAIL_PLACES]
    assert len(diagonal) == 1
    assert diagonal[0][2:] == pytest.approx((corner, corner), abs=0.001)
    assert diagonal[0][0] > corner - 0.2 and diagonal[0][1] > corner - 0.2
    assert_summary(result, 4)


@pytest.mark.parametrize("name", ["metal1", "metaln", "topmetal2"])
def test_spacing_limits_just_inside_pass(drawn, name):
    paths, _ = drawn
    result = check(paths[f"{name}_pass"])
    assert violations(result) == []
    assert_summary(result, 0)


@pytest.mark.parametrize("name", ["metal1", "metaln", "topmetal2"])
def test_spacing_limits_just_outside_are_found_at_the_gap(drawn, name):
    paths, expected = drawn
    result = check(paths[f"{name}_fail"])
    found = violations(result)
    for rule, layer, gap, space in expected[name]:
        center = ((gap[0] + gap[2]) / 2, (gap[1] + gap[3]) / 2)
        near = (gap[0] - space, gap[1] - 0.001, gap[2] + space, gap[3] + 0.001)
        hits = [place for found_rule, found_layer, place in found
                if (found_rule, found_layer) == (rule, layer) and contains(place, center)]
        assert len(hits) == 1, (rule, gap, found)
        assert contains(near, hits[0][:2]) and contains(near, hits[0][2:]), (rule, gap, hits)
    assert_summary(result, len(expected[name]))


def test_top_cell_named_like_the_file_or_given(drawn):
    paths, _ = drawn
    assert_summary(check(paths["named"]), 4)
    assert check(paths["two_tops"]).returncode == 2
    assert_summary(check(paths["two_tops"], "--top", "first"), 0)
    assert_summary(check(paths["two_tops"], "--top", "second"), 4)
    assert check(paths["two_tops"], "--top", "third").returncode == 2


@pytest.mark.parametrize("name, message", [("missing", "no such file"), ("text", "cannot be read"),
                                           ("truncated", "cannot be read"), ("no_cell", "no top cell"),
                                           ("empty_cell", "is empty")])
def test_bad_input_fails(drawn, name, message):
    paths, _ = drawn
    result = check(paths.get(name, paths["tie_pass"].with_name("missing.gds")))
    assert result.returncode == 2
    assert message in result.stderr
    assert "violation" not in result.stdout


def make_rules(build, drawn_leaves):
    return subprocess.run(["make", "-s", "-C", str(ROOT), "rules", f"BUILD={build}", f"DRAWN={drawn_leaves}"],
                          capture_output=True, text=True, timeout=60)


def test_make_rules_with_no_leaf_drawn(tmp_path):
    result = make_rules(tmp_path, "")
    assert result.returncode == 0
    assert "no leaf is drawn yet" in result.stdout


def test_make_rules_fails_on_a_missing_or_unreadable_leaf(drawn, tmp_path):
    paths, _ = drawn
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "tie_pass.gds").write_bytes(paths["tie_pass"].read_bytes())
    (tmp_path / "gds" / "garbled.gds").write_text("not a layout\n")
    assert make_rules(tmp_path, "tie_pass").returncode == 0
    assert make_rules(tmp_path, "tie_pass missing").returncode != 0
    assert make_rules(tmp_path, "garbled tie_pass").returncode != 0
