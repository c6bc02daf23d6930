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


def test_spectrum_columns_known_answer():
    # input noise 30 nV/rtHz at 1 kHz falling as 1/rtf, output noise 95 / sqrt(1 + (f / 7 kHz)^2) times it
    freq, density, gain = noise.read_spectrum(CASES / "noise_spectrum.txt")
    assert freq[0] == pytest.approx(500) and freq[-1] == pytest.approx(5e3)
    assert np.interp(1e3, freq, density) == pytest.approx(30e-9, rel=1e-3)
    assert np.interp(1e3, freq, gain) == pytest.approx(95 / np.sqrt(1 + (1 / 7) ** 2), rel=1e-4)
    assert noise.integrate_rms(freq, density, 500, 5e3) == pytest.approx(30e-9 * np.sqrt(1e3 * np.log(10)), rel=1e-3)


def fake_simulation(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "37")
    monkeypatch.setattr(noise, "noise_deck", lambda temp, vdd: "")

    def run(name, text):
        (tmp_path / "spectrum.txt").write_text((CASES / "noise_spectrum.txt").read_text())
        return ""
    monkeypatch.setattr(noise.lna_deck, "run", run)


def test_bench_figures_known_answer(monkeypatch, tmp_path, capsys):
    fake_simulation(monkeypatch, tmp_path)
    monkeypatch.setattr(noise, "INTEGRATOR", CASES / "noise_integrator.sp")
    assert noise.main() == 0
    output = capsys.readouterr().out
    sampling = 1.5e-3 * 2.83e-6 ** 2 + 40e-12 * 4 * 2.83e-6
    dac = 1.5e-3 * 4e-6 * 2e-6 + 40e-12 * 2 * 6e-6
    lna = 30e-9 * np.sqrt(1e3 * np.log(10))
    ktc = np.sqrt(4 * 1.380649e-23 * 310.15 * (1 / sampling + 1 / dac) * 4500 / 1.6e6) / (95 / np.sqrt(1 + (1 / 7) ** 2))
    figures = dict(line.split(" = ") for line in output.splitlines())
    assert float(figures["lna_uvrms"]) == pytest.approx(lna * 1e6, abs=2e-3)
    assert float(figures["ktc_uvrms"]) == pytest.approx(ktc * 1e6, abs=2e-3)
    assert float(figures["irn_uvrms"]) == pytest.approx(np.hypot(lna, ktc) * 1e6, abs=2e-3)


@pytest.mark.parametrize("case", ["missing", "no_capacitors"])
def test_bench_without_integrator_capacitors_fails(monkeypatch, tmp_path, capsys, case):
    fake_simulation(monkeypatch, tmp_path)
    integrator = tmp_path / "integrator.sp"
    if case == "no_capacitors":
        text = (CASES / "noise_integrator.sp").read_text()
        integrator.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xc")) + "\n")
    monkeypatch.setattr(noise, "INTEGRATOR", integrator)
    assert noise.main() != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "integrator" in output.err
