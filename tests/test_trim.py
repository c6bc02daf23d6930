import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def high_pass(freq, low, gain=100.0):
    s = 1j * freq
    return np.abs(gain * (s / low) / (1 + s / low))


def band_pass(freq, low, high, gain=100.0):
    return high_pass(freq, low, gain) / np.abs(1 + 1j * freq / high)


def test_first_order_corner_known_answer():
    freq = np.logspace(1, 5, 161)
    assert trim.low_corner(freq, high_pass(freq, 200.0)) == pytest.approx(200.0, rel=0.01)


def test_corner_scales_with_pole():
    freq = np.logspace(1, 5, 161)
    assert trim.low_corner(freq, high_pass(freq, 400.0)) == pytest.approx(400.0, rel=0.01)


def test_band_pass_corner_is_taken_from_the_peak():
    # poles at 200 Hz and 8.3 kHz: the peak is 0.11 dB down, so the 3 dB point sits just above 200 Hz
    freq = np.logspace(1, 5, 321)
    fine = np.logspace(2, 3, 100001)
    response = band_pass(fine, 200.0, 8.3e3)
    expected = fine[np.argmin(np.abs(response - band_pass(freq, 200.0, 8.3e3).max() / np.sqrt(2)))]
    assert trim.low_corner(freq, band_pass(freq, 200.0, 8.3e3)) == pytest.approx(expected, rel=0.005)


def test_nearest_code_both_orders():
    assert trim.nearest_code({3: 190.0, 4: 215.0}) == 3
    assert trim.nearest_code({4: 215.0, 3: 190.0}) == 3
    assert trim.nearest_code({3: 180.0, 4: 205.0}) == 4
    assert trim.nearest_code({4: 205.0, 3: 180.0}) == 4


def test_nearest_code_is_geometric():
    # 150 Hz is 1.33x low, 260 Hz 1.30x high, so the higher code wins
    assert trim.nearest_code({0: 150.0, 1: 260.0}) == 1


def test_flat_response_fails():
    freq = np.logspace(1, 5, 161)
    with pytest.raises(ValueError):
        trim.low_corner(freq, np.ones_like(freq))


def test_garbled_response_fails():
    with pytest.raises(ValueError):
        trim.read_response(CASES / "trim_garbled.txt")


def test_missing_response_fails(tmp_path):
    with pytest.raises(ValueError):
        trim.read_response(tmp_path / "code8.txt")


def test_written_response_reads_back(tmp_path):
    freq = np.logspace(1, 5, 161)
    np.savetxt(tmp_path / "code8.txt", np.column_stack([freq, high_pass(freq, 200.0)]))
    assert trim.low_corner(*trim.read_response(tmp_path / "code8.txt")) == pytest.approx(200.0, rel=0.01)


def test_prediction_follows_twelve_plus_code():
    # 160 Hz at code 8 asks for 20 * 200 / 160 = 25 units, code 13; 250 Hz asks for 16 units, code 4
    assert trim.predicted_code(160.0) == 13
    assert trim.predicted_code(250.0) == 4


def test_prediction_stays_in_range():
    assert trim.predicted_code(20.0) == 15
    assert trim.predicted_code(2000.0) == 0
    with pytest.raises(ValueError):
        trim.predicted_code(-200.0)


def test_search_stops_when_neighbours_bracket_the_target():
    assert trim.next_codes({8: 180.0, 9: 190.0, 10: 201.0}) == []
    assert trim.next_codes({10: 201.0, 9: 190.0, 8: 180.0}) == []


def test_search_steps_towards_the_target():
    assert trim.next_codes({8: 150.0, 9: 160.0, 10: 170.0}) == [11]
    assert trim.next_codes({8: 250.0, 9: 260.0, 10: 270.0}) == [7]
    assert trim.next_codes({6: 190.0, 8: 210.0}) == [7]


def test_search_ends_at_the_ends_of_the_range():
    assert trim.next_codes({14: 150.0, 15: 160.0}) == []
    assert trim.next_codes({0: 250.0, 1: 260.0}) == []


def test_start_nodesets_read_back_the_search_solution(tmp_path):
    path = tmp_path / "code3.ns"
    path.write_text("* Intermediate Transient Solution\n.ic v(outp) = 0.601\n.ic v(xlna.xp) = 0.412\n")
    text = trim.start_nodesets(path)
    assert text.splitlines() == [".nodeset v(outp) = 0.601", ".nodeset v(xlna.xp) = 0.412"]


def test_garbled_or_missing_start_fails(tmp_path):
    path = tmp_path / "code3.ns"
    path.write_text(".ic v(outp) = 0.601\n.ic v(xlna.xp) 0.412\n")
    with pytest.raises(ValueError):
        trim.start_nodesets(path)
    path.write_text("* nothing\n")
    with pytest.raises(ValueError):
        trim.start_nodesets(path)
    with pytest.raises(ValueError):
        trim.start_nodesets(tmp_path / "code4.ns")


def fake_check(runs, failing):
    def run(name, text):
        runs.append((name, text))
        if name in failing:
            raise trim.lna_deck.SimulationError(f"{name}: 'Transient op' in the log")
        return ""
    return run


