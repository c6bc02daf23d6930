import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def run(deck, standin, tmp_path):
    # the stand-in cell goes where signoff puts the extracted one
    text = (ROOT / "benches" / deck).read_text()
    cell = (CASES / standin).read_text() if standin else ""
    path = tmp_path / deck
    path.write_text(text.replace("\n.end\n", "\n" + cell + ".end\n"))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return result, figures


def test_ratio_counts_the_crossed_coupling_against_the_feedback(tmp_path):
    _, figures = run("caps_ratio.sp", "lna_caps_standin.sp", tmp_path)
    assert figures["ratio"] == pytest.approx([130, 130], rel=1e-3)


def test_feedback_to_the_wrong_output_reads_negative(tmp_path):
    _, figures = run("caps_ratio.sp", "lna_caps_crossed_standin.sp", tmp_path)
    assert figures["ratio"] == pytest.approx([-104, -104], rel=1e-3)


def test_leakage_is_the_current_out_of_a(tmp_path):
    _, figures = run("settle_leak.sp", "settle_switch_standin.sp", tmp_path)
    assert figures["leak_a_pa"] == pytest.approx([0.2], rel=1e-3)
    assert figures["leak_b_pa"] == pytest.approx([-0.1], rel=1e-3)


def test_string_is_five_elements_of_the_stepped_resistance(tmp_path):
    _, figures = run("pseudo_res_r.sp", "pseudo_res_standin.sp", tmp_path)
    assert figures["r_gohm"] == pytest.approx([5], rel=1e-3)
    assert figures["string_gohm"] == pytest.approx([25], rel=1e-3)


def test_code_deck_follows_twelve_plus_code(tmp_path):
    _, figures = run("hp_bias_code.sp", "hp_bias_standin.sp", tmp_path)
    assert figures["code0_na"] == pytest.approx([12], rel=1e-3)
    assert figures["code8_na"] == pytest.approx([20], rel=1e-3)
    assert figures["ratio_15_0"] == pytest.approx([2.25], rel=1e-3)
    assert figures["step_7_8_pct"] == pytest.approx([100 / 19], rel=1e-3)


@pytest.mark.parametrize("deck", ["caps_ratio.sp", "settle_leak.sp", "pseudo_res_r.sp", "hp_bias_code.sp"])
def test_missing_cell_gives_no_figure(deck, tmp_path):
    result, figures = run(deck, None, tmp_path)
    assert not figures


def test_string_deck_wires_the_five_elements_to_the_follower(tmp_path):
    # halves of 2.5 GOhm with 100 GOhm from each midpoint to LS, solved as a ladder;
    # one element stepped alone and multiplied by five would read 24.70
    _, figures = run("pseudo_res_r.sp", "pseudo_res_hold_standin.sp", tmp_path)
    assert figures["string_gohm"] == pytest.approx([18.137], rel=1e-3)
