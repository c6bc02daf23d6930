import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lna_deck  # noqa: E402
import stability  # noqa: E402

LOG = """Note: Simulation executed from .control section
integrator 1: loop gain 58.8 dB at 10 Hz, crossover 1.6e7 Hz, margin 84.6 deg
int_pm_deg = 95.281
int_cm_pm_deg = 81.976
"""


def test_known_figures_are_read_exactly():
    found = stability.figures(LOG, ("int_pm_deg", "int_cm_pm_deg"))
    assert found == {"int_pm_deg": 95.281, "int_cm_pm_deg": 81.976}


def test_figures_are_not_swapped():
    found = stability.figures(LOG, ("int_cm_pm_deg", "int_pm_deg"))
    assert found["int_pm_deg"] > found["int_cm_pm_deg"]


def test_missing_figure_fails():
    with pytest.raises(lna_deck.SimulationError):
        stability.figures(LOG, ("int_pm_deg", "lna_pm_deg"))


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        stability.figures("int_pm_deg = 9x5\n", ("int_pm_deg",))


def test_missing_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(lna_deck.SimulationError):
        stability.deck("stability_int")
