import pathlib
import re
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import loop_error  # noqa: E402
MV_PER_WORD = 1.2e3 / 2 ** 18


def run(words, bits, lna="loop_lna.txt", *arguments, folder=CASES):
    return subprocess.run([sys.executable, str(ROOT / "benches/loop_error.py"), "--words", str(folder / words),
                            "--bits", str(folder / bits), "--lna", str(folder / lna), *arguments],
                           capture_output=True, text=True)


def figures(*arguments, **options):
    result = run(*arguments, **options)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.strip().splitlines())}


def kernel():
    boxcar = numpy.ones(64)
    return numpy.convolve(numpy.convolve(boxcar, boxcar), boxcar)


def flipped_edges(bits):
    match = re.search(r"edges (\d+) and (\d+) and edge (\d+) flipped", (CASES / bits).read_text())
    return [int(group) for group in match.groups()]


def worst_of(edges):
    """Largest word deviation that the given flips of equal sign make, and its strobe edge."""
    taps = kernel()
    strobes = range(451, 1000, 64)
    deviations = [(sum(taps[strobe - 3 - edge] for edge in edges if 0 <= strobe - 3 - edge < len(taps)), strobe)
                  for strobe in strobes]
    return max(deviations)


def strobe_time_us(strobe):
    return (1000.0 + strobe * 312.5 + 156.25) * 1e-3


def test_ideal_bits_give_no_deviation():
    result = figures("loop_words.txt", "loop_bits.txt")
    assert result["loop_error_mv"] == 0
    assert result["loop_error_words"] == 7
    assert result["loop_ideal_error_mv"] < 0.3


def test_loop_without_restart_stays_near_zero():
    assert figures("loop_words_continuous.txt", "loop_bits_continuous.txt")["loop_error_mv"] < 0.3


@pytest.mark.parametrize("name", ["pair_early", "pair_late"])
def test_flips_in_both_orders(name):
    first, second, single = flipped_edges(f"loop_bits_{name}.txt")
    pair, pair_strobe = worst_of([first, second])
    alone, _ = worst_of([single])
    assert pair > 1.9 * alone
    result = figures(f"loop_words_{name}.txt", f"loop_bits_{name}.txt")
    assert result["loop_error_mv"] == pytest.approx(pair * MV_PER_WORD, abs=1e-3)
    assert result["loop_error_at_us"] == pytest.approx(strobe_time_us(pair_strobe), abs=1e-3)


def test_one_flip_alone(tmp_path):
    words = (CASES / "loop_words_pair_early.txt").read_text().splitlines(keepends=True)
    clean = (CASES / "loop_words.txt").read_text().splitlines(keepends=True)
    _, _, single = flipped_edges("loop_bits_pair_early.txt")
    alone, strobe = worst_of([single])
    kept = [flipped if not flipped.startswith("#") and abs(float(flipped.split()[0]) * 1e-3 - strobe_time_us(strobe)) < 1
            else original for flipped, original in zip(words, clean)]
    (tmp_path / "words.txt").write_text("".join(kept))
    result = figures("words.txt", str(CASES / "loop_bits.txt"), str(CASES / "loop_lna.txt"), folder=tmp_path)
    assert alone * MV_PER_WORD == pytest.approx(14.06, abs=0.02)
    assert result["loop_error_mv"] == pytest.approx(alone * MV_PER_WORD, abs=1e-3)


@pytest.mark.parametrize("words, bits, lna, message", [
    ("loop_words.txt", "loop_bits_hole.txt", "loop_lna.txt", "between the edges"),
    ("loop_words.txt", "loop_bits_garbled.txt", "loop_lna.txt", "must be 0 or 1"),
    ("loop_words.txt", "loop_bits.txt", "loop_lna_garbled.txt", "not finite"),
    ("loop_words_short.txt", "loop_bits_short.txt", "loop_lna.txt", "at least 4 needed"),
    ("loop_words.txt", "loop_bits_short.txt", "loop_lna.txt", "follows no logged clock edge"),
    ("loop_words_short.txt", "loop_bits.txt", "loop_lna.txt", "no run word"),
    ("words_missing.txt", "loop_bits.txt", "loop_lna.txt", "No such file"),
    ("loop_bits.txt", "loop_bits.txt", "loop_lna.txt", "expected 'time_ns word'"),
])
def test_bad_inputs_fail(words, bits, lna, message):
    result = run(words, bits, lna)
    assert result.returncode != 0
    assert message in result.stderr
    assert "loop_error_mv" not in result.stdout


def test_unreadable_lna_row_fails(tmp_path):
    rows = (CASES / "loop_lna.txt").read_text().splitlines(keepends=True)
    rows[400] = rows[400].split()[0] + " 0.01O\n"
    (tmp_path / "lna.txt").write_text("".join(rows))
    result = run(str(CASES / "loop_words.txt"), str(CASES / "loop_bits.txt"), "lna.txt", folder=tmp_path)
    assert result.returncode != 0
    assert "unreadable voltage" in result.stderr


def test_lna_rows_must_cover_the_run(tmp_path):
    rows = (CASES / "loop_lna.txt").read_text().splitlines(keepends=True)
    (tmp_path / "lna.txt").write_text("".join(rows[:700]))
    result = run(str(CASES / "loop_words.txt"), str(CASES / "loop_bits.txt"), "lna.txt", folder=tmp_path)
    assert result.returncode != 0
    assert "no LNA row" in result.stderr


def test_restart_deviation_takes_the_words_whose_span_holds_a_restart():
    period = 312.5e-9
    word = 64 * period
    pairs = [(141e-6 + index * word, deviation) for index, deviation in enumerate([1e-4, 2e-4, 9e-4, 3e-4, 4e-4])]
    # a restart 1 us before the third word lies in the spans of the third, fourth and fifth
    assert loop_error.restart_deviation(pairs, [pairs[2][0] - 1e-6], period) == (3, pytest.approx(9e-4))
    assert loop_error.restart_deviation(list(reversed(pairs)), [pairs[2][0] - 1e-6], period) == (3, pytest.approx(9e-4))
    # one after the last word is in no span, one long before the first neither
    assert loop_error.restart_deviation(pairs, [pairs[-1][0] + 1e-6, 10e-6], period) == (0, 0.0)
    assert loop_error.restart_deviation(pairs, [pairs[0][0]], period)[0] == 3


def test_restart_figures_on_the_command_line():
    clean = figures("loop_words.txt", "loop_bits.txt")
    held = figures("loop_words.txt", "loop_bits.txt", "loop_lna.txt", "--restart", "150")
    assert held["restart_words"] >= 1 and held["restart_loop_error_mv"] <= clean["loop_error_mv"] + 1e-9
    assert figures("loop_words.txt", "loop_bits.txt", "loop_lna.txt", "--restart", "10")["restart_words"] == 0
    assert "restart_words" not in clean
