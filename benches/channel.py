"""Whole-channel tone run, continued past 'timestep too small' stops.

benches/channel.sp is run as it stands. When ngspice stops with 'timestep too
small' (a Newton iterate of the kit's PSP models diverges at a clock edge and
leaves NaN, from which ngspice retries every smaller step; simulation time
notes, Cause of the stops), the run is continued from the saved state of a
clock period start two periods before the stop: every circuit node is given
its saved voltage by .ic, the sources are shifted to the same instant, and the
co-simulated decimator first replays the inputs it took before that instant.
A stop before the release is run again from the start with a smaller largest
step. Each run lives in a folder of its own under $SIGNOFF_DIR.

Printed: the figures of benches/words.py on the words of all runs, the X
guard when SETTLE falls, the mean power, the number of continuations and the
CPU time of all runs.
"""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

import words

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CELLS = ("lna_ota", "level_shift", "lna_caps", "pseudo_res", "hp_bias", "bias_gen", "settle_switch",
         "int_ota", "tgate", "comparator", "sr_latch", "clock_gen")

PERIOD = 312.5e-9
RELEASE_PERIODS = 259
TONE_HZ = 2.5e3
BACKUP_PERIODS = 2
LARGEST_STEPS = ("20n", "17n", "14n", "11n")
MOST_RUNS = 16
STOP_PATTERN = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


class SimulationError(RuntimeError):
    pass


def read_raw(path):
    """Names and values of an ngspice raw file, binary or ASCII, real data only."""
    blob = Path(path).read_bytes()
    for marker in (b"Binary:\n", b"Values:\n"):
        at = blob.find(marker)
        if at >= 0:
            header, body, binary = blob[:at].decode(errors="replace"), blob[at + len(marker):], marker == b"Binary:\n"
            break
    else:
        raise ValueError(f"{path}: no Binary or Values section")
    fields = dict(re.findall(r"(?m)^(No\. Variables|No\. Points|Flags): *(.*)$", header))
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data")
    try:
        variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    listing = re.split(r"(?m)^Variables:\s*$", header, maxsplit=1)[-1].strip().splitlines()
    names = [line.split()[1] for line in listing[:variables] if len(line.split()) >= 3]
    if len(names) != variables:
        raise ValueError(f"{path}: {len(names)} names for {variables} variables")
    if binary:
        if len(body) < 8 * variables * points:
            raise ValueError(f"{path}: {len(body)} bytes of data, {8 * variables * points} expected")
        data = numpy.frombuffer(body[:8 * variables * points], dtype="<f8").reshape(points, variables)
    else:
        values = [token.split(",")[0] for token in body.decode(errors="replace").split()]
        if len(values) != points * (variables + 1):
            raise ValueError(f"{path}: {len(values)} values, {points * (variables + 1)} expected")
        try:
            data = numpy.array(values, dtype=float).reshape(points, variables + 1)[:, 1:]
        except ValueError:
            raise ValueError(f"{path}: unreadable value") from None
    if names[0] != "time":
        raise ValueError(f"{path}: first variable is {names[0]}, not time")
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    return names, data


def row_at(names, data, time):
    """The saved row at a clock period start, which must be a saved point."""
    index = int(numpy.argmin(numpy.abs(data[:, 0] - time)))
    if abs(data[index, 0] - time) > 1e-12:
        raise ValueError(f"no saved point at {time * 1e6:.4f} us (nearest {data[index, 0] * 1e6:.4f} us)")
    return dict(zip(names, data[index]))


def node_voltages(row):
    """.ic cards for every circuit node of a saved row; device-internal nodes and currents are left out."""
    cards = []
    for name, value in row.items():
        match = re.fullmatch(r"v\((.*)\)", name)
        node = match.group(1) if match else name
        if name == "time" or "#" in node or name.startswith("i(") or node.endswith("#branch"):
            continue
        cards.append(f".ic v({node}) = {value:.12g}")
    if not cards:
        raise ValueError("the saved row holds no node voltage")
    return cards


def stop_time(log):
    """The time of a 'timestep too small' stop, or None when the run has none."""
    found = STOP_PATTERN.findall(log)
    if len(found) > 1:
        raise SimulationError("more than one stop in one run")
    return float(found[0]) if found else None


def read_lines(path, start, until, columns):
    """Lines of a decimator log, local time in ns in the first field, moved to absolute time."""
    kept = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} fields, got {text!r}")
        try:
            moment = start + float(fields[0]) * 1e-9
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable time in {text!r}") from None
        if moment < until:
            kept.append((moment, fields[1:]))
    return kept


def settle_fall(path, start):
    match = re.search(r"(?m)^# settle falls ([0-9.]+)$", Path(path).read_text())
    return start + float(match.group(1)) * 1e-9 if match else None


