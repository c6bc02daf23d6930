#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

import lna_deck

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 3.2e6
BAND = (500.0, 5e3)
INTEGRATOR = lna_deck.ROOT / "spice" / "integrator.sp"
MIM_AREA = 1.5e-3
MIM_EDGE = 40e-12


def read_spectrum(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable ({error})")
    if data.shape[1] < 4 or len(data) < 10:
        raise ValueError(f"{path}: expected frequency, input and output noise columns")
    freq, density, gain = data[:, 0], data[:, 1], data[:, 3] / data[:, 1]
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise ValueError(f"{path}: frequency not rising or density invalid")
    return freq, density, gain


def integrate_rms(freq, density, low, high):
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if inside.sum() < 2 or freq[inside][0] > low * 1.001 or freq[inside][-1] < high * 0.999:
        raise ValueError("spectrum does not cover the band")
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, freq[inside])))


def capacitance(width, length):
    return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


def si_value(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[munpf]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable value {text}")
    scale = {"": 1, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale[match.group(2)]


def integrator_caps(text):
    body = re.search(r"(?ims)^\.subckt\s+integrator1?\s(.*?)^\.ends", text)
    if not body:
        raise ValueError("no subckt integrator or integrator1")
    caps = {"XCS": [], "XCD": []}
    for line in body.group(1).splitlines():
        name = line.split()[0].upper() if line.split() else ""
        for prefix in caps:
            if name.startswith(prefix):
                width = re.search(r"\bw\s*=\s*(\S+)", line, re.I)
                length = re.search(r"\bl\s*=\s*(\S+)", line, re.I)
                if not (width and length and "cap_cmim" in line.lower()):
                    raise ValueError(f"unreadable capacitor line: {line.strip()}")
                caps[prefix].append(capacitance(si_value(width.group(1)), si_value(length.group(1))))
    if not caps["XCS"] or not caps["XCD"]:
        raise ValueError("no XCS or XCD capacitors in subckt integrator")
    return caps["XCS"], caps["XCD"]


def ktc_input_rms(sampling, dac, gain, temp_c, band=BAND, clock=CLOCK_HZ):
    # one sampling and one dac capacitor on each side, 4kT/C per pair
    kelvin = temp_c + 273.15
    total = 4 * BOLTZMANN * kelvin * (1 / sampling + 1 / dac)
    in_band = total * (band[1] - band[0]) / (clock / 2)
    return float(np.sqrt(in_band)) / gain


def noise_deck(temp, vdd):
    text = lna_deck.circuit(8, noisy=False)
    text = text.replace("vinp sp 0 dc 0.05 ac 0.5", "vin sp sn dc 0.05 ac 1")
    text = text.replace("vinn sn 0 dc 0 ac -0.5", "vinn sn 0 dc 0")
    lines = ["lna noise", lna_deck.header(temp=temp, vdd=vdd), lna_deck.netlist(), text]
    lines += [".control", "noise v(outp,outn) vin dec 50 500 5k", "setplot noise1",
              "wrdata spectrum.txt inoise_spectrum onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    temp = float(os.environ.get("SIGNOFF_TEMP", "37"))
    vdd = os.environ.get("SIGNOFF_VDD", "1.2")
    try:
        sampling, dac = integrator_caps(INTEGRATOR.read_text())

        lna_deck.run("noise", noise_deck(temp, vdd))
        freq, density, gain = read_spectrum(os.path.join(folder, "spectrum.txt"))
        lna = integrate_rms(freq, density, *BAND)
        mid_gain = float(np.interp(1e3, freq, gain))
        ktc = ktc_input_rms(min(sampling), min(dac), mid_gain, temp)
    except (OSError, ValueError, lna_deck.SimulationError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"lna_uvrms = {lna * 1e6:.3f}")
    print(f"ktc_uvrms = {ktc * 1e6:.3f}")
    print(f"irn_uvrms = {np.hypot(lna, ktc) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
