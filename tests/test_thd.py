import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import thd  # noqa: E402

CASES = ROOT / "tests" / "cases"


def tone(third_db=None, second_db=None, periods=8, freq=1e3, step=2e-6):
    time = 4e-3 + np.arange(int(round(periods / freq / step)) + 1) * step
    value = 0.2 * np.sin(2 * np.pi * freq * time + 0.3) + 0.01
    if third_db is not None:
        value += 0.2 * 10 ** (third_db / 20) * np.sin(2 * np.pi * 3 * freq * time + 1.1)
    if second_db is not None:
        value += 0.2 * 10 ** (second_db / 20) * np.cos(2 * np.pi * 2 * freq * time)
    return time, value


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "thd.py")], env=env,
                          capture_output=True, text=True)


def test_pure_sine_is_clean():
    time, value = tone()
    assert thd.thd_db(time, value, 1e3, 500, 5e3) < -100


def test_third_harmonic_known_answer():
    time, value = tone(third_db=-40)
    assert thd.thd_db(time, value, 1e3, 500, 5e3) == pytest.approx(-40, abs=0.5)


def test_two_harmonics_add_in_power():
    time, value = tone(third_db=-40, second_db=-46)
    expected = 10 * np.log10(10 ** -4 + 10 ** -4.6)
    assert thd.thd_db(time, value, 1e3, 500, 5e3) == pytest.approx(expected, abs=0.1)


def test_harmonics_above_band_are_left_out():
    time, value = tone(third_db=-40)
    assert thd.thd_db(time, value, 1e3, 500, 2.5e3) < -100


def test_script_reads_deck_output(tmp_path):
    time, value = tone(third_db=-40)
    np.savetxt(tmp_path / "lna_thd.txt", np.column_stack([time, value]))
    result = run_script(tmp_path)
    assert result.returncode == 0
    name, number = result.stdout.strip().split(" = ")
    assert name == "thd_db"
    assert float(number) == pytest.approx(-40, abs=0.5)


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "lna_thd.txt").write_text((CASES / "thd_garbled.txt").read_text())
    assert run_script(tmp_path).returncode != 0


def test_uneven_grid_fails(tmp_path):
    time, value = tone()
    time[10] += 1e-7
    np.savetxt(tmp_path / "uneven.txt", np.column_stack([time, value]))
    with pytest.raises(ValueError):
        thd.read_wave(tmp_path / "uneven.txt")
