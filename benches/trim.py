#!/usr/bin/env python3
import os
import re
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


# the corner follows 12 + code, so the search starts at the untrimmed code and steps
# from the predicted code until two measured neighbours bracket the target
OFFSET = 12


def predicted_code(corner, code=UNTRIMMED, target=TARGET_HZ):
    if not corner > 0:
        raise ValueError(f"corner {corner} Hz at code {code} is not a frequency")
    guess = round((OFFSET + code) * target / corner - OFFSET)
    return min(max(guess, CODES[0]), CODES[-1])


def next_codes(corners, target=TARGET_HZ):
    below = [code for code in corners if corners[code] <= target]
    above = [code for code in corners if corners[code] > target]
    if below and above and max(below) + 1 in above:
        return []
    if not above:
        step = max(corners) + 1
    elif not below:
        step = min(corners) - 1
    else:
        return [code for code in range(max(below) + 1, min(above)) if code not in corners][:1]
    return [step] if step in CODES else []


# plain newton stalls for up to 100000 iterations at fast and 20 C where gmin stepping
# converges in seconds, so the trim decks hand over to gmin stepping early
EARLY_STEPPING = ".option itl1=500"


# one run a code, because an operating point after altering the code bits can stall where a fresh one converges
def search_deck(code, start=""):
    lines = ["trim search", lna_deck.header(temp=37, vdd=1.2), lna_deck.netlist(),
             lna_deck.circuit(code, vdd="1.2", code_nodes=False), EARLY_STEPPING, start]
    lines += [".control", "save all", "op", f"wrnodev code{code}.ns", "save v(outp) v(outn)", "ac dec 40 10 100k",
              "let mag = abs(v(outp)-v(outn))", f"wrdata code{code}.txt mag", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the check starts from the search's solution at the chosen code, which the cold fast corner needs
def start_nodesets(path):
    try:
        cards = [line for line in open(path).read().splitlines() if line.startswith(".ic ")]
    except OSError as error:
        raise ValueError(f"{path}: unreadable ({error})")
    if not cards or not all(re.fullmatch(r"\.ic v\([^)]+\) = \S+", card) for card in cards):
        raise ValueError(f"{path}: no node levels or a garbled line")
    return "\n".join(".nodeset" + card[3:] for card in cards)


def nearest_solved(code, corners):
    if not corners:
        raise ValueError(f"no solved code to start code {code} from")
    return min(sorted(corners), key=lambda solved: abs(solved - code))


# a code whose operating point falls back to a transient one from the lna nodeset
# runs once more from the solution of the nearest code already measured
def run_search(code, corners, folder):
    try:
        lna_deck.run(f"search{code}", search_deck(code))
        return
    except lna_deck.SimulationError as error:
        if not corners:
            raise
        print(f"trim: {error}; searching again from a measured neighbour", file=sys.stderr)
    neighbour = nearest_solved(code, corners)
    start = start_nodesets(os.path.join(folder, f"code{neighbour}.ns"))
    lna_deck.run(f"search{code}_from{neighbour}", search_deck(code, start))


def check_deck(code, temp, vdd, start=""):
    lines = ["trim check", lna_deck.header(temp=temp, vdd=vdd), lna_deck.netlist(), lna_deck.circuit(code, code_nodes=False),
             EARLY_STEPPING, start]
    lines += [".control", "save v(outp) v(outn)", "ac dec 40 10 100k", "let mag = abs(v(outp)-v(outn))",
              "wrdata check.txt mag", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the operating point with SETTLE closed is well conditioned and equals the open one within the x guard
def closed_deck(code, temp, vdd):
    circuit, count = re.subn(r"(?m)^vsettle settle 0 0$", f"vsettle settle 0 {vdd}",
                             lna_deck.circuit(code, code_nodes=False))
    if count != 1:
        raise ValueError("the lna harness has no single 'vsettle settle 0 0' line")
    lines = ["trim check with settle closed", lna_deck.header(temp=temp, vdd=vdd), lna_deck.netlist(), circuit,
             EARLY_STEPPING, ".control", "save all", "op", "wrnodev closed.ns", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the search's solution is made at 37 C and 1.2 V, and at slow, 20 C and 1.08 V the check's operating point
# falls back to a transient one from it, so a failed check runs once more from the lna nodeset alone
# the settle-closed solution at the check's own supply and temperature is the last start, because any change
# to the matrix's structure moves which of the first two converges at slow, 50 C and 1.08 V
def run_check(code, temp, vdd, folder):
    start = start_nodesets(os.path.join(folder, f"code{code}.ns"))
    try:
        lna_deck.run("check", check_deck(code, temp, vdd, start))
        return "search solution"
    except lna_deck.SimulationError as error:
        print(f"trim: {error}; checking again from the lna nodeset", file=sys.stderr)
    try:
        lna_deck.run("check_nodeset", check_deck(code, temp, vdd))
        return "lna nodeset"
    except lna_deck.SimulationError as error:
        print(f"trim: {error}; checking again from the solution with settle closed", file=sys.stderr)
    lna_deck.run("check_closed", closed_deck(code, temp, vdd))
    start = start_nodesets(os.path.join(folder, "closed.ns"))
    lna_deck.run("check_from_closed", check_deck(code, temp, vdd, start))
    return "solution with settle closed"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        corners = {}
        codes = [UNTRIMMED]
        while codes:
            for each in codes:
                run_search(each, corners, folder)
                corners[each] = low_corner(*read_response(os.path.join(folder, f"code{each}.txt")))
            if len(corners) == 1:
                guess = predicted_code(corners[UNTRIMMED])
                codes = sorted({guess, max(guess - 1, CODES[0]), min(guess + 1, CODES[-1])} - set(corners))
            else:
                codes = next_codes(corners)
        code = nearest_code(corners)
        temp = os.environ.get("SIGNOFF_TEMP", "37")
        vdd = os.environ.get("SIGNOFF_VDD", "1.2")
        start = run_check(code, temp, vdd, folder)
        f_low = low_corner(*read_response(os.path.join(folder, "check.txt")))
    except (ValueError, lna_deck.SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for each in sorted(corners):
        print(f"# code {each}: {corners[each]:.1f} Hz at 37 C and 1.2 V")
    print(f"# check started from the {start}")
    print(f"untrimmed_hz = {corners[UNTRIMMED]:.1f}")
    print(f"untrimmed_error_pct = {100 * (corners[UNTRIMMED] / TARGET_HZ - 1):.1f}")
    print(f"code = {code}")
    print(f"f_low_hz = {f_low:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
