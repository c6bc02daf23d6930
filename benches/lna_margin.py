#!/usr/bin/env python3
import math
import os
import re
import sys

import lna_deck

# the extracted leaves rename and merge their devices, so each device that must stay saturated
# is found by its model, gate and channel nets (drain and source in either order)
SATURATED = {
    "lna_ota": (
        ("m11", "sg13_lv_pmos", "vbp", ("tail", "vdd")),
        ("m12", "sg13_hv_pmos", "inp", ("f1", "tail")),
        ("m13", "sg13_hv_pmos", "inn", ("f2", "tail")),
        ("m14", "sg13_hv_nmos", "vbn", ("f1", "vss")),
        ("m15", "sg13_hv_nmos", "vbn", ("f2", "vss")),
        ("m16", "sg13_hv_nmos", "vcn", ("outn", "f1")),
        ("m17", "sg13_hv_nmos", "vcn", ("outp", "f2")),
        ("m18", "sg13_lv_pmos", "vcp", ("outn", "t1")),
        ("m19", "sg13_lv_pmos", "vcp", ("outp", "t2")),
        ("m20", "sg13_lv_pmos", "vbp", ("t1", "vdd")),
        ("m21", "sg13_lv_pmos", "vbp", ("t2", "vdd")),
        ("m22", "sg13_lv_pmos", "cms", ("t1", "vdd")),
        ("m23", "sg13_lv_pmos", "cms", ("t2", "vdd")),
        ("m24", "sg13_hv_nmos", "vbn", ("cta", "vss")),
        ("m25", "sg13_hv_nmos", "vbn", ("ctb", "vss")),
        ("m26", "sg13_lv_nmos", "sensep", ("cmx", "cta")),
        ("m27", "sg13_lv_nmos", "vcm", ("cms", "cta")),
        ("m28", "sg13_lv_nmos", "sensen", ("cmx", "ctb")),
        ("m29", "sg13_lv_nmos", "vcm", ("cms", "ctb")),
        ("m30", "sg13_lv_pmos", "cms", ("cms", "vdd")),
        ("m31", "sg13_lv_pmos", "cmx", ("cmx", "vdd")),
    ),
    "level_shift": (
        ("ls_m1", "sg13_lv_nmos", "outp", ("vdd", "lsp")),
        ("ls_m2", "sg13_lv_nmos", "outn", ("vdd", "lsn")),
        ("ls_m3", "sg13_hv_nmos", "vbl", ("lsp", "vss")),
        ("ls_m4", "sg13_hv_nmos", "vbl", ("lsn", "vss")),
    ),
}

# the lna runs first and gives the level of X; the ota and followers with the outputs forced then
# run on the channel's bias alone, because beside the lna the second forced operating point fell
# back to a transient one at slow
INSTANCE = {"lna_ota": "xota", "level_shift": "xls"}
NODESET_PREFIX = {"lna_ota": "xlna.xota.", "level_shift": "xlna.xls."}
BIAS_NODES = re.compile(r"(vdd|cm_source|cm|ibias|ib_lna|xbias\.\S+)")
COPY_NODES = {"xlna.vbl": "vbl"}
BIAS_LINES = re.compile(r"(?m)^(?:vdd|vcm|rcm|ibias|xbias) .*$")

FORCED = """
vx x 0 {x_level}
xota vdd 0 x x outp outn outp outn cm ib_lna vbl lna_ota
xls vdd 0 outp outn lsp lsn vbl level_shift
vop outp 0 {outp}
von outn 0 {outn}
"""

SWING = 0.2
SIGNS = {"high": 1, "low": -1}
SUPPLY = {"corner": (None, None), "low_hot": (50, 1.08)}
DEVICE_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\b", re.I)

# newton hands over to gmin stepping after 500 iterations, as in the trim decks, so that a stall costs seconds
EARLY_STEPPING = ".option itl1=500"


