"""Whole-channel tone run, continued past 'timestep too small' stops.

benches/channel.sp is run as it stands. When ngspice stops with 'timestep too
small' (a Newton iterate of the kit's PSP models diverges at a clock edge and
leaves NaN, from which ngspice retries every smaller step; simulation time
notes, Cause of the stops), the run is continued from the saved state of a
clock period start two periods before the stop: every circuit node is given
its saved voltage by .ic, the sources are shifted to the same instant, and the
co-simulated decimator first replays the inputs it took before that instant.
A stop before 2 us is run again from the start with a smaller largest step. Each run lives in a folder of its own under $SIGNOFF_DIR.

Printed: the figures of benches/words.py on the words of all runs, the X
guard when SETTLE falls, the mean power, the number of continuations and the
CPU time of all runs.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy

import words
from continuation import (BACKUP_PERIODS, LARGEST_STEPS, PERIOD, SimulationError, environment_file, finish_run,
                          node_voltages, read_lines, row_at, settle_fall, simulate)

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("lna_ota", "level_shift", "lna_caps", "pseudo_res", "hp_bias", "bias_gen", "settle_switch",
         "int_ota", "tgate", "comparator", "sr_latch", "clock_gen")

RELEASE_PERIODS = 259
TONE_HZ = 2.5e3
MOST_RUNS = 16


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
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

    start, largest, cards, replay = 0.0, 0, [], []
    kept_words, kept_bits, first, seconds, continuations = [], [], None, 0.0, 0
    for run in range(MOST_RUNS):
        run_folder = folder / f"run{run}"
        log, code, cpu = simulate(run_folder, deck(template, start, stop, LARGEST_STEPS[largest], cards, netlist, header),
                                  replay)
        seconds += cpu
        stopped, names, data, restart = finish_run("channel", run, run_folder, log, code, cpu, start, stop,
                                                   LARGEST_STEPS[largest], "channel.raw")
        until = stop if stopped is None else restart
        if stopped is not None and until < 2e-6:
            # a stop in the supply ramp starts the run again from the beginning with a smaller step
            if largest + 1 >= len(LARGEST_STEPS):
                raise SimulationError(f"run{run} stopped in the supply ramp with no smaller step left")
            largest += 1
            continue
        if stopped is not None and until <= start + 1e-12:
            if largest + 1 >= len(LARGEST_STEPS):
                raise SimulationError(f"run{run} stopped again within {BACKUP_PERIODS} periods of its start")
            largest += 1
            continue

        kept_words += read_lines(run_folder / "words.txt", start, until, 2)
        kept_bits += read_lines(run_folder / "bits.txt", start, until, 4)
        if start <= release < until:
            fall = settle_fall(run_folder / "words.txt", start)
            first = (names, data, start, None if fall is None or fall >= until else fall)
        if stopped is None:
            break
        cards = node_voltages(row_at(names, data, until - start))
        replay, start = kept_bits, until
        continuations += 1
    else:
        raise SimulationError(f"the run did not end within {MOST_RUNS} runs")

    # energy in nJ over the whole run, plus IBIAS times 1.2 V
    energy_nj = dict(zip(names, data[-1])).get("v(energy)")
    if energy_nj is None:
        raise SimulationError("the last run saved no v(energy)")
    power_uw = energy_nj * 1e-9 / stop * 1e6 + 1.2
    if first is None:
        raise SimulationError("no run holds the release")
    names, data, offset, fall = first
    if fall is None or abs(fall - release) > 10e-9:
        raise SimulationError(f"settle falls at {fall}, not at the tone start {release}")
    at_release = row_at(names, data, release - offset)
    try:
        guard = max(abs(at_release["v(xchan.xlna.xp)"] - at_release["v(xchan.xlna.lsn)"]),
                    abs(at_release["v(xchan.xlna.xn)"] - at_release["v(xchan.xlna.lsp)"]))
    except KeyError as missing:
        raise SimulationError(f"no saved voltage {missing} at the release") from None

    word_file = folder / "words.txt"
    word_file.write_text(f"# settle falls {fall * 1e9:.3f}\n"
                         + "".join(f"{moment * 1e9:.3f} {fields[0]}\n" for moment, fields in kept_words))
    print(f"x_guard_mv = {guard * 1e3:.4f}")
    print(f"power_uw = {power_uw:.4f}")
    print(f"continuations = {continuations}")
    print(f"cpu_s = {seconds:.1f}")
    return words.main([str(word_file), "--release", f"{release * 1e6:.4f}"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, SimulationError) as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
