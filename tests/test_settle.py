import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = str(Path(settle.__file__))


def exponential(time, start, tau, final):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def write_table(path, names, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(folder, *arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""})


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no figure {name} in {output!r}")


def test_exponential_known_answer():
    time = np.linspace(0, 200e-6, 20001)
    value = exponential(time, 0, 10e-6, 0.6)
    settled, final, moved = settle.settle_time(time, value, 0, 200e-6, 10e-3, 20e-6)
    assert final == pytest.approx(0.6, abs=1e-4)
    assert moved < 1e-6
    assert settled == pytest.approx(10e-6 * np.log(0.6 / 10e-3), rel=0.01)


def test_time_counts_from_the_event():
    time = np.linspace(0, 300e-6, 30001)
    value = exponential(time, 100e-6, 10e-6, 0.6)
    settled, _, _ = settle.settle_time(time, value, 100e-6, 300e-6, 10e-3, 20e-6)
    assert settled == pytest.approx(10e-6 * np.log(0.6 / 10e-3), rel=0.01)


def test_falling_node_settles_like_a_rising_one():
    time = np.linspace(0, 200e-6, 20001)
    rising = exponential(time, 0, 10e-6, 0.6)
    up, _, _ = settle.settle_time(time, rising, 0, 200e-6, 10e-3, 20e-6)
    down, _, _ = settle.settle_time(time, 1.2 - rising, 0, 200e-6, 10e-3, 20e-6)
    assert up == pytest.approx(down, rel=1e-6)


def test_slow_ramp_is_not_settled():
    # PR_BIASN at fast in the first landing: 1 mV/us from 20 us to 299 us
    time = np.linspace(0, 300e-6, 961)
    ramp = np.interp(time, [0, 20e-6, 299e-6, 300e-6], [0, 0.015, 0.291, 0.292])
    settled, _, moved = settle.settle_time(time, ramp, 0, 300e-6, 10e-3, 20e-6)
    assert settled is None
    assert moved == pytest.approx(20e-3, rel=0.02)
    with pytest.raises(settle.SettleError):
        settle.worst_settling(["pr_biasn"], time, ramp[:, None], [(0, 300e-6)])


def test_exponential_too_slow_for_the_window_is_not_settled():
    time = np.linspace(0, 150e-6, 1501)
    value = exponential(time, 0, 100e-6, 0.3)
    settled, _, _ = settle.settle_time(time, value, 0, 150e-6, 10e-3, 20e-6)
    assert settled is None


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_node_in_both_orders(order):
    time = np.linspace(0, 200e-6, 20001)
    taus = {"slow": 20e-6, "fast": 5e-6}
    columns = np.column_stack([exponential(time, 0, taus[name], 0.45) for name in order])
    settled, name, _ = settle.worst_settling(list(order), time, columns, [(0, 200e-6)])
    assert name == "slow"
    assert settled == pytest.approx(20e-6 * np.log(0.45 / 10e-3), rel=0.01)


@pytest.mark.parametrize("late_first", [True, False])
def test_worst_segment_in_both_orders(late_first):
    time = np.linspace(0, 400e-6, 40001)
    early = exponential(time, 0, 5e-6, 0.6)
    late = np.where(time < 200e-6, early, exponential(time, 200e-6, 15e-6, 0.6))
    segments = [(0, 190e-6), (200e-6, 400e-6)]
    if late_first:
        segments.reverse()
    settled, _, start = settle.worst_settling(["x"], time, late[:, None], segments)
    assert start == 200e-6
    assert settled == pytest.approx(15e-6 * np.log(0.6 / 10e-3), rel=0.01)


def test_command_prints_figure(tmp_path):
    time = np.linspace(0, 200e-6, 2001)
    write_table(tmp_path / "startup.txt", ["a"], time, [exponential(time, 0, 10e-6, 0.6)])
    result = run(tmp_path, "startup.txt", "first:0,200e-6")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "settle_us") == pytest.approx(41.0, rel=0.02)
    assert figure(result.stdout, "first_a_us") == pytest.approx(41.0, rel=0.02)


def start_up(time, fall, offset, kick, tau=30e-6):
    """A differential output that holds offset while SETTLE is high, then kicks and decays.

    SETTLE starts low for one sample, as the bridge from the decimator does.
    """
    settle_high = np.where((time < fall) & (time > 0), 1.2, 0.0)
    after = np.clip(time - fall, 0, None)
    differential = offset + np.where(time < fall, 0.0, kick * np.exp(-after / tau))
    return settle_high, differential


