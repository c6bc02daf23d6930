import re
import sys

import lna_deck

DECKS = {
    "stability_lna": ("lna_pm_deg", "lna_cm_pm_deg", "settle_pm_deg", "lna_loop_gain_1k", "lna_x_guard_mv"),
    "stability_int": ("int_pm_deg", "int_cm_pm_deg"),
}


def deck(name):
    title, body = (lna_deck.ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include \$ROOT/(\S+)", lambda match: f".include {lna_deck.ROOT / match.group(1)}", body)
    return "\n".join([title, lna_deck.header(), lna_deck.netlist(), body])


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
            for figure, value in figures(lna_deck.run(name, deck(name)), names).items():
                print(f"{figure} = {value:.6g}")
        except (OSError, ValueError, lna_deck.SimulationError) as error:
            print(f"stability: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