def subcircuit(netlist, cell):
    found = re.findall(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", netlist)
    if len(found) != 1:
        raise ValueError(f"netlist has {len(found)} subcircuits {cell}, one expected")
    return re.sub(r"\n\+", " ", found[0])


def find_devices(netlist, cell):
    devices = []
    for line in subcircuit(netlist, cell).splitlines():
        match = DEVICE_LINE.match(line.strip())
        if match:
            name, drain, gate, source, _, model = (part.lower() for part in match.groups())
            devices.append((name, model, gate, frozenset((drain, source))))

    found = {}
    for role, model, gate, channel in SATURATED[cell]:
        names = [name for name, kind, pin, ends in devices
                 if (kind, pin, ends) == (model, gate, frozenset(channel))]
        if not names:
            raise ValueError(f"{cell}: no {model} with gate {gate} between {channel[0]} and {channel[1]} ({role})")
        found[role] = (model, names)
    return found


def probes(netlist):
    table = {}
    for cell, instance in INSTANCE.items():
        for role, (model, names) in find_devices(netlist, cell).items():
            table[role] = [f"{instance}.{name}.n{model}" for name in names]
    return table


def x_level_deck(temp, vdd):
    lines = ["lna level of x", lna_deck.header(temp=temp, vdd=vdd), lna_deck.netlist(), lna_deck.circuit(8),
             EARLY_STEPPING, ".control", "op",
             "let guard = 1000*max(abs(v(xlna.xp)-v(xlna.lsn)), abs(v(xlna.xn)-v(xlna.lsp)))",
             "let level = v(xlna.xp)", "let common = v(cm)",
             'echo "guard_mv = $&guard"', 'echo "x_level = $&level"', 'echo "vcm = $&common"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodesets():
    copied = []
    for line in lna_deck.NODESET.read_text().splitlines():
        match = re.fullmatch(r"\.nodeset v\((\S+)\) = (\S+)", line)
        if not match:
            continue
        node, value = match.groups()
        for cell, prefix in NODESET_PREFIX.items():
            if node.startswith(prefix):
                copied.append(f".nodeset v({INSTANCE[cell]}.{node[len(prefix):]}) = {value}")
        if BIAS_NODES.fullmatch(node):
            copied.append(line)
        if node in COPY_NODES:
            copied.append(f".nodeset v({COPY_NODES[node]}) = {value}")
    if not any(line.startswith(".nodeset v(ib_lna)") for line in copied):
        raise lna_deck.SimulationError(f"{lna_deck.NODESET} has no level for IB_LNA")
    return "\n".join(copied)


def forced_deck(temp, vdd, x_level, vcm, sign, table):
    bias = BIAS_LINES.findall(lna_deck.HARNESS.read_text())
    if len(bias) != 5:
        raise lna_deck.SimulationError(f"{lna_deck.HARNESS} lacks the supply, VCM or bias_gen lines")
    outp, outn = vcm + SIGNS[sign] * SWING, vcm - SIGNS[sign] * SWING
    lines = [f"lna ota and followers with the outputs at {outp:.4f} and {outn:.4f} V",
             lna_deck.header(temp=temp, vdd=vdd), lna_deck.netlist(), *bias,
             FORCED.format(x_level=f"{x_level:.6f}", outp=f"{outp:.6f}", outn=f"{outn:.6f}"),
             nodesets(), EARLY_STEPPING, ".control", "op"]
    for device in (device for devices in table.values() for device in devices):
        for quantity in ("vds", "vdss"):
            lines += [f"let probe = @n.{device}[{quantity}]", f'echo "margin {sign} {device} {quantity} = $&probe"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def margins(log, table):
    values = {}
    for sign, device, quantity, value in re.findall(r"(?m)^margin (\w+) (\S+) (vds|vdss) = (.*?)\s*$", log):
        try:
            values[sign, device, quantity] = float(value)
        except ValueError:
            raise ValueError(f"{device} {quantity} at the {sign} output: unparsed value '{value}'")
        if not math.isfinite(values[sign, device, quantity]):
            raise ValueError(f"{device} {quantity} at the {sign} output: unparsed value '{value}'")

    found = {}
    for role, devices in table.items():
        headroom = []
        for sign in SIGNS:
            for device in devices:
                if (sign, device, "vds") not in values or (sign, device, "vdss") not in values:
                    raise ValueError(f"no vds or vdss of {device} at the {sign} output")
                headroom.append(abs(values[sign, device, "vds"]) - abs(values[sign, device, "vdss"]))
        found[role] = min(headroom)
    return found


def worst(found):
    if not found:
        raise ValueError("no margins")
    return min(sorted(found), key=lambda role: found[role])


def level(log, name):
    match = re.search(rf"(?m)^{name} = (\S+)\s*$", log)
    if not match:
        raise ValueError(f"no {name} in the log")
    return float(match.group(1))


def measure(name, temp, vdd, table):
    log = lna_deck.run(f"{name}_x", x_level_deck(temp, vdd))
    guard = level(log, "guard_mv")
    if not guard < 5:
        raise ValueError(f"XP is {guard:.2f} mV from LSN or XN from LSP at the operating point")
    x_level, vcm = level(log, "x_level"), level(log, "vcm")
    logs = [lna_deck.run(f"{name}_{sign}", forced_deck(temp, vdd, x_level, vcm, sign, table)) for sign in SIGNS]
    return x_level, guard, margins("\n".join(logs), table)


def main():
    corner_temp, corner_vdd = os.environ.get("SIGNOFF_TEMP"), os.environ.get("SIGNOFF_VDD")
    results = {}
    try:
        table = probes(lna_deck.netlist())
        for name, (temp, vdd) in SUPPLY.items():
            results[name] = measure(name, temp, vdd, table)
    except (OSError, ValueError, lna_deck.SimulationError) as error:
        print(f"lna_margin: {error}", file=sys.stderr)
        return 1

    for name, (xlevel, guard, found) in results.items():
        temp, vdd = SUPPLY[name]
        print(f"# {name}: {vdd or corner_vdd} V, {temp or corner_temp} C")
        print(f"{name}_x_level_v = {xlevel:.4f}")
        print(f"{name}_x_guard_mv = {guard:.3f}")
        for role, value in found.items():
            print(f"{name}_{role}_mv = {1000 * value:.1f}")
        print(f"{name}_worst_mv = {1000 * found[worst(found)]:.1f}")
        print(f"# {name}: least margin on {worst(found)}")
    overall = min(found[worst(found)] for _, _, found in results.values())
    print(f"worst_mv = {1000 * overall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