def write_start_up(folder, offset, kick, words, swing=0.0, swing_at=30e-6):
    time = np.linspace(0, 200e-6, 641)
    settle_high, differential = start_up(time, 80e-6, offset, kick)
    differential = differential + np.where((time > swing_at) & (time < swing_at + 1e-6), swing, 0.0)
    bias = exponential(time, 0, 5e-6, 0.3)
    write_table(folder / "startup.txt", ["bias", "dm", "settle"], time, [bias, differential, settle_high])
    (folder / "words.txt").write_text("".join(f"{moment * 1e9:.3f} {word}\n" for moment, word in words))


WORDS = [(60e-6, 1000), (140.1e-6, 2 ** 17 + 480), (160.1e-6, 2 ** 17 + 470)]
ARGUMENTS = ["startup.txt", "run:0,200e-6", "--differential", "dm", "--settle", "settle", "--words", "words.txt"]


def test_first_word_known_answer(tmp_path):
    write_start_up(tmp_path, 2e-3, 20e-3, WORDS)
    result = run(tmp_path, *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "run_settle_fall_us") == pytest.approx(80, abs=0.5)
    assert figure(result.stdout, "run_first_word_us") == pytest.approx(140.1, abs=0.01)
    expected = 20 * np.exp(-(140.1 - 80) / 30)
    assert figure(result.stdout, "run_first_word_error_mv") == pytest.approx(expected, rel=0.03)
    assert figure(result.stdout, "run_hold_mv") == pytest.approx(2, rel=0.01)
    assert figure(result.stdout, "run_first_word_mv") == pytest.approx(480 / 2 ** 18 * 1.2e3, rel=1e-3)


def test_first_word_is_the_first_after_the_fall(tmp_path):
    write_start_up(tmp_path, 0.0, 20e-3, [(90e-6, 2 ** 17)] + WORDS[1:])
    result = run(tmp_path, *ARGUMENTS)
    assert figure(result.stdout, "run_first_word_us") == pytest.approx(90, abs=0.01)
    assert figure(result.stdout, "run_first_word_error_mv") == pytest.approx(20 * np.exp(-10 / 30), rel=0.03)


def test_kick_not_settled_at_the_first_word_fails(tmp_path):
    write_start_up(tmp_path, 0.0, 80e-3, WORDS)
    result = run(tmp_path, *ARGUMENTS)
    assert result.returncode != 0
    assert "first valid word" in result.stderr


@pytest.mark.parametrize("swing", [8e-3, -8e-3])
def test_output_moving_while_settle_is_high_fails(tmp_path, swing):
    write_start_up(tmp_path, 1e-3, 5e-3, WORDS, swing)
    result = run(tmp_path, *ARGUMENTS)
    assert result.returncode != 0
    assert "while SETTLE is high" in result.stderr


def test_swing_before_the_hold_check_is_left_out(tmp_path):
    write_start_up(tmp_path, 1e-3, 5e-3, WORDS, 8e-3, swing_at=5e-6)
    assert run(tmp_path, *ARGUMENTS).returncode != 0
    result = run(tmp_path, *ARGUMENTS, "--hold-after", "10e-6")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "run_hold_mv") == pytest.approx(1, rel=0.01)
    late = run(tmp_path, *ARGUMENTS, "--hold-after", "4e-6")
    assert late.returncode != 0


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_hold_takes_the_largest_magnitude(tmp_path, offset):
    write_start_up(tmp_path, offset, 0.0, WORDS)
    result = run(tmp_path, *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "run_hold_mv") == pytest.approx(3, rel=0.01)


def test_no_word_after_the_fall_fails(tmp_path):
    write_start_up(tmp_path, 0.0, 0.0, WORDS[:1])
    assert run(tmp_path, *ARGUMENTS).returncode != 0


def test_settle_never_falling_fails(tmp_path):
    time = np.linspace(0, 200e-6, 641)
    write_table(tmp_path / "startup.txt", ["bias", "dm", "settle"], time,
                [exponential(time, 0, 5e-6, 0.3), np.zeros_like(time), np.full_like(time, 1.2)])
    (tmp_path / "words.txt").write_text("140000.0 131072\n")
    assert run(tmp_path, *ARGUMENTS).returncode != 0


@pytest.mark.parametrize("case", ["settle_garbled.txt", "settle_no_header.txt", "settle_short.txt", "missing.txt"])
def test_bad_table_fails(case):
    result = run(CASES, case, "run:0,100e-6")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["settle_words_garbled.txt", "missing_words.txt"])
