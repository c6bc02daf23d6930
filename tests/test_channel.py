import pathlib
import struct
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
import continuation  # noqa: E402


def test_ascii_raw_and_the_saved_row():
    names, data = continuation.read_raw(CASES / "channel_raw_ascii.txt")
    assert names[0] == "time" and data.shape == (3, 5)
    row = continuation.row_at(names, data, 312.5e-9)
    assert row["v(xchan.xlna.xp)"] == pytest.approx(0.3)
    with pytest.raises(ValueError):
        continuation.row_at(names, data, 400e-9)


def test_binary_raw_reads_the_same_values(tmp_path):
    header = ("Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n").encode()
    path = tmp_path / "b.raw"
    path.write_bytes(header + struct.pack("<4d", 0.0, 0.5, 1e-6, 0.25))
    names, data = continuation.read_raw(path)
    assert names == ["time", "v(a)"]
    assert data[1, 1] == 0.25 and data[1, 0] == 1e-6
    path.write_bytes(header + struct.pack("<3d", 0.0, 0.5, 1e-6))
    with pytest.raises(ValueError):
        continuation.read_raw(path)


def test_garbled_and_missing_raw_fail(tmp_path):
    with pytest.raises(ValueError):
        continuation.read_raw(CASES / "channel_raw_garbled.txt")
    with pytest.raises(OSError):
        continuation.read_raw(tmp_path / "absent.raw")


def test_cards_leave_out_device_nodes_and_currents():
    names, data = continuation.read_raw(CASES / "channel_raw_ascii.txt")
    cards = continuation.node_voltages(continuation.row_at(names, data, 625e-9))
    assert cards == [".ic v(xchan.xlna.xp) = 0.33", ".ic v(energy) = 3"]


def test_stop_time():
    assert continuation.stop_time("doAnalyses: TRAN:  Timestep too small; time = 0.000117344, timestep = 2.5e-20") \
        == pytest.approx(117.344e-6)
    assert continuation.stop_time("No. of Data Rows : 7926") is None
    with pytest.raises(continuation.SimulationError):
        continuation.stop_time("Timestep too small; time = 1e-5\nTimestep too small; time = 2e-5")


def test_log_lines_move_to_absolute_time_and_stop_at_the_restart():
    kept = continuation.read_lines(CASES / "channel_bits.txt", 100e-6, 100e-6 + 600e-9, 4)
    assert [fields for _, fields in kept] == [["0", "1", "0"], ["1", "1", "1"]]
    assert kept[1][0] == pytest.approx(100e-6 + 468.75e-9)
    with pytest.raises(ValueError):
        continuation.read_lines(CASES / "channel_bits.txt", 0.0, 1.0, 2)


def test_a_continuation_shifts_the_sources():
    template = (ROOT / "benches/channel.sp").read_text()
    start = 300 * channel.PERIOD
    text = channel.deck(template, start, 541.5e-6, "20n", [".ic v(a) = 1"], "* cells", "* header")
    assert "vdd vdd 0 {vdd}\n" in text and "vrst rst_source 0 {vdd}\n" in text
    assert "tran 312.5n 447.750000u 0 20n\n" in text and " uic" not in text.split("tran 312.5n", 1)[1].split("\n")[0]
    # 41 periods after the release the tone has turned 41 * 312.5 ns * 2.5 kHz of a cycle
    assert "sin(50m 2m 2.5k 0 0 11.531250000)" in text
    assert ".ic v(a) = 1\n.control" in text
    assert "asettle [settle_d] [settle_drive] logic_out\n" in text


def test_a_continuation_before_the_release_keeps_settle_high_and_the_tone_waiting():
    template = (ROOT / "benches/channel.sp").read_text()
    text = channel.deck(template, 100 * channel.PERIOD, 541.5e-6, "20n", [], "", "")
    assert "asettle [settle_n_d] [settle_drive] logic_out_inverted\n" in text
    # 159 periods before the release
    assert "vtone tone 0 sin(50m 2m 2.5k 49.687500u)\n" in text
    with pytest.raises(channel.SimulationError):
        channel.deck(template, 3 * channel.PERIOD, 541.5e-6, "20n", [], "", "")


def test_a_continuation_needs_settle_in_its_saved_row():
    before, after = 100 * channel.PERIOD, 400 * channel.PERIOD
    channel.settle_state([".ic v(xchan.xlna.xp) = 0.33", ".ic v(settle) = 1.2"], before, 1.2)
    channel.settle_state([".ic v(settle) = 0.001"], after, 1.2)
    for cards, start in (([".ic v(xchan.xlna.xp) = 0.33"], before), ([".ic v(settle) = 0.001"], before),
                         ([".ic v(settle) = 1.2"], after)):
        with pytest.raises(channel.SimulationError):
            channel.settle_state(cards, start, 1.2)


def test_word_means_start_at_the_release():
    import numpy
    release = channel.RELEASE_PERIODS * channel.PERIOD
    times = numpy.arange(1000) * channel.PERIOD
    values = numpy.where(times < release, 9.0, 0.5) + (numpy.arange(1000) % 2) * 0.2
    means = channel.word_means(times, values, release)
    assert len(means) == (1000 - channel.RELEASE_PERIODS) // 64
    assert means == pytest.approx(0.6)
    with pytest.raises(channel.SimulationError):
        channel.word_means(times[:300], values[:300], release)
