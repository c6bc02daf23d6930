import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

from continuation import read_lines
from words import read_words

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from modulator import FULL_SCALE, Modulator  # noqa: E402
from sinc3 import DECIMATION, FULL_SCALE_WORD, decimate  # noqa: E402

PERIOD_TOLERANCE = 0.05


def read_bits(path):
    edges = []
    for moment, fields in read_lines(path, 0.0, math.inf, 4):
        if any(field not in ("0", "1") for field in fields):
            raise ValueError(f"{path}: rst_n, en and bs must be 0 or 1, got {' '.join(fields)!r}")
        edges.append((moment, *(field == "1" for field in fields)))
    if len(edges) < 2:
        raise ValueError(f"{path}: fewer than two clock edges")
    times = numpy.array([edge[0] for edge in edges])
    steps = numpy.diff(times)
    period = float(numpy.median(steps))
    if period <= 0:
        raise ValueError(f"{path}: time does not increase")
    for index in numpy.flatnonzero(numpy.abs(steps - period) > PERIOD_TOLERANCE * period):
        raise ValueError(f"{path}: {steps[index] * 1e9:.3f} ns between the edges at "
                         f"{times[index] * 1e6:.4f} and {times[index + 1] * 1e6:.4f} us, "
                         f"against a clock period of {period * 1e9:.3f} ns")
    return times, [edge[1:] for edge in edges], period


