import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def exponential(time, start, tau, final):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def write_table(path, names, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_exponential_known_answer():
    time = np.linspace(0, 200e-6, 20001)
    value = exponential(time, 0, 10e-6, 0.6)
    settled, final = settle.settle_time(time, value, 0, 200e-6, 10e-3, 5e-6)
    assert final == pytest.approx(0.6, abs=1e-4)
    assert settled == pytest.approx(10e-6 * np.log(0.6 / 10e-3), rel=0.01)


def test_time_counts_from_the_event():
    time = np.linspace(0, 300e-6, 30001)
    value = exponential(time, 100e-6, 10e-6, 0.6)
    settled, _ = settle.settle_time(time, value, 100e-6, 300e-6, 10e-3, 5e-6)
    assert settled == pytest.approx(10e-6 * np.log(0.6 / 10e-3), rel=0.01)


def test_falling_node_settles_like_a_rising_one():
    time = np.linspace(0, 200e-6, 20001)
    rising = exponential(time, 0, 10e-6, 0.6)
    falling = 1.2 - rising
    up, _ = settle.settle_time(time, rising, 0, 200e-6, 10e-3, 5e-6)
    down, _ = settle.settle_time(time, falling, 0, 200e-6, 10e-3, 5e-6)
    assert up == pytest.approx(down, rel=1e-6)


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
    write_table(tmp_path / "startup.txt", ["v(a)"], time, [exponential(time, 0, 10e-6, 0.6)])
    result = subprocess.run(
        [sys.executable, str(Path(settle.__file__)), "startup.txt", "0,200e-6"],
        capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode == 0
    value = float(result.stdout.split("settle_us =")[1])
    assert value == pytest.approx(41.0, rel=0.02)


@pytest.mark.parametrize("case", ["settle_garbled.txt", "settle_no_header.txt", "missing.txt"])
def test_bad_input_fails(case):
    result = subprocess.run(
        [sys.executable, str(Path(settle.__file__)), case, "0,1e-3"],
        capture_output=True, text=True, env={"SIGNOFF_DIR": str(CASES), "PATH": ""})
    assert result.returncode != 0
