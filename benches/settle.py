import argparse
import os
import sys

import numpy as np

WORD_FULL_SCALE = 2 ** 18
DIFFERENTIAL_SPAN = 1.2


class SettleError(ValueError):
    pass


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(names) < 2 or names[0].lower() != "time":
        raise SettleError(f"{path}: no header of time and node names")
    if len(set(names)) != len(names):
        raise SettleError(f"{path}: repeated column name")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SettleError(f"{path}: unreadable row ({error})")
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise SettleError(f"{path}: {len(rows)} rows do not match {len(names)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SettleError(f"{path}: values not finite or time not increasing")
    return names[1:], data[:, 0], data[:, 1:]


def read_words(path):
    times = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                time_ns, word = float(fields[0]), int(fields[1])
            except (IndexError, ValueError):
                raise SettleError(f"{path}:{number}: not a time and a word")
            if len(fields) != 2 or not 0 <= word <= WORD_FULL_SCALE:
                raise SettleError(f"{path}:{number}: not a time and a word")
            times.append((time_ns * 1e-9, word))
    return times


def drift(time, value, window):
    tail = time >= time[-1] - window
    if tail.sum() < 5:
        raise SettleError(f"fewer than 5 points in the last {window * 1e6:g} us")
    slope = np.polyfit(time[tail] - time[-1], value[tail], 1)[0]
    return abs(slope) * window


def moving_average(value, count):
    """Mean of each sample and the count - 1 before it, fewer at the start of the table."""
    if not 1 <= count <= len(value):
        raise SettleError(f"cannot average over {count} of {len(value)} samples")
    sums = np.convolve(value, np.ones(count), mode="full")[:len(value)]
    return sums / np.minimum(np.arange(1, len(value) + 1), count)


def parse_average(text):
    try:
        name, count = text.split(":")
        count = int(count)
    except ValueError:
        raise argparse.ArgumentTypeError(f"average {text} is not NAME:COUNT")
    if count < 1 or not name.isidentifier():
        raise argparse.ArgumentTypeError(f"average {text} is not NAME:COUNT")
    return name, count


def settle_time(time, value, start, stop, band, window):
    """Time from start until value stays within band of its final value.

    The final value is the mean over the last window, and it counts only if
    the node moves less than band over that window.
    """
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise SettleError(f"too few points between {start} and {stop} s")
    time, value = time[inside], value[inside]
    if time[-1] < stop - window / 10:
        raise SettleError(f"table ends at {time[-1]} s, before {stop} s")
    final = value[time >= stop - window].mean()
    moved = drift(time, value, window)
    if moved > band:
        return None, final, moved
    outside = np.abs(value - final) > band
    if not outside.any():
        return 0.0, final, moved
    return time[outside][-1] - start, final, moved


def segment_settling(names, time, values, start, stop, band=10e-3, window=20e-6):
    results = []
    for index, name in enumerate(names):
        settled, _, moved = settle_time(time, values[:, index], start, stop, band, window)
        results.append((name, settled, moved))
    return results


def worst_settling(names, time, values, segments, band=10e-3, window=20e-6):
    worst = (-1.0, None, None)
    for start, stop in segments:
        for name, settled, moved in segment_settling(names, time, values, start, stop, band, window):
            if settled is None:
                raise SettleError(f"{name} moves {moved * 1e3:.1f} mV over the last "
                                  f"{window * 1e6:g} us before {stop * 1e6:g} us")
            if settled > worst[0]:
                worst = (settled, name, start)
    return worst


def settle_edges(time, settle, start, stop, threshold):
    inside = (time >= start) & (time <= stop)
    times, high = time[inside], settle[inside] > threshold
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if len(falls) != 1 or high[falls[0] + 1:].any():
        raise SettleError(f"SETTLE does not fall exactly once between {start} and {stop} s")
    return times[np.argmax(high)], times[falls[0]]


def differential_checks(time, differential, settle, words, start, stop, threshold, hold_after=0.0,
                        first_word_after=None):
    """Largest differential output while SETTLE is high, and its error at the first valid word.

    The true final value of the differential output is its value when SETTLE
    falls, because the circuit with SETTLE closed has the same DC solution.
    Without the decimator's words the first valid word is taken first_word_after
    SETTLE falls.
    """
    high_from, fall = settle_edges(time, settle, start, stop, threshold)
    if fall <= high_from + hold_after:
        raise SettleError(f"SETTLE falls at {fall} s, before the hold check starts")
    held = (time >= high_from + hold_after) & (time <= fall)
    hold = np.abs(differential[held]).max()
    final = differential[held][-1]
    if words is None:
        first, word_volts = fall + first_word_after, None
        if first > stop:
            raise SettleError(f"the first valid word at {first} s falls after {stop} s")
    else:
        valid = [(moment, word) for moment, word in words if fall < moment <= stop]
        if not valid:
            raise SettleError(f"no valid word between {fall} and {stop} s")
        first, word = valid[0]
        word_volts = (word / WORD_FULL_SCALE - 0.5) * DIFFERENTIAL_SPAN
    at_word = np.interp(first, time, differential)
    return {"hold": hold, "fall": fall, "first_word": first,
            "error": abs(at_word - final), "word_volts": word_volts}


def parse_segment(text):
    try:
        name, bounds = text.split(":")
        start, stop = (float(part) for part in bounds.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"segment {text} is not NAME:START,STOP")
    if stop <= start or not name.isidentifier():
        raise argparse.ArgumentTypeError(f"segment {text} is not NAME:START,STOP")
    return name, start, stop


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("segments", nargs="+", type=parse_segment, help="NAME:START,STOP in seconds")
    parser.add_argument("--band", type=float, default=10e-3)
    parser.add_argument("--window", type=float, default=20e-6)
    parser.add_argument("--differential", help="column of the differential LNA output")
    parser.add_argument("--settle", help="column of SETTLE")
    parser.add_argument("--words", help="file of valid words from the decimator")
    parser.add_argument("--first-word-after", type=float,
                        help="seconds from the fall of SETTLE to the first valid word, in place of --words")
    parser.add_argument("--hold", type=float, default=5e-3, help="largest differential output while SETTLE is high")
    parser.add_argument("--hold-after", type=float, default=0.0, help="start of the hold check after each start")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--average", type=parse_average, action="append", default=[],
                        help="NAME:COUNT, judge that column on its mean over COUNT samples")
    args = parser.parse_args(argv)
    first_word = bool(args.words) or args.first_word_after is not None
    if bool(args.differential) != bool(args.settle) or bool(args.settle) != first_word:
        parser.error("--differential, --settle and --words or --first-word-after go together")
    if args.words and args.first_word_after is not None:
        parser.error("--words and --first-word-after exclude each other")
    if args.first_word_after is not None and not args.first_word_after > 0:
        parser.error("--first-word-after must be positive")

    folder = os.environ.get("SIGNOFF_DIR", ".")
    names, time, values = read_table(os.path.join(folder, args.table))
    columns = {name: index for index, name in enumerate(names)}
    for name in (args.differential, args.settle):
        if name and name not in columns:
            raise SettleError(f"no column {name} in {args.table}")
    for name, count in args.average:
        if name not in columns:
            raise SettleError(f"no column {name} in {args.table}")
        values[:, columns[name]] = moving_average(values[:, columns[name]], count)
    judged = [name for name in names if name not in (args.differential, args.settle)]
    if not judged:
        raise SettleError(f"{args.table} has no column to judge besides the differential output and SETTLE")
    words = read_words(os.path.join(folder, args.words)) if args.words else None

    failures = []
    worst = (-1.0, None, None)
    for segment, start, stop in args.segments:
        judged_values = values[:, [columns[name] for name in judged]]
        for name, settled, moved in segment_settling(judged, time, judged_values, start, stop,
                                                     args.band, args.window):
            if settled is None:
                failures.append(f"{segment}: {name} moves {moved * 1e3:.1f} mV over the last "
                                f"{args.window * 1e6:g} us, so it has not settled")
                continue
            print(f"{segment}_{name}_us = {settled * 1e6:.3f}")
            if settled > worst[0]:
                worst = (settled, name, segment)

        if not args.differential:
            continue
        checks = differential_checks(time, values[:, columns[args.differential]],
                                     values[:, columns[args.settle]], words, start, stop, args.vdd / 2,
                                     args.hold_after, args.first_word_after)
        print(f"{segment}_settle_fall_us = {(checks['fall'] - start) * 1e6:.3f}")
        print(f"{segment}_first_word_us = {(checks['first_word'] - start) * 1e6:.3f}")
        print(f"{segment}_hold_mv = {checks['hold'] * 1e3:.3f}")
        print(f"{segment}_first_word_error_mv = {checks['error'] * 1e3:.3f}")
        if checks["word_volts"] is not None:
            print(f"{segment}_first_word_mv = {checks['word_volts'] * 1e3:.3f}")
        if checks["hold"] > args.hold:
            failures.append(f"{segment}: differential output reaches {checks['hold'] * 1e3:.2f} mV "
                            f"while SETTLE is high")
        if checks["error"] > args.band:
            failures.append(f"{segment}: differential output is {checks['error'] * 1e3:.2f} mV "
                            f"from its final value at the first valid word")

    if failures:
        raise SettleError("; ".join(failures))
    print(f"slowest node: {worst[1]} in {worst[2]}")
    print(f"settle_us = {worst[0] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
