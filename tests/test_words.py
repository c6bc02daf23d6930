import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches/words.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def gain(*arguments):
    result = run(*arguments)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "gain_db"
    return float(value)


def test_known_gain():
    assert gain(CASES / "words_40db.txt") == pytest.approx(40, abs=0.05)


def test_double_amplitude():
    assert gain(CASES / "words_46db.txt") == pytest.approx(46.02, abs=0.05)


def test_start_time_drops_settling_words():
    assert abs(gain(CASES / "words_settling.txt") - 40) > 0.5
    assert gain(CASES / "words_settling.txt", "--start", 260) == pytest.approx(40, abs=0.05)


def test_electrode_amplitude_argument():
    assert gain(CASES / "words_40db.txt", "--amplitude", 4e-3) == pytest.approx(40 - 6.02, abs=0.05)


def test_wrong_frequency_finds_no_tone():
    assert gain(CASES / "words_40db.txt", "--frequency", 4e3) < 30


@pytest.mark.parametrize("name", ["words_bad_line.txt", "words_empty.txt", "words_few.txt", "missing.txt"])
def test_bad_input_fails(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
