import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
RELEASE_US = 80.9375


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches/words.py"), "--release", str(RELEASE_US),
                           *map(str, arguments)], capture_output=True, text=True)


def figures(*arguments):
    result = run(*arguments)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.strip().splitlines())}


@pytest.mark.parametrize("name", ["words_40db.txt", "words_40db_peak.txt", "words_40db_rising.txt",
                                  "words_long.txt"])
def test_known_gain_through_the_decay(name):
    assert figures(CASES / name)["gain_db"] == pytest.approx(40, abs=0.01)


def test_double_amplitude():
    assert figures(CASES / "words_46db.txt")["gain_db"] == pytest.approx(46.02, abs=0.01)


def test_decay_sign_and_offset():
    falling = figures(CASES / "words_40db.txt")
    rising = figures(CASES / "words_40db_rising.txt")
    assert falling["offset_mv"] == pytest.approx(4, abs=0.01)
    assert rising["offset_mv"] == pytest.approx(4, abs=0.01)
    assert falling["decay_mv"] < -30
    assert rising["decay_mv"] > 3


def test_corner_of_another_process():
    assert figures(CASES / "words_40db_fast.txt")["gain_db"] == pytest.approx(40, abs=0.01)


def test_residual():
    assert figures(CASES / "words_40db.txt")["fit_residual_mv"] < 0.01
    assert figures(CASES / "words_40db_ripple.txt")["fit_residual_mv"] == pytest.approx(0.5, abs=0.02)


def test_electrode_amplitude_argument():
    assert figures(CASES / "words_40db.txt", "--amplitude", 4e-3)["gain_db"] == pytest.approx(40 - 6.02, abs=0.01)


def test_wrong_frequency_finds_no_tone():
    assert figures(CASES / "words_40db.txt", "--frequency", 5e3)["gain_db"] < 30


@pytest.mark.parametrize("name", ["words_bad_line.txt", "words_backwards.txt", "words_empty.txt",
                                  "words_short.txt", "words_early.txt", "missing.txt"])
def test_bad_input_fails(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""


def test_release_is_required():
    result = subprocess.run([sys.executable, str(ROOT / "benches/words.py"), str(CASES / "words_40db.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["words_sinc3_40db.txt", "words_sinc3_40db_peak.txt"])
def test_sinc3_words_with_both_decays(name):
    # 40 dB mid-band, 200 Hz and 7 kHz edges, sinc3 droop: 39.344 dB at 2.5 kHz
    assert figures(CASES / name)["gain_db"] == pytest.approx(39.3437, abs=0.002)


def test_sinc3_words_double_amplitude():
    assert figures(CASES / "words_sinc3_46db.txt")["gain_db"] == pytest.approx(39.3437 + 6.0206, abs=0.002)


def test_edge_of_another_process():
    # edges of 6.7 and 7.7 kHz fitted with the 7 kHz default
    assert figures(CASES / "words_sinc3_40db_slow_edge.txt")["gain_db"] == pytest.approx(39.2990, abs=0.06)
    assert figures(CASES / "words_sinc3_40db_fast_edge.txt", "--corner", 230)["gain_db"] \
        == pytest.approx(39.4209, abs=0.06)
    assert figures(CASES / "words_sinc3_40db_slow_edge.txt", "--edge", 6.7e3)["gain_db"] \
        == pytest.approx(39.2990, abs=0.002)


def test_without_the_edge_decay_the_short_window_reads_low():
    # an edge far above the band leaves the upper edge's start transient to the other terms
    assert figures(CASES / "words_sinc3_40db.txt", "--edge", 200e3)["gain_db"] < 39.3437 - 0.1
