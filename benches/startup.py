import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import continuation
import numpy
import settle
from continuation import BACKUP_PERIODS, LARGEST_STEPS, PERIOD

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
OFFSET_SOURCE = "xchan.xlna.vos"
CELLS = ("lna_ota", "level_shift", "lna_caps", "pseudo_res", "hp_bias", "bias_gen", "settle_switch",
         "int_ota", "tgate", "comparator", "sr_latch", "clock_gen")

MISMATCH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


SimulationError = continuation.SimulationError
MOST_RUNS = 24


def environment_file(name):
    path = os.environ.get(name)
    if not path or not Path(path).is_file():
        raise SimulationError(f"{name} does not name a file")
    return Path(path).read_text()


def times(body):
    params = {}
    for line in re.findall(r"(?m)^\.param\s+(.*)$", body):
        params.update(re.findall(r"(\w+)\s*=\s*(\S+)", line))
    stop = re.search(r"(?m)^tran\s+\S+\s+(\S+)(\s+\S+\s+\S+)?\s+uic\s*$", body)
    if not stop or not {"ramp", "en_fall", "en_rise"} <= params.keys():
        raise SimulationError("startup deck lacks its tran line, its supply ramp or its EN times")
    moments = {name: spice_number(params[name]) for name in ("ramp", "en_fall", "en_rise")}
    moments["stop"] = spice_number(stop.group(1))
    return moments


def spice_number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip("'"))
    if not match:
        raise SimulationError(f"unreadable number {text}")
    return float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}[match.group(2)]


def subcircuit(netlist, cell):
    match = re.search(rf"(?msi)^\.subckt\s+{cell}\s+(.*?)^\.ends", netlist)
    if not match:
        raise SimulationError(f"SIGNOFF_NETLIST lacks subcircuit {cell}")
    ports, *lines = match.group(1).split("\n")
    devices = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("XM"):
            sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
            devices[fields[0].lower()] = (fields[1:5], fields[5], sizes)
    return ports.split(), devices


def pelgrom(model):
    flavour = "lv" if "_lv_" in model else "hv"
    text = (MISMATCH / f"sg13g2_mos{flavour}_mismatch.lib").read_text()
    match = re.search(rf"(?m)^\.param\s+{model.replace('sg13_', 'sg13g2_')}_delvto_mm\s*=\s*(\S+)", text)
    if not match:
        raise SimulationError(f"no threshold mismatch coefficient for {model}")
    return float(match.group(1))


def offset(netlist):
    """Three-sigma input offset of lna_ota from the sizes of its schematic.

    The input pair and every NMOS on the pair's drains count, each referred to
    the input with a gm ratio of one, which bounds them for a pair in weak
    inversion.
    """
    ports, devices = subcircuit(netlist, "lna_ota")
    inputs = ports[2:4]
    pair = {name: device for name, device in devices.items() if device[0][1] in inputs}
    drains = {device[0][0] for device in pair.values()}
    loads = {name: device for name, device in devices.items()
             if device[0][0] in drains and device[0][2] == ports[1] and "nmos" in device[1]}
    if len(pair) != 2 or len(loads) < 2:
        raise SimulationError("lna_ota has no recognisable input pair and loads")
    variance = 0.0
    for _, model, sizes in list(pair.values()) + list(loads.values()):
        area = spice_number(sizes["w"]) * spice_number(sizes["l"]) * 1e12
        variance += (pelgrom(model) / area ** 0.5) ** 2
    return 3 * variance ** 0.5


def parameters(text):
    """The deck's own .param values and the corner's supply, in volts and seconds."""
    params = {"vdd": float(os.environ.get("SIGNOFF_VDD", "1.2"))}
    for line in re.findall(r"(?m)^\.param\s+(.*)$", text.split("\n.control", 1)[0]):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if name.startswith("signoff_"):
                continue
            try:
                params[name] = evaluate(value, params)
            except SimulationError:
                pass
    return params


