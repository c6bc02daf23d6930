import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from modulator_coefficients import REFERENCE_SPAN, run_loop, sine


def density(bits):
    return sum(1 for bit in bits if bit > 0) / len(bits)


def test_density_follows_dc_input():
    for level in (0.2, -0.2):
        bits, _, _ = run_loop([level] * 4096, 0.25, 0.5, 0.25)
        assert abs(density(bits) - (0.5 + level / 1.2)) < 0.002


def test_swing_within_budget_at_minus_3_dbfs():
    amplitude = REFERENCE_SPAN * 10 ** (-3 / 20)
    _, v1_peak, v2_peak = run_loop(sine(amplitude, 8192), 0.25, 0.5, 0.25)
    assert v1_peak / 2 < 0.25
    assert v2_peak / 2 < 0.25


def test_equal_capacitors_in_integrator_2_exceed_swing():
    amplitude = REFERENCE_SPAN * 10 ** (-3 / 20)
    _, v1_peak, _ = run_loop(sine(amplitude, 8192), 0.25, 0.5, 0.5)
    assert v1_peak / 2 > 0.25