@pytest.fixture
def search_solution(tmp_path, monkeypatch):
    (tmp_path / "code15.ns").write_text(".ic v(xlna.xp) = 0.331\n")
    monkeypatch.setattr(trim, "check_deck", lambda code, temp, vdd, start="": f"code {code} at {temp} C {vdd} V\n{start}")
    return tmp_path


def test_check_starts_from_the_search_solution(search_solution, monkeypatch):
    runs = []
    monkeypatch.setattr(trim.lna_deck, "run", fake_check(runs, failing=()))
    assert trim.run_check(15, "20", "1.08", search_solution) == "search solution"
    assert [name for name, _ in runs] == ["check"]
    assert ".nodeset v(xlna.xp) = 0.331" in runs[0][1]


def test_failed_check_runs_again_from_the_lna_nodeset(search_solution, monkeypatch):
    runs = []
    monkeypatch.setattr(trim.lna_deck, "run", fake_check(runs, failing=("check",)))
    assert trim.run_check(15, "20", "1.08", search_solution) == "lna nodeset"
    assert [name for name, _ in runs] == ["check", "check_nodeset"]
    assert ".nodeset" not in runs[1][1]
    assert runs[1][1].startswith("code 15 at 20 C 1.08 V")


def test_check_failing_from_both_starts_runs_from_the_closed_solution(search_solution, monkeypatch):
    runs = []
    (search_solution / "closed.ns").write_text(".ic v(xlna.xp) = 0.329\n")
    monkeypatch.setattr(trim, "closed_deck", lambda code, temp, vdd: f"closed {code} at {temp} C {vdd} V\n")
    monkeypatch.setattr(trim.lna_deck, "run", fake_check(runs, failing=("check", "check_nodeset")))
    assert trim.run_check(15, "50", "1.08", search_solution) == "solution with settle closed"
    assert [name for name, _ in runs] == ["check", "check_nodeset", "check_closed", "check_from_closed"]
    assert runs[2][1] == "closed 15 at 50 C 1.08 V\n"
    assert ".nodeset v(xlna.xp) = 0.329" in runs[3][1]


def test_check_failing_from_every_start_fails(search_solution, monkeypatch):
    runs = []
    (search_solution / "closed.ns").write_text(".ic v(xlna.xp) = 0.329\n")
    monkeypatch.setattr(trim, "closed_deck", lambda code, temp, vdd: "closed\n")
    monkeypatch.setattr(trim.lna_deck, "run", fake_check(runs, failing=("check", "check_nodeset", "check_from_closed")))
    with pytest.raises(trim.lna_deck.SimulationError):
        trim.run_check(15, "20", "1.08", search_solution)


def test_closed_deck_closes_settle_at_the_check_supply(monkeypatch):
    monkeypatch.setattr(trim.lna_deck, "header", lambda temp, vdd: f"* header {temp} {vdd}")
    monkeypatch.setattr(trim.lna_deck, "netlist", lambda: "* cells")
    monkeypatch.setattr(trim.lna_deck, "circuit", lambda code, code_nodes: f"vt0 t0 0 0\nvsettle settle 0 0\n")
    text = trim.closed_deck(15, "50", "1.08")
    assert "vsettle settle 0 1.08\n" in text and "vsettle settle 0 0\n" not in text
    assert "wrnodev closed.ns" in text and "* header 50 1.08" in text
    monkeypatch.setattr(trim.lna_deck, "circuit", lambda code, code_nodes: "vt0 t0 0 0\n")
    with pytest.raises(ValueError):
        trim.closed_deck(15, "50", "1.08")


def test_check_without_a_search_solution_fails(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(trim.lna_deck, "run", fake_check(runs, failing=()))
    with pytest.raises(ValueError):
        trim.run_check(15, "20", "1.08", tmp_path)
    assert runs == []


def test_nearest_solved_code_both_sides():
    assert trim.nearest_solved(13, {8: 150.0, 12: 190.0}) == 12
    assert trim.nearest_solved(9, {12: 190.0, 8: 150.0}) == 8
    with pytest.raises(ValueError):
        trim.nearest_solved(13, {})


def test_failed_search_runs_again_from_the_nearest_code(search_solution, monkeypatch):
    runs = []
    monkeypatch.setattr(trim, "search_deck", lambda code, start="": f"search {code}\n{start}")
    monkeypatch.setattr(trim.lna_deck, "run", fake_check(runs, failing=("search14",)))
    trim.run_search(14, {8: 150.0, 15: 210.0}, search_solution)
    assert [name for name, _ in runs] == ["search14", "search14_from15"]
    assert ".nodeset v(xlna.xp) = 0.331" in runs[1][1]


def test_first_search_failing_fails(search_solution, monkeypatch):
    runs = []
    monkeypatch.setattr(trim, "search_deck", lambda code, start="": f"search {code}\n{start}")
    monkeypatch.setattr(trim.lna_deck, "run", fake_check(runs, failing=("search8",)))
    with pytest.raises(trim.lna_deck.SimulationError):
        trim.run_search(8, {}, search_solution)
    assert [name for name, _ in runs] == ["search8"]