def deck(template, start, stop, largest_step, cards, netlist, header):
    body = template.replace("$ROOT", str(ROOT))
    edits = [(r"(?m)^tran 312\.5n (\S+) 0 20n uic$", f"tran 312.5n {(stop - start) * 1e6:.6f}u 0 {largest_step}"
              + ("" if start else " uic"))]
    if start:
        phase = 360.0 * TONE_HZ * (start - RELEASE_PERIODS * PERIOD)
        if phase < 0 or start < 2e-6:
            raise SimulationError("a continuation starts before the release")
        edits += [(r"(?m)^vdd vdd 0 pwl\(.*\)$", "vdd vdd 0 {vdd}"),
                  (r"(?m)^vrst rst_source 0 pwl\(.*\)$", "vrst rst_source 0 {vdd}"),
                  (r"(?m)^vtone tone 0 sin\(50m 2m 2\.5k \{release\}\)$",
                   f"vtone tone 0 sin(50m 2m 2.5k 0 0 {phase % 360.0:.9f})")]
    for pattern, replacement in edits:
        body, count = re.subn(pattern, lambda _: replacement, body)
        if count != 1:
            raise SimulationError(f"benches/channel.sp has no single line for {pattern}")
    if cards:
        body = body.replace("\n.control\n", "\n" + "\n".join(cards) + "\n.control\n", 1)
    title, rest = body.split("\n", 1)
    return "\n".join([title, header, netlist, rest])


def environment_file(name):
    path = os.environ.get(name)
    if not path or not Path(path).is_file():
        raise SimulationError(f"{name} does not name a file")
    return Path(path).read_text()


def simulate(folder, text, replay):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (folder / ".spiceinit").write_text("\n".join(init + [f"osdi {osdi / file}" for file in OSDI]) + "\n")
    (folder / "channel.sp").write_text(text)
    if replay:
        (folder / "replay.txt").write_text("".join(" ".join(fields) + "\n" for _, fields in replay))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "channel.log").write_text(log)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return log, result.returncode, seconds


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
        stopped = stop_time(log)
        if stopped is None and code != 0:
            raise SimulationError(f"ngspice exited with {code} without a timestep stop; see {run_folder / 'channel.log'}")
        for bad in ("Error", "error:", "Warning simulated event is in the past", "unreadable line"):
            if bad in log and stopped is None:
                raise SimulationError(f"'{bad}' in {run_folder / 'channel.log'}")
        names, data = read_raw(run_folder / "channel.raw")
        end = start + data[-1, 0]
        print(f"run{run}: {start * 1e6:.4f} us to {end * 1e6:.4f} us, largest step {LARGEST_STEPS[largest]}, "
              f"{cpu:.0f} CPU s" + (f", stopped at {stopped * 1e6 + start * 1e6:.4f} us" if stopped else ""),
              file=sys.stderr)
        if stopped is None and abs(end - stop) > 1e-9:
            raise SimulationError(f"run{run} ended at {end * 1e6:.4f} us without a stop")

        # the restart point: two clock periods before the stop, never before the release
        until = stop if stopped is None else (numpy.floor((start + stopped) / PERIOD) - BACKUP_PERIODS) * PERIOD
        if stopped is not None and until < release + PERIOD:
            # a stop before the release starts the run again from the beginning with a smaller step
            if start or largest + 1 >= len(LARGEST_STEPS):
                raise SimulationError(f"run{run} stopped before the release with no smaller step left")
            largest, kept_words, kept_bits, first = largest + 1, [], [], None
            continue
        if stopped is not None and until <= start + 1e-12:
            if largest + 1 >= len(LARGEST_STEPS):
                raise SimulationError(f"run{run} stopped again within {BACKUP_PERIODS} periods of its start")
            largest += 1
            continue

        kept_words += read_lines(run_folder / "words.txt", start, until, 2)
        kept_bits += read_lines(run_folder / "bits.txt", start, until, 4)
        if start == 0.0:
            first = (names, data, settle_fall(run_folder / "words.txt", 0.0))
        if stopped is None:
            break
        cards = node_voltages(row_at(names, data, until - start))
        replay, start = kept_bits, until
        continuations += 1
    else:
        raise SimulationError(f"the run did not end within {MOST_RUNS} runs")

    names, data, fall = first
    if fall is None or abs(fall - release) > 10e-9:
        raise SimulationError(f"settle falls at {fall}, not at the tone start {release}")
    at_release = row_at(names, data, release)
    try:
        guard = max(abs(at_release["v(xchan.xlna.xp)"] - at_release["v(xchan.xlna.lsn)"]),
                    abs(at_release["v(xchan.xlna.xn)"] - at_release["v(xchan.xlna.lsp)"]))
    except KeyError as missing:
        raise SimulationError(f"no saved voltage {missing} at the release") from None
    # energy in nJ over the whole run, plus IBIAS times 1.2 V
    last_names, last_data = read_raw(folder / f"run{run}" / "channel.raw")
    energy_nj = dict(zip(last_names, last_data[-1]))["v(energy)"]
    power_uw = energy_nj * 1e-9 / stop * 1e6 + 1.2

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
