import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
PERIOD = 312.5e-9
STOP_PATTERN = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
BACKUP_PERIODS = 2
LARGEST_STEPS = ("20n", "17n", "14n", "11n")
BAD_IN_LOG = ("Error", "error:", "No matching", "Warning simulated event is in the past", "unreadable line")
MOST_RUNS = 16
EARLIEST_RESTART = 2e-6

# what ngspice prints in batch mode after an aborted transient, and nowhere else
ABORT_LINES = ("tran simulation(s) aborted", "Error: incomplete or empty netlist",
               "or no \".plot\", \".print\", or \".fourier\" lines in batch mode;", "no simulations run!")
REPLAYED = re.compile(r"(?m)^# replayed (\d+) edges$")
WORD_PERIODS = 64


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


def environment_file(name):
    path = os.environ.get(name)
    if not path or not Path(path).is_file():
        raise SimulationError(f"{name} does not name a file")
    return Path(path).read_text()


def simulate(folder, text, replay, name="channel"):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (folder / ".spiceinit").write_text("\n".join(init + [f"osdi {osdi / file}" for file in OSDI]) + "\n")
    (folder / f"{name}.sp").write_text(text)
    if replay:
        (folder / "replay.txt").write_text("".join(" ".join(fields) + "\n" for _, fields in replay))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return log, result.returncode, seconds


def check_log(name, folder, log, code, stopped):
    """A run's log must hold no error of its own, whether it stopped or not."""
    text = log
    if stopped is not None:
        for line in ABORT_LINES:
            if line not in text:
                raise SimulationError(f"{name}: stopped without '{line}' in {folder / (name + '.log')}")
            text = text.replace(line, "", 1)
    elif code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code} without a timestep stop; see {folder / (name + '.log')}")
    for bad in BAD_IN_LOG:
        if bad in text:
            raise SimulationError(f"{name}: '{bad}' in {folder / (name + '.log')}")


def check_replay(path, replay):
    """The decimator wrapper must have replayed exactly the edges it was given."""
    found = [int(count) for count in REPLAYED.findall(Path(path).read_text())]
    if not replay and found:
        raise SimulationError(f"{path}: replayed {found[0]} edges, none given")
    if replay and found != [len(replay)]:
        raise SimulationError(f"{path}: replayed {found or 'no'} edges, {len(replay)} given")


def check_streams(bits, words, stop):
    """One bit a clock period from the first edge to the stop, and one word every 64 periods."""
    moments = numpy.array([moment for moment, _ in bits])
    if len(moments) < 2:
        raise SimulationError("fewer than two logged bits")
    steps = numpy.diff(moments)
    wrong = numpy.flatnonzero(numpy.abs(steps - PERIOD) > 1e-9)
    if len(wrong):
        raise SimulationError(f"logged bits {steps[wrong[0]] * 1e9:.3f} ns apart at {moments[wrong[0]] * 1e6:.4f} us")
    if moments[0] > PERIOD or stop - moments[-1] > PERIOD:
        raise SimulationError(f"logged bits span {moments[0] * 1e6:.4f} to {moments[-1] * 1e6:.4f} us of "
                              f"{stop * 1e6:.4f} us")
    steps = numpy.diff([moment for moment, _ in words])
    wrong = numpy.flatnonzero(numpy.abs(steps - WORD_PERIODS * PERIOD) > 1e-9)
    if len(wrong):
        raise SimulationError(f"words {steps[wrong[0]] * 1e6:.4f} us apart after word {wrong[0]}")


def continue_runs(name, folder, deck, stop, raw, decimator=True, simulate=simulate, most_runs=MOST_RUNS):
    """Run deck(start, largest_step, cards) from 0 to stop, continuing after every stop.

    Returns the runs as (start, until, names, rows, folder) in absolute time, the
    decimator's words and logged bits up to the stop, the CPU seconds and the
    number of continuations.
    """
    start, largest, cards, replay = 0.0, 0, [], []
    runs, words, bits, seconds, continuations = [], [], [], 0.0, 0
    for run in range(most_runs):
        run_folder = folder / f"run{run}"
        log, code, cpu = simulate(run_folder, deck(start, LARGEST_STEPS[largest], cards), replay, name)
        seconds += cpu
        stopped = stop_time(log)
        check_log(name, run_folder, log, code, stopped)
        names, data = read_raw(run_folder / raw)
        end = start + data[-1, 0]
        if stopped is None and abs(end - stop) > 1e-9:
            raise SimulationError(f"{name}: run{run} ended at {end * 1e6:.4f} us without a stop")
        if stopped is not None and not start + stopped - PERIOD <= end <= start + stopped:
            raise SimulationError(f"{name}: run{run} saved up to {end * 1e6:.4f} us and stopped at "
                                  f"{(start + stopped) * 1e6:.4f} us")
        until = stop if stopped is None else float(numpy.floor((start + stopped) / PERIOD) - BACKUP_PERIODS) * PERIOD
        print(f"{name} run{run}: {start * 1e6:.4f} to {end * 1e6:.4f} us of {stop * 1e6:.4f} us, largest step "
              f"{LARGEST_STEPS[largest]}, {seconds:.0f} CPU s so far"
              + (f", stopped at {(start + stopped) * 1e6:.4f} us" if stopped is not None else ""),
              file=sys.stderr, flush=True)

        # a stop in the supply ramp, or one within the periods backed up, is run again with a smaller step
        if stopped is not None and (until < EARLIEST_RESTART or until <= start + 1e-12):
            if largest + 1 >= len(LARGEST_STEPS):
                raise SimulationError(f"{name}: run{run} stopped at {(start + stopped) * 1e6:.4f} us "
                                      "with no smaller step left")
            largest += 1
            if until < EARLIEST_RESTART:
                start, cards, replay = 0.0, [], []
            continue

        if decimator:
            check_replay(run_folder / "words.txt", replay)
            words += read_lines(run_folder / "words.txt", start, until, 2)
            bits += read_lines(run_folder / "bits.txt", start, until, 4)
        runs.append((start, until, names, data, run_folder))
        if stopped is None:
            break
        cards = node_voltages(row_at(names, data, until - start))
        replay, start = list(bits), until
        continuations += 1
    else:
        raise SimulationError(f"{name}: the run did not end within {most_runs} runs")
    if decimator:
        check_streams(bits, words, stop)
    return runs, words, bits, seconds, continuations


def rows_between(runs, column):
    """One column of the saved rows of all runs, each run up to the next one's start, in absolute time."""
    times, values = [], []
    for index, (start, until, names, data, _) in enumerate(runs):
        if column not in names:
            raise SimulationError(f"no saved {column} in the run from {start * 1e6:.4f} us")
        last = index == len(runs) - 1
        keep = start + data[:, 0] <= until + 1e-12 if last else start + data[:, 0] < until - 1e-12
        times.append(start + data[keep, 0])
        values.append(data[keep, names.index(column)])
    return numpy.concatenate(times), numpy.concatenate(values)
