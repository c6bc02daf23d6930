import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

HARNESS = ROOT / "benches" / "lna_harness.sp"
NODESET = ROOT / "benches" / "lna.ns"
CELLS = ("lna_ota", "level_shift", "lna_caps", "pseudo_res", "hp_bias", "bias_gen", "settle_switch")

LOAD = """
vinp sp 0 dc 0.05 ac 0.5
vinn sn 0 dc 0 ac -0.5
xlna vdd 0 inp inn outp outn outp outn cm ib_lna settle biasp biasn lna
rload outp outn 50meg {noisy}
"""


class SimulationError(RuntimeError):
    pass


def header(temp=None, vdd=None):
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_HEADER does not name a file")
    text = Path(path).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError("header has no single .param vdd line")
    return text


def netlist():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_NETLIST does not name a file")
    text = Path(path).read_text()
    for cell in CELLS:
        if not re.search(rf"(?mi)^\.subckt\s+{cell}\s", text):
            raise SimulationError(f"{path} lacks subcircuit {cell}")
    return text


def schematic(text, cell, folder=ROOT / "build" / "xschem"):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise SimulationError(f"{path}: no schematic netlist")
    pattern = rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*$"
    own = re.search(pattern, path.read_text())
    if not own:
        raise SimulationError(f"{path} lacks subcircuit {cell}")
    text, count = re.subn(pattern, lambda _: own.group(0), text)
    if count != 1:
        raise SimulationError(f"netlist has {count} subcircuits {cell}, one expected")
    return text


# bias and element nodes of the nodeset, which hold only at code 8
CODE_NODES = re.compile(r"v\((?:biasp|biasn|xhp\.|xlna\.xr[pn]\d)")


def nodesets(code_nodes=True):
    text = NODESET.read_text()
    if code_nodes:
        return f".include {NODESET}"
    kept = [line for line in text.splitlines() if not CODE_NODES.search(line)]
    if len(kept) == len(text.splitlines()):
        raise SimulationError(f"{NODESET} names no bias or element node")
    return "\n".join(kept)


def circuit(code, noisy=True, vdd="{vdd}", code_nodes=True):
    text = HARNESS.read_text()
    for bit in range(4):
        text, count = re.subn(rf"(?m)^vt{bit} t{bit} 0 .*$", f"vt{bit} t{bit} 0 {vdd if code >> bit & 1 else 0}", text)
        if count != 1:
            raise SimulationError(f"{HARNESS} has no single source vt{bit}")
    text = text.replace("{vdd}", vdd)
    if not noisy:
        text, count = re.subn(r"(?m)^(r(?:s|e)[pn] .*)$", r"\1 noisy=0", text)
        if count != 4:
            raise SimulationError(f"{HARNESS} has not the four electrode resistors")
    lines = [f".include {ROOT / 'spice' / 'lna.sp'}", text, LOAD.format(noisy="" if noisy else "noisy=0"),
             nodesets(code_nodes)]
    return "\n".join(lines)


def run(name, text):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {osdi / name_}" for name_ in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    for bad in ("Transient op", "Error", "error:", "doAnalyses", "aborted"):
        if bad in log:
            raise SimulationError(f"{name}: '{bad}' in the log, see {folder / (name + '.log')}")
    return log
