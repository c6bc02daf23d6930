import pathlib
import random
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from sinc3 import FULL_SCALE_WORD, Sinc3, decimate  # noqa: E402

RELEASE = 255
FIRST_WORD = RELEASE + 192


def run(bits):
    return decimate([(True, True, bit) for bit in bits])


def test_release_and_first_word():
    words, release = run([0] * 1000)
    assert release == RELEASE
    assert [index for index, _ in words] == list(range(FIRST_WORD, 1000, 64))


def test_all_ones_and_all_zeros():
    words, _ = run([1] * 1000)
    assert {word for _, word in words} == {FULL_SCALE_WORD}
    words, _ = run([0] * 1000)
    assert {word for _, word in words} == {0}


def test_quarter_density():
    words, _ = run([1 if index % 4 == 0 else 0 for index in range(1000)])
    assert {word for _, word in words} == {FULL_SCALE_WORD // 4}


def test_impulse_response_is_three_boxcars():
    boxcar = numpy.ones(64)
    kernel = numpy.convolve(numpy.convolve(boxcar, boxcar), boxcar)
    strobe = FIRST_WORD + 3 * 64
    for tap in (0, 1, 40, 94, 95, 150, 189):
        bits = [0] * 1000
        bits[strobe - 3 - tap] = 1
        words = dict(run(bits)[0])
        assert words[strobe] == kernel[tap]
    bits = [0] * 1000
    bits[strobe - 2] = 1
    bits[strobe - 195] = 1
    assert dict(run(bits)[0])[strobe] == 0


def test_enable_low_clears():
    sinc3 = Sinc3()
    for _ in range(300):
        sinc3.edge(True, True, 1)
    assert sinc3.edge(True, False, 1) == (0, False, True)
    assert sinc3.integrator1 == sinc3.integrator3 == sinc3.settle_count == 0


def test_against_rtl(tmp_path):
    generator = random.Random(20260101)
    inputs = []
    for index in range(2600):
        rst_n = not (index < 3 or 1500 <= index < 1503)
        en = not 900 <= index < 910
        inputs.append((rst_n, en, generator.random() < 0.3 + 0.4 * (index % 700) / 700))
    (tmp_path / "inputs.txt").write_text("".join(f"{int(rst_n)} {int(en)} {int(bs)}\n"
                                                 for rst_n, en, bs in inputs))

    binary = tmp_path / "decimator_replay"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary),
                    str(ROOT / "tests/decimator_replay.sv"), str(ROOT / "rtl/decimator.sv")], check=True)
    subprocess.run(["vvp", "-n", str(binary), f"+inputs={tmp_path / 'inputs.txt'}",
                    f"+outputs={tmp_path / 'outputs.txt'}"], check=True, capture_output=True)
    lines = (tmp_path / "outputs.txt").read_text().split("\n")
    assert not [line for line in lines if line.startswith("unknown")]
    rtl_words = [(int(line.split()[1]), int(line.split()[2])) for line in lines if line.startswith("word")]
    rtl_releases = [int(line.split()[1]) for line in lines if line.startswith("release")]

    words, release = decimate(inputs)
    assert len(rtl_words) > 15
    assert words == rtl_words
    assert rtl_releases[-1] == release
