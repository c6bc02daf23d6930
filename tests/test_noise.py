import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_white_density_integrates_to_root_bandwidth():
    freq = np.logspace(np.log10(500), np.log10(5e3), 101)
    density = np.full_like(freq, 20e-9)
    assert noise.integrate_rms(freq, density, 500, 5e3) == pytest.approx(20e-9 * np.sqrt(4500), rel=1e-3)


def test_flicker_density_integrates_to_log_ratio():
    freq = np.logspace(np.log10(500), np.log10(5e3), 401)
    density = 1e-6 / np.sqrt(freq)
    assert noise.integrate_rms(freq, density, 500, 5e3) == pytest.approx(1e-6 * np.sqrt(np.log(10)), rel=1e-3)


def test_short_spectrum_fails():
    freq = np.logspace(np.log10(600), np.log10(5e3), 50)
    with pytest.raises(ValueError):
        noise.integrate_rms(freq, np.full_like(freq, 1e-8), 500, 5e3)


def test_ktc_matches_hand_figure():
    # 8kT/C at 12.5 fF and 310 K, in 4.5 kHz of 1.6 MHz, over a gain of 100
    expected = np.sqrt(8 * 1.380649e-23 * 310.15 / 12.5e-15 * 4500 / 1.6e6) / 100
    assert noise.ktc_input_rms(12.5e-15, 12.5e-15, 100.0, 37.0) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.88e-6, rel=0.01)


def test_ktc_unequal_capacitors_both_orders():
    first = noise.ktc_input_rms(10e-15, 20e-15, 100.0, 37.0)
    second = noise.ktc_input_rms(20e-15, 10e-15, 100.0, 37.0)
    assert first == pytest.approx(second)
    assert first > noise.ktc_input_rms(20e-15, 20e-15, 100.0, 37.0)


def test_ktc_falls_with_gain():
    assert noise.ktc_input_rms(12.5e-15, 12.5e-15, 50.0, 37.0) == pytest.approx(
        2 * noise.ktc_input_rms(12.5e-15, 12.5e-15, 100.0, 37.0))


def test_integrator_capacitors_are_read():
    sampling, dac = noise.integrator_caps((CASES / "noise_integrator.sp").read_text())
    assert sampling == [pytest.approx(1.5e-3 * 2.83e-6 ** 2 + 40e-12 * 4 * 2.83e-6)] * 2
    assert dac == [pytest.approx(1.5e-3 * 4e-6 * 2e-6 + 40e-12 * 2 * 6e-6)]


def test_integrator_without_dac_fails():
    text = (CASES / "noise_integrator.sp").read_text().replace("xcd", "xcq")
    with pytest.raises(ValueError):
        noise.integrator_caps(text)


def test_garbled_spectrum_fails():
    with pytest.raises(ValueError):
        noise.read_spectrum(CASES / "noise_garbled.txt")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(ValueError):
        noise.read_spectrum(tmp_path / "spectrum.txt")
