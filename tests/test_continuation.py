import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import continuation  # noqa: E402
from continuation import PERIOD, SimulationError  # noqa: E402

STOP = 40e-6
ABORT = ("\ntran simulation(s) aborted\nError: incomplete or empty netlist\n"
         "       or no \".plot\", \".print\", or \".fourier\" lines in batch mode;\nno simulations run!\n")


def bit(period):
    return (period * 7) % 3 == 0


class StandIn:
    """A simulator whose runs stop at the given instants in turn and log one bit a clock period and a word
    every 64."""

    def __init__(self, stops=(), log_error=False, replay_error=0, drop_bit_after=None):
        self.stops = list(stops)
        self.log_error = log_error
        self.replay_error = replay_error
        self.drop_bit_after = drop_bit_after
        self.decks = []

    def __call__(self, folder, text, replay, name):
        folder.mkdir(parents=True, exist_ok=True)
        self.decks.append(text)
        start, step = re.fullmatch(r"start (\S+) step (\S+) cards \d+", text).groups()
        start = float(start)
        pending = bool(self.stops) and self.stops[0] > start
        end = self.stops.pop(0) if pending else STOP

        # rows at every clock period start up to the end
        count = int(round((end - start) / PERIOD + 1e-6)) + 1
        moments = [index * PERIOD for index in range(count) if start + index * PERIOD <= end + 1e-12]
        rows = "".join(f"{index}\t{moment:.12e}\n\t{start + moment:.12e}\n" for index, moment in enumerate(moments))
        (folder / "stand_in.raw").write_text(
            f"Title: stand-in\nFlags: real\nNo. Variables: 2\nNo. Points: {len(moments)}\nVariables:\n"
            f"\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n{rows}")

        # the decimator's logs in the run's own time
        words = [f"# replayed {len(replay) + self.replay_error} edges\n"] if replay or self.replay_error else []
        bits = []
        first = int(round(start / PERIOD))
        for period in range(first, int(end / PERIOD) + 1):
            moment = period * PERIOD + 0.5e-9 - start
            if self.drop_bit_after is not None and period == int(round(self.drop_bit_after / PERIOD)):
                continue
            bits.append(f"{moment * 1e9:.3f} 1 1 {int(bit(period))}\n")
            if period % 64 == 63:
                words.append(f"{moment * 1e9 + 156.25:.3f} {period}\n")
        (folder / "words.txt").write_text("".join(words))
        (folder / "bits.txt").write_text("".join(bits))

        log = "No. of Data Rows : %d\n" % len(moments)
        if self.log_error:
            log += "Error: unknown node in .ic\n"
        if pending:
            log += f"doAnalyses: TRAN:  Timestep too small; time = {end - start:.6e}, timestep = 2.5e-20" + ABORT
        return log, 1 if pending else 0, 1.0


def deck(start, step, cards):
    return f"start {start!r} step {step} cards {len(cards)}"


def run(tmp_path, simulator, most_runs=16):
    return continuation.continue_runs("stand_in", tmp_path, deck, STOP, "stand_in.raw", simulate=simulator,
                                      most_runs=most_runs)


def unstopped(tmp_path):
    return run(tmp_path / "whole", StandIn())


def test_a_run_without_stops(tmp_path):
    runs, words, bits, seconds, continuations = unstopped(tmp_path)
    assert continuations == 0 and len(runs) == 1 and seconds == 1.0
    assert len(bits) == round(STOP / PERIOD)
    assert [fields[2] for _, fields in bits] == [str(int(bit(period))) for period in range(len(bits))]
    assert len(words) == len(bits) // 64


def test_the_joined_stream_equals_an_unstopped_one(tmp_path):
    _, words, bits, _, _ = unstopped(tmp_path)
    stand_in = StandIn(stops=[10.1e-6, 25.3e-6])
    runs, joined_words, joined_bits, seconds, continuations = run(tmp_path / "stopped", stand_in)
    assert continuations == 2 and seconds == 3.0
    assert [fields for _, fields in joined_bits] == [fields for _, fields in bits]
    assert [moment for moment, _ in joined_bits] == pytest.approx([moment for moment, _ in bits], abs=1e-12)
    assert [fields for _, fields in joined_words] == [fields for _, fields in words]

    # each continuation starts two whole periods before its stop
    starts = [float(re.match(r"start (\S+)", text).group(1)) for text in stand_in.decks]
    assert starts[1] == pytest.approx((int(10.1e-6 / PERIOD) - 2) * PERIOD)
    assert starts[2] == pytest.approx((int(25.3e-6 / PERIOD) - 2) * PERIOD)
    assert [moment for start, until, *_ in runs for moment in (start, until)] == pytest.approx(
        [0.0, starts[1], starts[1], starts[2], starts[2], STOP])


