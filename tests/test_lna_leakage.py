import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lna_deck  # noqa: E402
import lna_leakage  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_schematic_replaces_only_its_cell():
    text = (CASES / "leakage_netlist.sp").read_text()
    swapped = lna_deck.schematic(text, "pseudo_res", CASES / "schematic")
    assert "XM1 A G M M" in swapped
    assert "X0 m g A m" not in swapped
    assert "c1 XP INP 5p" in swapped


def test_schematic_without_its_netlist_fails():
    text = (CASES / "leakage_netlist.sp").read_text()
    with pytest.raises(lna_deck.SimulationError):
        lna_deck.schematic(text, "hp_bias", CASES / "schematic")


def test_schematic_of_a_cell_missing_from_the_netlist_fails():
    text = (CASES / "leakage_netlist.sp").read_text().replace("pseudo_res", "other_cell")
    with pytest.raises(lna_deck.SimulationError):
        lna_deck.schematic(text, "pseudo_res", CASES / "schematic")


def test_figures_known_answer():
    result = lna_leakage.figures((CASES / "leakage_log.txt").read_text())
    assert result["if_pa"] == pytest.approx(10.282)
    assert result["x_leakage_fa"] == pytest.approx(21.5)
    assert result["ig_over_if"] == pytest.approx(2.15e-14 / 1.0282e-11)


def test_garbled_log_fails():
    with pytest.raises(ValueError):
        lna_leakage.figures((CASES / "leakage_garbled.txt").read_text())


def test_guard_outside_5_mv_fails():
    text = (CASES / "leakage_log.txt").read_text().replace("guard_mv = 1.9", "guard_mv = 7.5")
    with pytest.raises(ValueError):
        lna_leakage.figures(text)
