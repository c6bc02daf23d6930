import argparse
import os
import sys

import numpy as np


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(names) < 2 or names[0].lower() != "time":
        raise ValueError(f"{path}: no header of time and node names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})")
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise ValueError(f"{path}: {len(rows)} rows do not match {len(names)} columns")
    return names[1:], data[:, 0], data[:, 1:]


def settle_time(time, value, start, stop, band, window):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise ValueError(f"too few points between {start} and {stop} s")
    time, value = time[inside], value[inside]
    final = value[time >= stop - window].mean()
    outside = np.abs(value - final) > band
    if not outside.any():
        return 0.0, final
    return time[outside][-1] - start, final


def worst_settling(names, time, values, segments, band=10e-3, window=5e-6):
    worst = (-1.0, None, None)
    for start, stop in segments:
        for index, name in enumerate(names):
            settled, _ = settle_time(time, values[:, index], start, stop, band, window)
            if settled > worst[0]:
                worst = (settled, name, start)
    return worst


def parse_segment(text):
    start, stop = (float(part) for part in text.split(","))
    if stop <= start:
        raise ValueError(f"segment {text} ends before it starts")
    return start, stop


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("segments", nargs="+", type=parse_segment, help="start,stop in seconds")
    parser.add_argument("--band", type=float, default=10e-3)
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.table)
    names, time, values = read_table(path)
    settled, name, start = worst_settling(names, time, values, args.segments, args.band)
    print(f"slowest node: {name} after the event at {start * 1e6:.1f} us")
    print(f"settle_us = {settled * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
