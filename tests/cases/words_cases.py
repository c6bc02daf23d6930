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
    "words_short.txt": tone(40 - passband_db(200), count=20),
    "words_early.txt": tone(40 - passband_db(200), first_ns=FIRST_WORD_NS - 20000),
    "words_bad_line.txt": tone(40)[:12] + ["381095.333 65x536\n"] + tone(40)[13:],
    "words_backwards.txt": tone(40)[:5] + tone(40)[6:7] + tone(40)[5:6] + tone(40)[7:],
    "words_empty.txt": [],
}

for name, lines in cases.items():
    (HERE / name).write_text(HEADER + "".join(lines))
