import argparse
import contextlib
import io
import os
import re
import sys
from pathlib import Path

import continuation
import numpy
import settle
from continuation import PERIOD

ROOT = Path(__file__).resolve().parents[1]
OFFSET_SOURCE = "xlna.vos"
CELLS = ("lna_ota", "level_shift", "lna_caps", "pseudo_res", "hp_bias", "bias_gen", "settle_switch",
         "int_ota", "tgate", "comparator", "sr_latch", "clock_gen")

# the decimator flags its first valid word three words after SETTLE falls
FIRST_WORD_AFTER = 3 * 64 * PERIOD

MISMATCH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


SimulationError = continuation.SimulationError


def times(body, names=("ramp", "en_fall", "en_rise")):
    params = {}
    for line in re.findall(r"(?m)^\.param\s+(.*)$", body):
        params.update(re.findall(r"(\w+)\s*=\s*(\S+)", line))
    stop = re.search(r"(?m)^tran\s+\S+\s+(\S+)(\s+\S+\s+\S+)?\s+uic\s*$", body)
    if not stop or not set(names) <= params.keys():
        raise SimulationError("startup deck lacks its tran line, its supply ramp or its EN times")
    moments = {name: spice_number(params[name]) for name in names}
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


def schematic(cell):
    # the offset is a property of the drawn sizes, so it is read from the schematic even when the channel
    # simulates the extracted leaf, whose fingers are devices of their own
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    if not path.is_file():
        raise SimulationError(f"{path} is missing; run make netlists")
    return path.read_text()


def netlist():
    text = continuation.environment_file("SIGNOFF_NETLIST")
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