def read_lna(path):
    rows = []
    for moment, fields in read_lines(path, 0.0, math.inf, 2):
        try:
            volts = float(fields[0])
        except ValueError:
            raise ValueError(f"{path}: unreadable voltage {fields[0]!r}") from None
        if not math.isfinite(volts):
            raise ValueError(f"{path}: voltage {fields[0]!r} is not finite")
        rows.append((moment, volts))
    if not rows:
        raise ValueError(f"{path}: no rows")
    times, volts = numpy.array(rows).T
    if numpy.any(numpy.diff(times) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return times, volts


def settle_comment(path):
    match = re.search(r"(?m)^# settle falls ([0-9.]+)\s*$", Path(path).read_text())
    return float(match.group(1)) * 1e-9 if match else None


def at_edges(lna_times, lna_volts, edge_times, period):
    """The LNA row saved at each given clock period start."""
    nearest = numpy.clip(numpy.searchsorted(lna_times, edge_times), 1, len(lna_times) - 1)
    nearest -= (edge_times - lna_times[nearest - 1]) < (lna_times[nearest] - edge_times)
    distance = numpy.abs(lna_times[nearest] - edge_times)
    for index in numpy.flatnonzero(distance > period / 4):
        raise ValueError(f"no LNA row within a quarter period of the edge at {edge_times[index] * 1e6:.4f} us")
    return lna_volts[nearest]


def ideal_words(edge_times, inputs, period, lna_times, lna_volts, sample_fraction):
    """Words of the ideal loop run from the release on the sampled LNA output, through the same
    sinc3, the edge index of the release, and each word's own error in volts."""
    _, release = decimate(inputs)
    if release is None:
        raise ValueError("settle never falls in the bits file")
    if release >= len(inputs) - 1:
        raise ValueError("no clock period after the release")

    # input held as P1 ends, between two period starts
    starts = at_edges(lna_times, lna_volts, edge_times[release:], period)
    samples = starts[:-1] + sample_fraction * (starts[1:] - starts[:-1])

    # the decision held at the release is the run's own
    modulator = Modulator(decision=1 if inputs[release][2] else -1)
    ideal = list(inputs[:release + 1])
    for offset, u in enumerate(samples, release + 1):
        rst_n, en, _ = inputs[offset]
        ideal.append((rst_n, en, modulator.period(u) > 0))
    words, _ = decimate(ideal)

    # the ideal words against the same sinc3 of the samples, which reach the bits two periods late
    boxcar = numpy.ones(DECIMATION)
    kernel = numpy.convolve(numpy.convolve(boxcar, boxcar), boxcar)
    filtered = numpy.convolve(samples, kernel)
    own = [abs((word / FULL_SCALE_WORD - 0.5) * 2 * FULL_SCALE - filtered[strobe - 6 - release] / FULL_SCALE_WORD)
           for strobe, word in words if len(kernel) - 1 <= strobe - 6 - release < len(samples)]
    return words, release, own


def compare(word_times, word_values, edge_times, period, ideal):
    """Pairs of (time, run word, ideal word) for the words of the same strobe edge. A word is
    written half a period after the edge whose strobe made it."""
    ideal_at = dict(ideal)
    strobes = numpy.searchsorted(edge_times, word_times - period / 2)
    pairs = []
    for moment, word, strobe in zip(word_times, word_values, strobes):
        candidates = [index for index in (strobe - 1, strobe) if 0 <= index < len(edge_times)]
        index = min(candidates, key=lambda index: abs(edge_times[index] + period / 2 - moment))
        if abs(edge_times[index] + period / 2 - moment) > period / 4:
            raise ValueError(f"the word at {moment * 1e6:.4f} us follows no logged clock edge")
        if index not in ideal_at:
            raise ValueError(f"the word at {moment * 1e6:.4f} us has no valid word of the ideal loop")
        pairs.append((moment, word, ideal_at.pop(index)))
    for index in ideal_at:
        if index != len(edge_times) - 1:
            raise ValueError(f"no run word for the strobe at {edge_times[index] * 1e6:.4f} us")
    return pairs


def deviations(words_path, bits_path, lna_path, sample_fraction=0.5):
    """Each run word's time and its deviation from the ideal word in volts, the ideal loop's own word
    errors, and the clock period."""
    edge_times, inputs, period = read_bits(bits_path)
    lna_times, lna_volts = read_lna(lna_path)
    word_times, word_values = read_words(words_path)
    ideal, release, own = ideal_words(edge_times, inputs, period, lna_times, lna_volts, sample_fraction)
    logged = settle_comment(words_path)
    if logged is not None and abs(logged - edge_times[release]) > period / 4:
        raise ValueError(f"the words file has settle falling at {logged * 1e6:.4f} us, the bits at "
                         f"{edge_times[release] * 1e6:.4f} us")
    pairs = compare(word_times, word_values.astype(int), edge_times, period, ideal)
    deviations = [(moment, abs(run - model) / FULL_SCALE_WORD * 2 * FULL_SCALE) for moment, run, model in pairs]
    return deviations, own, period


def restart_deviation(pairs, restarts, period):
    """Words whose sinc3 span of three words holds a restart, and their largest deviation from the ideal loop."""
    span = 3 * DECIMATION * period
    held = [deviation for moment, deviation in pairs
            if any(moment - span < restart <= moment for restart in restarts)]
    return len(held), max(held, default=0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="largest deviation of the channel's words from the ideal loop on the same LNA output")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--words", default=str(folder / "words.txt"), help="joined words, 'time_ns word'")
    parser.add_argument("--bits", default=str(folder / "bits.txt"), help="joined bits, 'time_ns rst_n en bs'")
    parser.add_argument("--lna", default=str(folder / "lna.txt"),
                        help="LNA differential output at each clock period start, 'time_ns volts'")
    parser.add_argument("--sample-fraction", type=float, default=0.5,
                        help="where integrator 1 holds its input, as a fraction of the period after CLK rises")
    parser.add_argument("--least-words", type=int, default=4, help="fewest words to compare")
    parser.add_argument("--restart", type=float, action="append", default=[],
                        help="us at which a continued run started; the words that hold one are judged apart")
    args = parser.parse_args(argv)

    try:
        pairs, own, period = deviations(args.words, args.bits, args.lna, args.sample_fraction)
    except (OSError, ValueError) as error:
        print(f"loop_error: {error}", file=sys.stderr)
        return 1
    if len(pairs) < args.least_words:
        print(f"loop_error: {len(pairs)} words to compare, at least {args.least_words} needed", file=sys.stderr)
        return 1

    worst, moment = max((deviation, moment) for moment, deviation in pairs)
    print(f"loop_error_mv = {worst * 1e3:.4f}")
    print(f"loop_error_at_us = {moment * 1e6:.4f}")
    print(f"loop_error_words = {len(pairs)}")
    if args.restart:
        count, deviation = restart_deviation(pairs, [moment * 1e-6 for moment in args.restart], period)
        print(f"restart_words = {count}")
        if count:
            print(f"restart_loop_error_mv = {deviation * 1e3:.4f}")
    if own:
        print(f"loop_ideal_error_mv = {max(own) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
