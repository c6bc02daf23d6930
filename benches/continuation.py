"""Continuation of a clocked transient after a 'timestep too small' stop.

A stop leaves the last accepted point intact (simulation time notes, Cause of
the stops), so a bench saves every node at every clock period start and starts
a new ngspice run from the state of a period start before the stop. These are
the pieces that the channel and start-up benches share: reading the saved
state, writing it back as .ic cards, finding the stop, moving the decimator's
logs to absolute time and running one ngspice run in a folder of its own.
"""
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


def finish_run(name, run, folder, log, code, cpu, start, stop, step, raw):
    """Check one run, read its saved nodes and report it.

    Returns the stop in the run's own time (None when it reached the end), the
    saved names and rows, and the clock period start BACKUP_PERIODS before the
    stop in absolute time, from which a continuation starts.
    """
    stopped = stop_time(log)
    if stopped is None and code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code} without a timestep stop; see {folder / (name + '.log')}")
    if stopped is None:
        for bad in BAD_IN_LOG:
            if bad in log:
                raise SimulationError(f"{name}: '{bad}' in {folder / (name + '.log')}")
    names, data = read_raw(folder / raw)
    end = start + data[-1, 0]
    print(f"{name} run{run}: {start * 1e6:.4f} us to {end * 1e6:.4f} us, largest step {step}, {cpu:.0f} CPU s"
          + (f", stopped at {(start + stopped) * 1e6:.4f} us" if stopped is not None else ""), file=sys.stderr)
    if stopped is None and abs(end - stop) > 1e-9:
        raise SimulationError(f"{name}: run{run} ended at {end * 1e6:.4f} us without a stop")
    restart = None if stopped is None else (numpy.floor((start + stopped) / PERIOD) - BACKUP_PERIODS) * PERIOD
    return stopped, names, data, restart
