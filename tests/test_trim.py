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
