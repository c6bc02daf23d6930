import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
HEADER = "# typed out by tests/cases/words_cases.py\n"

RELEASE_NS = 80937.5
FIRST_WORD_NS = 141095.333
FREQUENCY = 2.5e3
DELAY = 31e-6


def tone(gain_db, count=21, phase=0.0, corner=200.0, offset=4e-3, step=-20e-3, ripple=0.0,
         first_ns=FIRST_WORD_NS):
    """Words of a tone that starts at the release with the given phase and passes a first-order
    high-pass, on an offset and the decay of a step taken at the release."""
    amplitude = 2e-3 * 10 ** (gain_db / 20)
    omega = 2 * math.pi * FREQUENCY
    tau = 1 / (2 * math.pi * corner)
    lead = math.atan(1 / (omega * tau))
    passband = omega * tau / math.hypot(1, omega * tau)
    lines = []
    for index in range(count):
        time_ns = first_ns + 20000 * index
        elapsed = (time_ns - RELEASE_NS) * 1e-9 - DELAY
        volts = amplitude * passband * (math.sin(omega * elapsed + phase + lead)
                                        - math.sin(phase + lead) * math.exp(-elapsed / tau))
        volts += offset + step * math.exp(-elapsed / tau) + ripple * (-1) ** index
        lines.append("%.3f %d\n" % (time_ns, round((0.5 + volts / 1.2) * 2 ** 18)))
    return lines


CLOCK_NS = 312.5
RELEASE_CLOCK = 259
DECIMATION = 64


def band_pass(samples, step, corner, edge):
    """First-order high-pass into first-order low-pass, both at rest, trapezoidal at a fine step."""
    high_constant = 1 / (2 * math.pi * corner)
    low_constant = 1 / (2 * math.pi * edge)
    high = low = 0.0
    previous = samples[0]
    out = []
    for value in samples:
        high = (high * (2 * high_constant - step) + 2 * high_constant * (value - previous)) / (2 * high_constant + step)
        previous_high = out[-1][0] if out else 0.0
        low = (low * (2 * low_constant - step) + step * (high + previous_high)) / (2 * low_constant + step)
        out.append((high, low))
        previous = value
    return [low for _, low in out]


def sinc3_tone(gain_db, count=9, phase=0.0, corner=200.0, edge=7e3, offset=4e-3, frequency=FREQUENCY):
    """Words that the decimator gives for an LNA of the given mid-band gain and edges, whose tone starts
    at the release with the given phase from rest, on an offset."""
    fine = 16
    step = CLOCK_NS * 1e-9 / fine
    first_strobe = RELEASE_CLOCK + 3 * DECIMATION
    clocks = first_strobe + DECIMATION * (count - 1) + 1
    times = [index * step for index in range((clocks - RELEASE_CLOCK) * fine)]
    tone = [2e-3 * math.sin(2 * math.pi * frequency * moment + phase) for moment in times]
    tone[0] = 0.0
    output = band_pass(tone, step, corner, edge)
    gain = 10 ** (gain_db / 20)
    density = [0.5 + offset / 1.2] * RELEASE_CLOCK
    density += [0.5 + (offset + gain * output[index * fine]) / 1.2 for index in range(clocks - RELEASE_CLOCK)]

    # three running sums of 64, as the integrators and combs of the decimator form them
    weights = [1.0]
    for _ in range(3):
        weights = [sum(weights[max(0, index - DECIMATION + 1):index + 1]) for index in range(len(weights) + DECIMATION - 1)]
    lines = []
    for word in range(count):
        strobe = first_strobe + DECIMATION * word
        total = sum(weight * density[strobe - lag] for lag, weight in enumerate(weights))
        lines.append("%.3f %d\n" % (strobe * CLOCK_NS + CLOCK_NS / 2, round(total)))
    return lines


def sinc3_gain_db(gain_db, corner=200.0, edge=7e3, frequency=FREQUENCY):
    """Gain that the words carry at the tone: mid-band gain, both edges and the sinc3 droop."""
    omega = 2 * math.pi * frequency
    high = omega / (2 * math.pi * corner)
    low = omega / (2 * math.pi * edge)
    angle = math.pi * frequency * CLOCK_NS * 1e-9
    droop = (math.sin(DECIMATION * angle) / (DECIMATION * math.sin(angle))) ** 3
    return gain_db + 20 * math.log10(high / math.hypot(1, high) / math.hypot(1, low) * droop)


def passband_db(corner):
    omega_tau = 2 * math.pi * FREQUENCY / (2 * math.pi * corner)
    return 20 * math.log10(omega_tau / math.hypot(1, omega_tau))


cases = {
    "words_40db.txt": tone(40 - passband_db(200)),
    "words_40db_peak.txt": tone(40 - passband_db(200), phase=math.pi / 2),
    "words_46db.txt": tone(40 + 20 * math.log10(2) - passband_db(200)),
    "words_40db_rising.txt": tone(40 - passband_db(200), step=20e-3),
    "words_40db_fast.txt": tone(40 - passband_db(270), corner=270),
    "words_40db_ripple.txt": tone(40 - passband_db(200), ripple=0.5e-3),
    "words_long.txt": tone(40 - passband_db(200), count=30),
    "words_short.txt": tone(40 - passband_db(200), count=8),
    "words_early.txt": tone(40 - passband_db(200), first_ns=FIRST_WORD_NS - 20000),
    "words_bad_line.txt": tone(40)[:12] + ["381095.333 65x536\n"] + tone(40)[13:],
    "words_backwards.txt": tone(40)[:5] + tone(40)[6:7] + tone(40)[5:6] + tone(40)[7:],
    "words_empty.txt": [],
    "words_sinc3_40db.txt": sinc3_tone(40),
    "words_sinc3_40db_peak.txt": sinc3_tone(40, phase=math.pi / 2),
    "words_sinc3_46db.txt": sinc3_tone(40 + 20 * math.log10(2)),
    "words_sinc3_40db_slow_edge.txt": sinc3_tone(40, edge=6.7e3),
    "words_sinc3_40db_fast_edge.txt": sinc3_tone(40, edge=7.7e3, corner=230.0),
}

for name, lines in cases.items():
    (HERE / name).write_text(HEADER + "".join(lines))
