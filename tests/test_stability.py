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


PROBED_DECK = """lna probe
xlna vdd 0 inp inn oap oan outp outn cm ib_lna settle biasp biasn lna
vpp outp oap dc 0 ac 1
vpn outn oan dc 0 ac -1
rload outp outn 50meg
.control
op
.endc
.end
"""


def test_unprobed_deck_ties_the_ota_outputs_to_the_load():
    text = stability.unprobed(PROBED_DECK)
    assert "xlna vdd 0 inp inn outp outn outp outn cm" in text
    assert "vpp " not in text and "vpn " not in text
    assert "wrnodev unprobed.ns" in text


def test_deck_without_probes_fails():
    with pytest.raises(lna_deck.SimulationError):
        stability.unprobed(PROBED_DECK.replace("vpn outn oan dc 0 ac -1\n", ""))


def test_probed_nodesets_carry_the_outputs_to_the_ota_side(tmp_path):
    path = tmp_path / "unprobed.ns"
    path.write_text("* Intermediate Transient Solution\n.ic v(outn) = 0.599023\n.ic v(outp) = 0.599384\n"
                    ".ic v(xlna.xp) = 0.3871\n")
    text = stability.probed_nodesets(path)
    assert ".nodeset v(oap) = 0.599384" in text
    assert ".nodeset v(oan) = 0.599023" in text
    assert ".nodeset v(xlna.xp) = 0.3871" in text


def test_garbled_or_missing_solution_fails(tmp_path):
    path = tmp_path / "unprobed.ns"
    path.write_text(".ic v(outp) = 0.6\n.ic v(outn) 0.6\n")
    with pytest.raises(lna_deck.SimulationError):
        stability.probed_nodesets(path)
    path.write_text(".ic v(outp) = 0.6\n")
    with pytest.raises(lna_deck.SimulationError):
        stability.probed_nodesets(path)
    with pytest.raises(lna_deck.SimulationError):
        stability.probed_nodesets(tmp_path / "absent.ns")
