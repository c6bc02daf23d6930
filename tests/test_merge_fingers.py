import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge((CASES / "fingers_extracted.sp").read_text().splitlines()))
    assert set(merged) == {"X0", "X4"}
    values = merge_fingers.parameters(merged["X0"])
    assert values["ng"] == "4"
    assert merge_fingers.number(values["w"]) == pytest.approx(1.2e-6)
    assert values["pre_layout"] == "0"


def test_junctions_follow_the_orientation_of_the_first_finger():
    merged = devices(merge_fingers.merge((CASES / "fingers_extracted.sp").read_text().splitlines()))
    values = merge_fingers.parameters(merged["X0"])
    # drain on A: 57f + 57f from the first and third, 57f + 57f from the as of the others
    assert merge_fingers.number(values["ad"]) == pytest.approx(228e-15)
    assert merge_fingers.number(values["as"]) == pytest.approx(314e-15)
    assert merged["X0"].split()[1:5] == ["A", "A", "B", "B"]


def test_wiring_capacitance_is_kept():
    merged = merge_fingers.merge((CASES / "fingers_extracted.sp").read_text().splitlines())
    assert "Cw0 A B 1f" in merged


def test_netlist_without_devices_fails():
    with pytest.raises(merge_fingers.InputError):
        merge_fingers.merge((CASES / "fingers_garbled.sp").read_text().splitlines())


def test_missing_file_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(CASES / "no_such.sp")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "merge_fingers" in result.stderr
