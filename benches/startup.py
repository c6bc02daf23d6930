import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import settle

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CELLS = ("lna_ota", "level_shift", "lna_caps", "pseudo_res", "hp_bias", "bias_gen", "settle_switch",
         "int_ota", "tgate", "comparator", "sr_latch", "clock_gen")

MISMATCH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


class SimulationError(RuntimeError):
    pass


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
    """Three-sigma input offset of lna_ota, and the input device that carries it.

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
    name, (_, model, _) = sorted(pair.items())[0]
    return 3 * variance ** 0.5, f"xchan.xlna.xota.{name}.n{model}"


def deck(offset_volts=None, device=None):
    title, body = (ROOT / "benches" / "startup.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))

    # the offset run ends after its first start
    if offset_volts is not None:
        moments = times(body)
        stop = f"{moments['en_fall'] * 1e6:g}u"
        body = re.sub(r"(?m)^tran\s+(\S+)\s+\S+((\s+\S+\s+\S+)?\s+uic)", rf"tran \1 {stop}\2", body)
        body = body.replace("\ntran ", f"\nalter @n.{device}[delvto]={offset_volts:.6e}\n"
                            f"print @n.{device}[delvto]\ntran ", 1)
    return "\n".join([title, environment_file("SIGNOFF_HEADER"), netlist(), body])


def netlist():
    text = environment_file("SIGNOFF_NETLIST")
    for cell in CELLS:
        if not re.search(rf"(?mi)^\.subckt\s+{cell}\s", text):
            raise SimulationError(f"SIGNOFF_NETLIST lacks subcircuit {cell}")
    return text


def simulate(name, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + [f"osdi {osdi / file}" for file in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    for bad in ("Timestep too small", "doAnalyses", "Error", "error:", "aborted", "No matching"):
        if bad in log:
            raise SimulationError(f"{name}: '{bad}' in {folder / (name + '.log')}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def measure(folder, segments, hold_after):
    arguments = ["startup.txt", *[f"{name}:{start},{stop}" for name, start, stop in segments],
                 "--differential", "lna_dm", "--settle", "settle_level", "--words", "words.txt",
                 "--vdd", os.environ.get("SIGNOFF_VDD", "1.2"), "--hold-after", f"{hold_after}"]
    os.environ["SIGNOFF_DIR"] = str(folder)
    return settle.main(arguments)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset", action="store_true", help="one start with a three-sigma ota offset alone")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    moments = times((ROOT / "benches" / "startup.sp").read_text())
    if arguments.offset:
        volts, device = offset(netlist())
        print(f"offset_mv = {volts * 1e3:.3f}")
        runs = [("offset", volts, device, [("offset_code0", 0.0, moments["en_fall"])])]
    else:
        runs = [("startup", None, None, [("code0", 0.0, moments["en_fall"]),
                                         ("code15", moments["en_rise"], moments["stop"])])]

    failures = 0
    for name, volts, device, segments in runs:
        run_folder = folder / name
        try:
            log, seconds = simulate(name, deck(volts, device), run_folder)
            print(f"{name}_cpu_s = {seconds:.1f}")
            if volts is not None:
                applied = re.search(r"(?m)\[delvto\] = (\S+)$", log)
                if not applied or abs(float(applied.group(1)) - volts) > 1e-9:
                    raise SimulationError(f"{name}: the offset did not reach {device}")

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