def test_the_saved_rows_join_without_overlap(tmp_path):
    runs, *_ = run(tmp_path, StandIn(stops=[10.1e-6]))
    times, values = continuation.rows_between(runs, "v(a)")
    assert values == pytest.approx(times, abs=1e-15)
    assert len(times) == int(round(STOP / PERIOD)) + 1
    with pytest.raises(SimulationError):
        continuation.rows_between(runs, "v(b)")


def test_a_stop_in_the_first_two_microseconds_starts_again_with_a_smaller_step(tmp_path):
    stand_in = StandIn(stops=[1.2e-6])
    runs, _, bits, _, continuations = run(tmp_path, stand_in)
    assert [text.split(" cards")[0] for text in stand_in.decks] == ["start 0.0 step 20n", "start 0.0 step 17n"]
    assert continuations == 0 and len(runs) == 1
    assert len(bits) == round(STOP / PERIOD)


def test_a_stop_within_the_backed_up_periods_takes_a_smaller_step(tmp_path):
    restart = (int(10.1e-6 / PERIOD) - 2) * PERIOD
    stand_in = StandIn(stops=[10.1e-6, restart + 1.5 * PERIOD])
    run(tmp_path, stand_in)
    assert [text.split(" cards")[0] for text in stand_in.decks][1:] == [f"start {restart!r} step 20n",
                                                                         f"start {restart!r} step 17n"]


def test_no_smaller_step_left_fails(tmp_path):
    with pytest.raises(SimulationError, match="no smaller step"):
        run(tmp_path, StandIn(stops=[0.5e-6, 0.6e-6, 0.7e-6, 0.8e-6]))


def test_an_error_in_the_log_of_a_stopped_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="Error"):
        run(tmp_path, StandIn(stops=[10.1e-6], log_error=True))


def test_an_error_in_the_log_of_a_whole_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="Error"):
        run(tmp_path, StandIn(log_error=True))


def test_a_short_replay_fails(tmp_path):
    with pytest.raises(SimulationError, match="replayed"):
        run(tmp_path, StandIn(stops=[10.1e-6], replay_error=-1))


def test_a_replay_where_none_was_given_fails(tmp_path):
    with pytest.raises(SimulationError, match="replayed"):
        run(tmp_path, StandIn(replay_error=3))


def test_a_missing_bit_fails(tmp_path):
    with pytest.raises(SimulationError, match="apart"):
        run(tmp_path, StandIn(stops=[10.1e-6], drop_bit_after=20e-6))


def test_too_many_stops_fail(tmp_path):
    with pytest.raises(SimulationError, match="within 3 runs"):
        run(tmp_path, StandIn(stops=[10.1e-6, 20.1e-6, 30.1e-6]), most_runs=3)


def test_check_log_knows_the_abort_lines_and_nothing_else():
    continuation.check_log("x", pathlib.Path("."), "No. of Data Rows : 3\n", 0, None)
    continuation.check_log("x", pathlib.Path("."), "Timestep too small" + ABORT, 1, 1e-6)
    with pytest.raises(SimulationError):
        continuation.check_log("x", pathlib.Path("."), "Timestep too small\n", 1, 1e-6)
    with pytest.raises(SimulationError):
        continuation.check_log("x", pathlib.Path("."), "fine\n", 1, None)
    with pytest.raises(SimulationError):
        continuation.check_log("x", pathlib.Path("."), ABORT, 0, None)


def test_words_out_of_step_fail():
    bits = [(index * PERIOD, ["1", "1", "0"]) for index in range(200)]
    words = [(63 * PERIOD, ["1"]), (127 * PERIOD, ["2"]), (190 * PERIOD, ["3"])]
    with pytest.raises(SimulationError, match="words"):
        continuation.check_streams(bits, words, 199 * PERIOD)
    continuation.check_streams(bits, words[:2], 199 * PERIOD)
    with pytest.raises(SimulationError, match="span"):
        continuation.check_streams(bits[:150], words[:2], 199 * PERIOD)