def deck(offset_volts=None):
    title, body = (ROOT / "benches" / "startup.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))

    # the offset run ends after its first start
    if offset_volts is not None:
        moments = times(body)
        stop = f"{moments['en_fall'] * 1e6:g}u"
        body = re.sub(r"(?m)^tran\s+(\S+)\s+\S+((\s+\S+\s+\S+)?\s+uic)", rf"tran \1 {stop}\2", body)
        body = body.replace("\ntran ", f"\nalter @v.{OFFSET_SOURCE}[dc]={offset_volts:.6e}\n"
                            f"print @v.{OFFSET_SOURCE}[dc]\ntran ", 1)
    return "\n".join([title, environment_file("SIGNOFF_HEADER"), netlist(), body])


def schematic(cell):
    # the offset is a property of the drawn sizes, so it is read from the schematic even when the channel
    # simulates the extracted leaf, whose fingers are devices of their own
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    if not path.is_file():
        raise SimulationError(f"{path} is missing; run make netlists")
    return path.read_text()


def netlist():
    text = environment_file("SIGNOFF_NETLIST")
    for cell in CELLS:
        if not re.search(rf"(?mi)^\.subckt\s+{cell}\s", text):
            raise SimulationError(f"SIGNOFF_NETLIST lacks subcircuit {cell}")
    return text


def evaluate(text, params):
    """A number, or a brace expression of the deck's parameters, in volts or seconds."""
    expression = text[1:-1] if text.startswith("{") and text.endswith("}") else text
    expression = re.sub(r"\b(\d+(?:\.\d*)?(?:[eE][+-]?\d+)?)([fpnum])\b",
                        lambda match: repr(float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6,
                                                                    "m": 1e-3}[match.group(2)]), expression)
    for name in sorted(params, key=len, reverse=True):
        expression = re.sub(rf"\b{name}\b", repr(params[name]), expression)
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expression):
        raise SimulationError(f"cannot evaluate {text}")
    return float(eval(expression, {"__builtins__": {}}))


def shift_pwl(line, start, params):
    """A pwl source as seen from start: its value there, then its later corners."""
    match = re.fullmatch(r"(\S+ \S+ \S+) pwl\((.*)\)", line.strip())
    tokens = re.findall(r"\{[^}]*\}|\S+", match.group(2))
    if len(tokens) % 2:
        raise SimulationError(f"odd pwl list in {line}")
    corners = [(evaluate(tokens[i], params), evaluate(tokens[i + 1], params)) for i in range(0, len(tokens), 2)]
    times = [moment for moment, _ in corners]
    if times != sorted(times):
        raise SimulationError(f"pwl times not rising in {line}")
    value = float(numpy.interp(start, times, [level for _, level in corners]))
    later = [(moment - start, level) for moment, level in corners if moment > start]
    points = [(0.0, value)] + later
    return f"{match.group(1)} pwl(" + " ".join(f"{moment:.12g} {level:.12g}" for moment, level in points) + ")"


def continued_deck(text, start, stop, largest_step, cards, params, settle_high):
    """The start-up deck from start on, its pwl sources shifted and every node set by .ic."""
    lines = []
    for line in text.split("\n"):
        if re.match(r"^[vi]\w* \S+ \S+ pwl\(", line):
            line = shift_pwl(line, start, params)
        lines.append(line)
    text = "\n".join(lines)
    tran = r"(?m)^tran 312\.5n (\S+) 0 20n uic$"
    if len(re.findall(tran, text)) != 1:
        raise SimulationError("startup deck has no single 'tran 312.5n STOP 0 20n uic' line")
    text = re.sub(tran, lambda _: f"tran 312.5n {(stop - start) * 1e6:.6f}u 0 {largest_step}", text)
    if settle_high:
        text, count = re.subn(r"(?m)^asettle \[settle_d\] \[settle\] logic_out$",
                              "asettle [settle_n_d] [settle] logic_out_inverted", text)
        if count != 1:
            raise SimulationError("startup deck has no single settle bridge")
    return text.replace("\n.control\n", "\n" + "\n".join(cards) + "\n.control\n", 1)


