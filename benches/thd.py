#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np


def read_wave(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable ({error})")
    if data.shape[1] < 2 or len(data) < 64:
        raise ValueError(f"{path}: expected time and value columns, got {data.shape}")
    time, value = data[:, 0], data[:, 1]
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError(f"{path}: time is not a uniform grid")
    return time, value


def harmonic_amplitudes(time, value, freq, high):
    step = time[1] - time[0]
    periods = int(np.floor((time[-1] - time[0] + step) * freq + 1e-9))
    if periods < 2:
        raise ValueError("record holds fewer than two periods of the tone")
    count = int(round(periods / freq / step))
    time, value = time[:count], value[:count] - value[:count].mean()
    amplitudes = []
    order = 1
    while order * freq <= high * (1 + 1e-9):
        phase = 2 * np.pi * order * freq * time
        amplitudes.append(2 * np.hypot(np.dot(value, np.sin(phase)), np.dot(value, np.cos(phase))) / count)
        order += 1
    return amplitudes


def thd_db(time, value, freq, low, high):
    if not low <= freq <= high:
        raise ValueError("the tone lies outside the band")
    amplitudes = harmonic_amplitudes(time, value, freq, high)
    if amplitudes[0] <= 0:
        raise ValueError("no tone in the record")
    harmonics = np.sqrt(sum(a * a for a in amplitudes[1:]))
    return 20 * np.log10(max(harmonics, 1e-30) / amplitudes[0])


def harmonic_db(time, value, freq, order, low, high):
    if not low <= freq <= high or not low <= order * freq <= high * (1 + 1e-9):
        raise ValueError(f"the tone or its harmonic {order} lies outside the band")
    amplitudes = harmonic_amplitudes(time, value, freq, high)
    if amplitudes[0] <= 0:
        raise ValueError("no tone in the record")
    return 20 * np.log10(max(amplitudes[order - 1], 1e-30) / amplitudes[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", nargs=2, action="append", metavar=("FILE", "NAME"),
                        help="a record and the prefix of its figures; repeat for more")
    parser.add_argument("--freq", type=float, default=1e3)
    parser.add_argument("--low", type=float, default=500.0)
    parser.add_argument("--high", type=float, default=5e3)
    args = parser.parse_args()
    records = args.record or [("lna_thd.txt", "")]
    lines = []
    for file, name in records:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), file)
        prefix = f"{name}_" if name else ""
        try:
            time, value = read_wave(path)
            lines.append(f"{prefix}thd_db = {thd_db(time, value, args.freq, args.low, args.high):.2f}")
            lines.append(f"{prefix}hd3_db = {harmonic_db(time, value, args.freq, 3, args.low, args.high):.2f}")
        except ValueError as error:
            print(f"thd: {error}", file=sys.stderr)
            return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
