#!/usr/bin/env python3
import os
import sys

import numpy as np

import lna_deck

TARGET_HZ = 200.0
CODES = range(16)
UNTRIMMED = 8


def read_response(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable ({error})")
    if data.shape[1] < 2 or len(data) < 10:
        raise ValueError(f"{path}: expected frequency and magnitude columns")
    freq, magnitude = data[:, 0], data[:, -1]
    if np.any(np.diff(freq) <= 0) or np.any(magnitude < 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError(f"{path}: frequency not rising or magnitude invalid")
    return freq, magnitude


def low_corner(freq, magnitude):
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / np.sqrt(2)
    below = np.nonzero(magnitude[:peak + 1] < level)[0]
    if len(below) == 0:
        raise ValueError("response never falls 3 dB below its peak on the low side")
    k = below[-1]
    x0, x1 = np.log(freq[k]), np.log(freq[k + 1])
    y0, y1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
    return float(np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)))


def nearest_code(corners, target=TARGET_HZ):
    if not corners:
        raise ValueError("no corners to choose from")
    return min(sorted(corners), key=lambda code: (abs(np.log(corners[code] / target)), code))


def sweep_deck(codes):
    lines = ["trim search", lna_deck.header(temp=37, vdd=1.2), lna_deck.netlist(), lna_deck.circuit(0, vdd="1.2")]
    lines.append(".control")
    lines.append("save v(outp) v(outn)")
    for code in codes:
        for bit in range(4):
            lines.append(f"alter vt{bit} dc={1.2 if code >> bit & 1 else 0}")
        lines.append("ac dec 40 10 100k")
        lines.append("let mag = abs(v(outp)-v(outn))")
        lines.append(f"wrdata code{code}.txt mag")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_deck(code, temp, vdd):
    lines = ["trim check", lna_deck.header(temp=temp, vdd=vdd), lna_deck.netlist(), lna_deck.circuit(code)]
    lines += [".control", "save v(outp) v(outn)", "ac dec 40 10 100k", "let mag = abs(v(outp)-v(outn))",
              "wrdata check.txt mag", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        lna_deck.run("search", sweep_deck(CODES))
        corners = {code: low_corner(*read_response(os.path.join(folder, f"code{code}.txt"))) for code in CODES}
        code = nearest_code(corners)
        temp = os.environ.get("SIGNOFF_TEMP", "37")
        vdd = os.environ.get("SIGNOFF_VDD", "1.2")
        lna_deck.run("check", check_deck(code, temp, vdd))
        f_low = low_corner(*read_response(os.path.join(folder, "check.txt")))
    except (ValueError, lna_deck.SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for each in CODES:
        print(f"# code {each}: {corners[each]:.1f} Hz at 37 C and 1.2 V")
    print(f"untrimmed_hz = {corners[UNTRIMMED]:.1f}")
    print(f"untrimmed_error_pct = {100 * (corners[UNTRIMMED] / TARGET_HZ - 1):.1f}")
    print(f"code = {code}")
    print(f"f_low_hz = {f_low:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
