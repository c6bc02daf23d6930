import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from modulator import Modulator, expected_density, run  # noqa: E402
from sinc3 import FULL_SCALE_WORD, decimate  # noqa: E402

# (v1, v2, decision) after each of the first four periods at u = 0.1 V from rest, worked by hand
FIRST_PERIODS = [(-0.125, 0.15, 1), (0.05, -0.0625, -1), (-0.075, 0.1125, 1), (0.1, -0.075, -1)]


def trace(**gains):
    modulator = Modulator(**gains)
    states = []
    for _ in FIRST_PERIODS:
        decision = modulator.period(0.1)
        states.append((modulator.v1, modulator.v2, decision))
    return states


def test_first_periods_by_hand():
    for state, expected in zip(trace(), FIRST_PERIODS):
        assert state == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("name", ["input_gain_1", "reference_gain_1", "input_gain_2", "reference_gain_2"])
@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_wrong_coefficient_is_seen(name, factor):
    default = Modulator()
    states = trace(**{name: getattr(default, name) * factor})
    assert any(abs(a - b) > 0.01 for state, expected in zip(states, FIRST_PERIODS)
               for a, b in zip(state, expected))


@pytest.mark.parametrize("volts", [0.3, -0.2, 0.05, -0.5])
def test_density_follows_dc_input(volts):
    bits = run([volts] * 20000)
    assert sum(bits[100:]) / len(bits[100:]) == pytest.approx(expected_density(volts), abs=5e-4)


def test_density_scale_and_sign():
    assert expected_density(0.6) == 1.0
    assert expected_density(-0.3) == 0.25


@pytest.mark.parametrize("volts", [0.2, -0.35])
def test_words_of_a_dc_input(volts):
    bits = run([volts] * 2000)
    words, _ = decimate([(True, True, bit) for bit in bits])
    for _, word in words:
        assert (word / FULL_SCALE_WORD - 0.5) * 1.2 == pytest.approx(volts, abs=1.2e-3)


def test_swing_at_minus_3_dbfs():
    modulator = Modulator()
    amplitude = 0.6 * 10 ** (-3 / 20)
    v1_peak = v2_peak = 0.0
    for index in range(8192):
        modulator.period(amplitude * math.sin(2 * math.pi * 7 * index / 8192))
        v1_peak = max(v1_peak, abs(modulator.v1))
        v2_peak = max(v2_peak, abs(modulator.v2))
    assert v1_peak / 2 < 0.25
    assert v2_peak / 2 < 0.25