def test_bad_words_fail(tmp_path, case):
    write_start_up(tmp_path, 0.0, 0.0, WORDS)
    words = CASES / case
    if words.exists():
        (tmp_path / "words.txt").write_text(words.read_text())
    else:
        (tmp_path / "words.txt").unlink()
    assert run(tmp_path, *ARGUMENTS).returncode != 0


def test_segment_without_a_name_is_refused(tmp_path):
    time = np.linspace(0, 200e-6, 2001)
    write_table(tmp_path / "startup.txt", ["a"], time, [exponential(time, 0, 10e-6, 0.6)])
    assert run(tmp_path, "startup.txt", "0,200e-6").returncode != 0


def test_moving_average_known_answer():
    value = np.array([1.0, 3.0, 5.0, 7.0, 9.0])
    assert settle.moving_average(value, 2) == pytest.approx([1.0, 2.0, 4.0, 6.0, 8.0])
    assert settle.moving_average(value, 1) == pytest.approx(value)
    with pytest.raises(settle.SettleError):
        settle.moving_average(value, 0)
    with pytest.raises(settle.SettleError):
        settle.moving_average(value, 6)


def ripple_table(folder):
    # a common mode that settles with 5 us and then moves 15 mV up and down from clock to clock
    time = np.arange(641) * 312.5e-9
    ripple = 0.015 * np.where(np.arange(641) % 2, 1.0, -1.0)
    write_table(folder / "startup.txt", ["cm"], time, [exponential(time, 0, 5e-6, 0.5) + ripple])


def test_clock_ripple_reads_late_unless_averaged(tmp_path):
    ripple_table(tmp_path)
    plain = run(tmp_path, "startup.txt", "first:0,200e-6")
    assert plain.returncode == 0
    assert figure(plain.stdout, "first_cm_us") > 190
    averaged = run(tmp_path, "startup.txt", "first:0,200e-6", "--average", "cm:16")
    assert averaged.returncode == 0, averaged.stderr
    assert figure(averaged.stdout, "first_cm_us") == pytest.approx(5 * np.log(0.5 / 10e-3) + 2.5, abs=1.5)


def test_averaging_keeps_a_slow_ramp_unsettled(tmp_path):
    time = np.arange(641) * 312.5e-9
    write_table(tmp_path / "startup.txt", ["cm"], time, [0.2 + 1000.0 * time])
    result = run(tmp_path, "startup.txt", "first:0,200e-6", "--average", "cm:16")
    assert result.returncode != 0
    assert "has not settled" in result.stderr


@pytest.mark.parametrize("option", ["cm:0", "cm", "cm:x", "nothere:16"])
def test_bad_average_fails(tmp_path, option):
    ripple_table(tmp_path)
    result = run(tmp_path, "startup.txt", "first:0,200e-6", "--average", option)
    assert result.returncode != 0


def test_table_without_a_judged_column_fails(tmp_path):
    time = np.linspace(0, 200e-6, 641)
    settle_high, differential = start_up(time, 80e-6, 0.0, 0.0)
    write_table(tmp_path / "startup.txt", ["dm", "settle"], time, [differential, settle_high])
    (tmp_path / "words.txt").write_text("".join(f"{moment * 1e9:.3f} {word}\n" for moment, word in WORDS))
    result = run(tmp_path, *ARGUMENTS)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
    assert "no column to judge" in result.stderr


FIRST_WORD = ["startup.txt", "run:0,200e-6", "--differential", "dm", "--settle", "settle", "--first-word-after"]


def test_first_word_without_words_known_answer(tmp_path):
    write_start_up(tmp_path, 2e-3, 20e-3, [])
    result = run(tmp_path, *FIRST_WORD, "60e-6")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "run_first_word_us") == pytest.approx(140, abs=0.5)
    assert figure(result.stdout, "run_first_word_error_mv") == pytest.approx(20 * np.exp(-60 / 30), rel=0.05)
    assert "run_first_word_mv" not in result.stdout
    early = run(tmp_path, *FIRST_WORD, "30e-6")
    assert figure(early.stdout, "run_first_word_error_mv") == pytest.approx(20 * np.exp(-30 / 30), rel=0.05)


@pytest.mark.parametrize("after", ["130e-6", "0", "-1e-6"])
def test_first_word_after_the_table_or_not_after_the_fall_fails(tmp_path, after):
    write_start_up(tmp_path, 2e-3, 20e-3, [])
    assert run(tmp_path, *FIRST_WORD, after).returncode != 0


def test_words_and_first_word_after_exclude_each_other(tmp_path):
    write_start_up(tmp_path, 2e-3, 20e-3, WORDS)
    assert run(tmp_path, *ARGUMENTS, "--first-word-after", "60e-6").returncode != 0