def blocks_deck(offset_volts=None):
    title, body = (ROOT / "benches" / "startup.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))

    # the offset run ends after its first start
    if offset_volts is not None:
        moments = times(body)
        stop = f"{moments['en_fall'] * 1e6:g}u"
        body = re.sub(r"(?m)^tran\s+(\S+)\s+\S+(\s+uic)", rf"tran \1 {stop}\2", body)
        body = body.replace("\ntran ", f"\nalter @v.{OFFSET_SOURCE}[dc]={offset_volts:.6e}\n"
                            f"print @v.{OFFSET_SOURCE}[dc]\ntran ", 1)
    return "\n".join([title, continuation.environment_file("SIGNOFF_HEADER"), netlist(), body])


def continued_deck(text, start, stop, largest_step, cards, params):
    """The clocked deck from start on, its pwl sources shifted and every node set by .ic."""
    lines = []
    for line in text.split("\n"):
        if re.match(r"^[vi]\w* \S+ \S+ pwl\(", line):
            line = shift_pwl(line, start, params)
        lines.append(line)
    text = "\n".join(lines)
    tran = r"(?m)^tran 312\.5n (\S+) 0 20n uic$"
    if len(re.findall(tran, text)) != 1:
        raise SimulationError("startup deck has no single 'tran 312.5n STOP 0 20n uic' line")
    if not start:
        return re.sub(tran, lambda _: f"tran 312.5n {stop * 1e6:.6f}u 0 {largest_step} uic", text)
    text = re.sub(tran, lambda _: f"tran 312.5n {(stop - start) * 1e6:.6f}u 0 {largest_step}", text)
    return text.replace("\n.control\n", "\n" + "\n".join(cards) + "\n.control\n", 1)


def measure(folder, table, segments, extra):
    """settle.py on one table; its figures, with settle_us and the slowest node read back."""
    arguments = [table, *[f"{name}:{start},{stop}" for name, start, stop in segments], *extra]
    os.environ["SIGNOFF_DIR"] = str(folder)
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = settle.main(arguments)
    if status:
        raise SimulationError(f"settle.py failed on {folder / table}")
    text = output.getvalue()
    worst = re.search(r"(?m)^settle_us = (\S+)$", text)
    slowest = re.search(r"(?m)^slowest node: (.*)$", text)
    if not worst or not slowest:
        raise SimulationError(f"settle.py printed no settle_us for {folder / table}")
    figures = [line for line in text.splitlines() if " = " in line and not line.startswith("settle_us")]
    return float(worst.group(1)), slowest.group(1), figures


def run_blocks(folder, offset_volts, moments):
    folder.mkdir(parents=True, exist_ok=True)
    log, code, seconds = continuation.simulate(folder, blocks_deck(offset_volts), [], "startup")
    print(f"startup blocks: 0 to {moments['stop'] * 1e6:.1f} us, {seconds:.0f} CPU s", file=sys.stderr, flush=True)
    continuation.check_log("startup", folder, log, code, None)
    if continuation.stop_time(log) is not None:
        raise SimulationError("the blocks without a clock stopped on a timestep")
    if offset_volts is not None:
        applied = re.search(r"(?m)\[dc\] = (\S+)$", log)
        if not applied or abs(float(applied.group(1)) - offset_volts) > 1e-9:
            raise SimulationError(f"the offset did not reach {OFFSET_SOURCE}")
        segments = [("offset_code0", 0.0, moments["en_fall"])]
    else:
        segments = [("code0", 0.0, moments["en_fall"]), ("code15", moments["en_rise"], moments["stop"])]

    # the differential output is judged from the end of the supply ramp, and as long after EN rises
    extra = ["--differential", "lna_dm", "--settle", "settle_level", "--first-word-after", f"{FIRST_WORD_AFTER}",
             "--vdd", os.environ.get("SIGNOFF_VDD", "1.2"), "--hold-after", f"{moments['ramp']}"]
    return seconds, measure(folder, "startup.txt", segments, extra)


# the integrator common modes, sampled at each rising clock edge, move by 10 to 20 mV from clock to clock
# with the bitstream, so their settling is judged on their mean over one output word (64 clocks, 20 us)
RIPPLE_SAMPLES = 64
MODULATOR_COLUMNS = {"int1_cm": ("v(xmod.out1p)", "v(xmod.out1n)"), "int2_cm": ("v(xmod.out2p)", "v(xmod.out2n)"),
                     "ib_int1": ("v(ib_int1)",), "ib_int2": ("v(ib_int2)",)}


def run_modulator(folder):
    text = (ROOT / "benches" / "startup_modulator.sp").read_text()
    title, body = text.replace("$ROOT", str(ROOT)).split("\n", 1)
    text = "\n".join([title, continuation.environment_file("SIGNOFF_HEADER"), netlist(), body])
    stop = times(text, ("ramp",))["stop"]
    params = parameters(text)

    def deck(start, largest_step, cards):
        return continued_deck(text, start, stop, largest_step, cards, params)

    runs, _, _, seconds, continued = continuation.continue_runs("startup_modulator", folder, deck, stop,
                                                                "startup.raw", decimator=False)
    columns = {}
    for name, nodes in MODULATOR_COLUMNS.items():
        values = []
        for node in nodes:
            moments, value = continuation.rows_between(runs, node)
            values.append(value)
        columns[name] = sum(values) / len(values)
    names = list(columns)
    (folder / "startup.txt").write_text("time " + " ".join(names) + "\n" + "".join(
        f"{moment:.12g} " + " ".join(f"{columns[name][index]:.9g}" for name in names) + "\n"
        for index, moment in enumerate(moments)))
    extra = ["--average", f"int1_cm:{RIPPLE_SAMPLES}", "--average", f"int2_cm:{RIPPLE_SAMPLES}"]
    return seconds, continued, measure(folder, "startup.txt", [("clocked", 0.0, stop)], extra)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset", action="store_true", help="one start with a three-sigma ota offset alone")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    moments = times((ROOT / "benches" / "startup.sp").read_text())
    volts = None
    if arguments.offset:
        volts = offset(schematic("lna_ota"))
        print(f"offset_mv = {volts * 1e3:.3f}")

    seconds, (worst, slowest, figures) = run_blocks(folder / "blocks", volts, moments)
    results = [(worst, f"{slowest} of the blocks")]
    print(f"blocks_cpu_s = {seconds:.1f}")
    print("\n".join(figures))
    if not arguments.offset:
        seconds, continued, (worst, slowest, figures) = run_modulator(folder / "modulator")
        results.append((worst, f"{slowest} of the modulator"))
        print(f"modulator_cpu_s = {seconds:.1f}")
        print(f"modulator_continuations = {continued}")
        print("\n".join(figures))

    worst, slowest = max(results)
    print(f"slowest node: {slowest}")
    print(f"settle_us = {worst:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, SimulationError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
