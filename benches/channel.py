import argparse
import os
import re
import sys
from pathlib import Path

import loop_error
import words
from continuation import (PERIOD, SimulationError, continue_runs, environment_file, row_at, rows_between,
                          settle_fall)

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("lna_ota", "level_shift", "lna_caps", "pseudo_res", "hp_bias", "bias_gen", "settle_switch",
         "int_ota", "tgate", "comparator", "sr_latch", "clock_gen")

RELEASE_PERIODS = 259
TONE_HZ = 2.5e3
WORD_PERIODS = 64


def deck(template, start, stop, largest_step, cards, netlist, header):
    body = template.replace("$ROOT", str(ROOT))
    edits = [(r"(?m)^tran 312\.5n (\S+) 0 20n uic$", f"tran 312.5n {(stop - start) * 1e6:.6f}u 0 {largest_step}"
              + ("" if start else " uic"))]
    if start:
        release = RELEASE_PERIODS * PERIOD
        if start < 2e-6:
            raise SimulationError("a continuation starts before the supply and reset have settled")
        if start < release:
            # the tone waits for the release; SETTLE is still high, which the inverted output gives from the start
            tone = f"vtone tone 0 sin(50m 2m 2.5k {(release - start) * 1e6:.6f}u)"
            edits.append((r"(?m)^asettle \[settle_d\] \[settle_drive\] logic_out$",
                          "asettle [settle_n_d] [settle_drive] logic_out_inverted"))
        else:
            tone = f"vtone tone 0 sin(50m 2m 2.5k 0 0 {360.0 * TONE_HZ * (start - release) % 360.0:.9f})"
        edits += [(r"(?m)^vdd vdd 0 pwl\(.*\)$", "vdd vdd 0 {vdd}"),
                  (r"(?m)^vrst rst_source 0 pwl\(.*\)$", "vrst rst_source 0 {vdd}"),
                  (r"(?m)^vtone tone 0 sin\(50m 2m 2\.5k \{release\}\)$", tone)]
    for pattern, replacement in edits:
        body, count = re.subn(pattern, lambda _: replacement, body)
        if count != 1:
            raise SimulationError(f"benches/channel.sp has no single line for {pattern}")
    if cards:
        body = body.replace("\n.control\n", "\n" + "\n".join(cards) + "\n.control\n", 1)
    title, rest = body.split("\n", 1)
    return "\n".join([title, header, netlist, rest])


def settle_state(cards, start, vdd):
    """A continuation takes SETTLE high before the release, so the saved row must agree."""
    level = [card for card in cards if card.startswith(".ic v(settle) = ")]
    if len(level) != 1:
        raise SimulationError(f"the row saved at {start * 1e6:.4f} us holds no v(settle)")
    high = float(level[0].split(" = ")[1]) > vdd / 2
    if high != (start < RELEASE_PERIODS * PERIOD):
        raise SimulationError(f"SETTLE is {'high' if high else 'low'} in the row saved at {start * 1e6:.4f} us")


def word_means(times, values, release):
    """Means of a column over each word's 64 clock periods after the release."""
    after = values[times >= release - 1e-12]
    count = len(after) // WORD_PERIODS
    if count < 1:
        raise SimulationError("less than one word of saved rows after the release")
    return after[:count * WORD_PERIODS].reshape(count, WORD_PERIODS).mean(axis=1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-channel tone run")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    template = (ROOT / "benches" / "channel.sp").read_text()
    stop = re.search(r"(?m)^tran 312\.5n (\S+)u 0 20n uic$", template)
    if not stop:
        raise SimulationError("benches/channel.sp has no 'tran 312.5n STOPu 0 20n uic' line")
    stop = float(stop.group(1)) * 1e-6
    release = RELEASE_PERIODS * PERIOD
    netlist = environment_file("SIGNOFF_NETLIST")
    for cell in CELLS:
        if not re.search(rf"(?mi)^\.subckt\s+{cell}\s", netlist):
            raise SimulationError(f"SIGNOFF_NETLIST lacks subcircuit {cell}")
    header = environment_file("SIGNOFF_HEADER")

    def run_deck(start, largest_step, cards):
        if start:
            settle_state(cards, start, vdd)
        return deck(template, start, stop, largest_step, cards, netlist, header)

    runs, kept_words, kept_bits, seconds, continuations = continue_runs("channel", folder, run_deck, stop, "channel.raw")

    # energy in nJ over the whole run, plus IBIAS times 1.2 V
    names, data = runs[-1][2], runs[-1][3]
    if "v(energy)" not in names:
        raise SimulationError("the last run saved no v(energy)")
    power_uw = data[-1, names.index("v(energy)")] * 1e-9 / stop * 1e6 + 1.2

    holding = [(start, names, data, run_folder) for start, until, names, data, run_folder in runs
               if start <= release < until]
    if len(holding) != 1:
        raise SimulationError("no run holds the release")
    offset, names, data, run_folder = holding[0]
    fall = settle_fall(run_folder / "words.txt", offset)
    if fall is None or abs(fall - release) > 10e-9:
        raise SimulationError(f"settle falls at {fall}, not at the tone start {release}")
    at_release = row_at(names, data, release - offset)
    try:
        guard = max(abs(at_release["v(xchan.xlna.xp)"] - at_release["v(xchan.xlna.lsn)"]),
                    abs(at_release["v(xchan.xlna.xn)"] - at_release["v(xchan.xlna.lsp)"]))
    except KeyError as missing:
        raise SimulationError(f"no saved voltage {missing} at the release") from None

    # both integrators' output common modes over each word after the release
    common_modes = {}
    for name in ("out1", "out2"):
        times, positive = rows_between(runs, f"v(xchan.xmod.{name}p)")
        _, negative = rows_between(runs, f"v(xchan.xmod.{name}n)")
        common_modes[name] = word_means(times, (positive + negative) / 2, release)

    # the lna's differential output at every clock period start, for the ideal loop
    times, positive = rows_between(runs, "v(xchan.outp)")
    _, negative = rows_between(runs, "v(xchan.outn)")
    (folder / "lna.txt").write_text("".join(f"{moment * 1e9:.3f} {volts:.9f}\n"
                                            for moment, volts in zip(times, positive - negative)))
    (folder / "bits.txt").write_text("".join(f"{moment * 1e9:.3f} {' '.join(fields)}\n"
                                             for moment, fields in kept_bits))
    word_file = folder / "words.txt"
    word_file.write_text(f"# settle falls {fall * 1e9:.3f}\n"
                         + "".join(f"{moment * 1e9:.3f} {fields[0]}\n" for moment, fields in kept_words))

    print(f"x_guard_mv = {guard * 1e3:.4f}")
    print(f"power_uw = {power_uw:.4f}")
    for name, label in (("out1", "int1"), ("out2", "int2")):
        means = common_modes[name]
        print(f"{label}_cm_v = {means.mean():.4f}")
        print(f"{label}_cm_spread_mv = {(means.max() - means.min()) * 1e3:.3f}")
    print(f"continuations = {continuations}")
    print(f"cpu_s = {seconds:.1f}")
    sys.stdout.flush()
    if words.main([str(word_file), "--release", f"{release * 1e6:.4f}"]):
        return 1
    restarts = [f"--restart={start * 1e6:.6f}" for start, *_ in runs[1:]]
    return loop_error.main(["--words", str(word_file), "--bits", str(folder / "bits.txt"),
                            "--lna", str(folder / "lna.txt"), *restarts])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, SimulationError) as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
