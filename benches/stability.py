import os
import re
import sys
from pathlib import Path

import lna_deck

DECKS = {
    "stability_lna": ("lna_pm_deg", "lna_cm_pm_deg", "settle_pm_deg", "lna_loop_gain_1k", "lna_x_guard_mv"),
    "stability_int": ("int_pm_deg", "int_cm_pm_deg"),
}


def deck(name):
    title, body = (lna_deck.ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include \$ROOT/(\S+)", lambda match: f".include {lna_deck.ROOT / match.group(1)}", body)
    return "\n".join([title, lna_deck.header(), lna_deck.netlist(), body])


# the probes' series sources stall newton from a cold start, so the lna deck starts from the unprobed solution
PROBED = "xlna vdd 0 inp inn oap oan outp outn "
UNPROBED = "xlna vdd 0 inp inn outp outn outp outn "


def unprobed(text):
    body, control = text.split("\n.control\n", 1)
    if body.count(PROBED) != 1:
        raise lna_deck.SimulationError("the lna deck has no single probed lna instance")
    body = body.replace(PROBED, UNPROBED)
    body, count = re.subn(r"(?m)^v(?:pp|pn) .*$", "", body)
    if count != 2:
        raise lna_deck.SimulationError("the lna deck has not the two probe sources")
    return body + "\n.control\nop\nwrnodev unprobed.ns\n.endc\n.end\n"


def probed_nodesets(path):
    try:
        cards = [line for line in Path(path).read_text().splitlines() if line.startswith(".ic ")]
    except OSError as error:
        raise lna_deck.SimulationError(f"no unprobed solution: {error}")
    levels = {}
    for card in cards:
        match = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", card)
        if not match:
            raise lna_deck.SimulationError(f"unreadable line in {path}: {card}")
        levels[match.group(1)] = float(match.group(2))
    if "outp" not in levels or "outn" not in levels:
        raise lna_deck.SimulationError(f"{path} lacks the lna outputs")
    lines = [f".nodeset v({node}) = {value:.9g}" for node, value in levels.items()]
    lines += [f".nodeset v(oap) = {levels['outp']:.9g}", f".nodeset v(oan) = {levels['outn']:.9g}"]
    return "\n".join(lines)


def lna_log(text):
    lna_deck.run("stability_lna_op", unprobed(text))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    start = probed_nodesets(folder / "unprobed.ns")
    include = f".include {lna_deck.NODESET}"
    if text.count(include) != 1:
        raise lna_deck.SimulationError("the lna deck does not include the nominal nodeset once")
    return lna_deck.run("stability_lna", text.replace(include, start))


def figures(log, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name} = (\S+)\s*$", log)
        if not match:
            raise lna_deck.SimulationError(f"no figure {name} in the log")
        found[name] = float(match.group(1))
    return found


def main():
    failures = 0

    # the two loops run as separate circuits, because either operating point can fail alone
    for name, names in DECKS.items():
        try:
            text = deck(name)
            log = lna_log(text) if name == "stability_lna" else lna_deck.run(name, text)
            for figure, value in figures(log, names).items():
                print(f"{figure} = {value:.6g}")
        except (OSError, ValueError, lna_deck.SimulationError) as error:
            print(f"stability: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
