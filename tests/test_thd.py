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


def run_script(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "thd.py"), *args], env=env,
                          capture_output=True, text=True)


def figures(text):
    return {name: float(number) for name, number in (line.split(" = ") for line in text.strip().splitlines())}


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
    found = figures(result.stdout)
    assert found["thd_db"] == pytest.approx(-40, abs=0.5)
    assert found["hd3_db"] == pytest.approx(-40, abs=0.5)


def test_third_harmonic_alone_leaves_out_the_second():
    time, value = tone(third_db=-60, second_db=-46)
    assert thd.harmonic_db(time, value, 1e3, 3, 500, 5e3) == pytest.approx(-60, abs=0.3)
    assert thd.harmonic_db(time, value, 1e3, 2, 500, 5e3) == pytest.approx(-46, abs=0.3)


def test_records_keep_their_own_names(tmp_path):
    for name, level in (("small.txt", -62), ("large.txt", -50)):
        time, value = tone(third_db=level)
        np.savetxt(tmp_path / name, np.column_stack([time, value]))
    for order in (("small.txt", "large.txt"), ("large.txt", "small.txt")):
        args = []
        for file in order:
            args += ["--record", file, file.split(".")[0]]
        result = run_script(tmp_path, *args)
        assert result.returncode == 0
        found = figures(result.stdout)
        assert found["small_hd3_db"] == pytest.approx(-62, abs=0.5)
        assert found["large_hd3_db"] == pytest.approx(-50, abs=0.5)


def test_one_missing_record_fails(tmp_path):
    time, value = tone(third_db=-40)
    np.savetxt(tmp_path / "small.txt", np.column_stack([time, value]))
    result = run_script(tmp_path, "--record", "small.txt", "small", "--record", "large.txt", "large")
    assert result.returncode != 0


def test_harmonic_outside_band_fails():
    time, value = tone(third_db=-40)
    with pytest.raises(ValueError):
        thd.harmonic_db(time, value, 1e3, 3, 500, 2.5e3)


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