def run_continued(name, text, folder, stop, params):
    """Run the deck, continuing after each stop; return the CPU seconds and the continuations.

    The table and the words of all runs are joined into folder/startup.txt and
    folder/words.txt in absolute time.
    """
    start, largest, cards, replay, settle_high = 0.0, 0, [], [], False
    rows, kept_words, kept_bits, header, seconds, continuations = [], [], [], None, 0.0, 0
    for run in range(MOST_RUNS):
        run_folder = folder / f"run{run}"
        body = text if run == 0 and not start else continued_deck(text, start, stop, LARGEST_STEPS[largest], cards,
                                                                   params, settle_high)
        if run and not start:
            body = re.sub(r"(?m)^tran 312\.5n (\S+) 0 20n uic$", lambda m: f"tran 312.5n {m.group(1)} 0 "
                          f"{LARGEST_STEPS[largest]} uic", text)
        log, code, cpu = continuation.simulate(run_folder, body, replay, name)
        seconds += cpu
        stopped, names, data, restart = continuation.finish_run(name, run, run_folder, log, code, cpu, start, stop,
                                                                LARGEST_STEPS[largest], "startup.raw")
        until = stop + PERIOD if stopped is None else restart
        if stopped is not None and until <= start + 1e-12:
            if largest + 1 >= len(LARGEST_STEPS):
                raise SimulationError(f"{name}: run{run} stopped within {BACKUP_PERIODS} periods of its start "
                                      "with no smaller step left")
            largest += 1
            continue

        table_names, table_time, table_values = settle.read_table(run_folder / "startup.txt")
        header = header or ["time"] + table_names
        if ["time"] + table_names != header:
            raise SimulationError(f"{name}: run{run} wrote other columns")
        keep = start + table_time < until - 1e-12
        rows += [[start + moment, *values] for moment, values in zip(table_time[keep], table_values[keep])]
        kept_words += continuation.read_lines(run_folder / "words.txt", start, until, 2)
        kept_bits += continuation.read_lines(run_folder / "bits.txt", start, until, 4)
        if stopped is None:
            break
        row = continuation.row_at(names, data, until - start)
        cards = continuation.node_voltages(row)
        settle_high = row.get("v(settle)", 0.0) > params["vdd"] / 2
        replay, start = kept_bits, until
        continuations += 1
    else:
        raise SimulationError(f"{name}: the run did not end within {MOST_RUNS} runs")

    (folder / "startup.txt").write_text(" ".join(header) + "\n"
                                        + "".join(" ".join(f"{value:.12g}" for value in row) + "\n" for row in rows))
    (folder / "words.txt").write_text("".join(f"{moment * 1e9:.3f} {fields[0]}\n" for moment, fields in kept_words))
    return seconds, continuations


# the integrator common modes, sampled at each rising clock edge, move by 10 to 20 mV from clock to clock
# with the bitstream, so their settling is judged on their mean over one output word (64 clocks, 20 us)
RIPPLE_SAMPLES = 64


def measure(folder, segments, hold_after):
    arguments = ["startup.txt", *[f"{name}:{start},{stop}" for name, start, stop in segments],
                 "--differential", "lna_dm", "--settle", "settle_level", "--words", "words.txt",
                 "--vdd", os.environ.get("SIGNOFF_VDD", "1.2"), "--hold-after", f"{hold_after}",
                 "--average", f"int1_cm:{RIPPLE_SAMPLES}", "--average", f"int2_cm:{RIPPLE_SAMPLES}"]
    os.environ["SIGNOFF_DIR"] = str(folder)
    return settle.main(arguments)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset", action="store_true", help="one start with a three-sigma ota offset alone")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    moments = times((ROOT / "benches" / "startup.sp").read_text())
    if arguments.offset:
        volts = offset(schematic("lna_ota"))
        print(f"offset_mv = {volts * 1e3:.3f}")
        runs = [("offset", volts, [("offset_code0", 0.0, moments["en_fall"])])]
    else:
        runs = [("startup", None, [("code0", 0.0, moments["en_fall"]),
                                   ("code15", moments["en_rise"], moments["stop"])])]

    failures = 0
    for name, volts, segments in runs:
        run_folder = folder / name
        try:
            text = deck(volts)
            stop = times(text)["stop"]
            seconds, continued = run_continued(name, text, run_folder, stop, parameters(text))
            print(f"{name}_cpu_s = {seconds:.1f}")
            print(f"{name}_continuations = {continued}")
            if volts is not None:
                log = (run_folder / "run0" / f"{name}.log").read_text()
                applied = re.search(r"(?m)\[dc\] = (\S+)$", log)
                if not applied or abs(float(applied.group(1)) - volts) > 1e-9:
                    raise SimulationError(f"{name}: the offset did not reach {OFFSET_SOURCE}")

            # the differential output is judged from the end of the supply ramp, and as long after EN rises
            measure(run_folder, segments, moments["ramp"])
        except (OSError, ValueError, SimulationError) as error:
            print(f"startup: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, SimulationError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
