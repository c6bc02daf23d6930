#!/usr/bin/env python3
import os
import re
import sys

import lna_deck

# the element's gate and junction currents flow between inner nodes of pseudo_res and reach
# no port, so this bench reads them by device name on the schematics
# an element half at zero drain-source voltage has a conductance of its forward current over U_T
PROBED = ("lna_ota", "pseudo_res")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

MEASURE = """
.control
save v(xlna.xp) v(xlna.xn) v(xlna.lsp) v(xlna.lsn)
op
let leak_x = abs(@n.xlna.xota.xm12.nsg13_hv_pmos[ige]) + abs(@v.xlna.vsp[i]) + abs(@n.xlna.xrp1.xm1.nsg13_lv_pmos[igd]) + abs(@n.xlna.xrp1.xm1.nsg13_lv_pmos[ijd]) + abs(@n.xlna.xrp1.xm8.nsg13_hv_nmos[ijs]) + abs(@n.xlna.xrp1.xm8.nsg13_hv_nmos[igs])
let i_f = @n.xlna.xrp1.xm1.nsg13_lv_pmos[gds] * {thermal_volts}
let guard = 1000*max(abs(v(xlna.xp)-v(xlna.lsn)), abs(v(xlna.xn)-v(xlna.lsp)))
echo "leak_x = $&leak_x"
echo "i_f = $&i_f"
echo "guard_mv = $&guard"
.endc
.end
"""


def deck():
    netlist = lna_deck.netlist()
    for cell in PROBED:
        netlist = lna_deck.schematic(netlist, cell)
    try:
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise ValueError("SIGNOFF_TEMP does not give the corner's temperature")
    thermal_volts = BOLTZMANN * kelvin / CHARGE
    return "\n".join(["lna leakage into x", lna_deck.header(), netlist, lna_deck.circuit(8),
                      MEASURE.replace("{thermal_volts}", f"{thermal_volts:.6e}")])


def figures(log):
    found = dict(re.findall(r"(?m)^(leak_x|i_f|guard_mv) = (\S+)\s*$", log))
    if set(found) != {"leak_x", "i_f", "guard_mv"}:
        raise ValueError("the operating point printed no leakage, forward current or guard")
    leak, forward, guard = (float(found[name]) for name in ("leak_x", "i_f", "guard_mv"))
    if not forward > 0:
        raise ValueError(f"forward current {forward} A is not positive")
    if not guard < 5:
        raise ValueError(f"XP is {guard:.2f} mV from LSN or XN from LSP at the operating point")
    return {"if_pa": 1e12 * forward, "x_leakage_fa": 1e15 * leak, "ig_over_if": leak / forward}


def main():
    try:
        result = figures(lna_deck.run("leakage", deck()))
    except (ValueError, lna_deck.SimulationError) as error:
        print(f"lna_leakage: {error}", file=sys.stderr)
        return 1
    print(f"if_pa = {result['if_pa']:.3f}")
    print(f"x_leakage_fa = {result['x_leakage_fa']:.3f}")
    print(f"ig_over_if = {result['ig_over_if']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
