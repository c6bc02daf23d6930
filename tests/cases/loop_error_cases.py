import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "model"))

from modulator import Modulator  # noqa: E402
from sinc3 import decimate  # noqa: E402

PERIOD_NS = 312.5
FIRST_EDGE_NS = 1000.0
ROW_LEAD_NS = 0.6
RESET_EDGES = 4
RELEASE_EDGE = RESET_EDGES + 255
FIRST_STROBE = RELEASE_EDGE + 192
EDGES = FIRST_STROBE + 6 * 64 + 20
SHORT_EDGES = FIRST_STROBE + 64 + 10

# a flip at kernel tap 95 of a word hits the sinc3's peak tap, and a pair of equal flips
# there doubles it
SINGLE_FLIP_TAP = 95
STROBE_EARLY = FIRST_STROBE + 64
STROBE_LATE = FIRST_STROBE + 4 * 64


def edge_time(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def lna_volts(time_ns):
    seconds = time_ns * 1e-9
    return -0.03 + 0.2 * math.sin(2 * math.pi * 2.5e3 * seconds) + 0.05 * math.exp(-seconds / 20e-6)


def clean_bits(edges=EDGES):
    """The bits of an ideal loop that runs from power-up and restarts from rest at the release."""
    rows = lna_rows(edges)
    samples = [(rows[index][1] + rows[index + 1][1]) / 2 for index in range(edges - 1)]
    bits = [0]
    before = Modulator()
    for u in samples[:RELEASE_EDGE]:
        bits.append(1 if before.period(u) > 0 else 0)
    after = Modulator(decision=1 if bits[RELEASE_EDGE] else -1)
    for u in samples[RELEASE_EDGE:]:
        bits.append(1 if after.period(u) > 0 else 0)
    return bits


def continuous_bits(edges=EDGES):
    """The bits of an ideal loop that runs through the release without a restart."""
    rows = lna_rows(edges)
    modulator = Modulator()
    return [0] + [1 if modulator.period((rows[index][1] + rows[index + 1][1]) / 2) > 0 else 0
                  for index in range(edges - 1)]


def lna_rows(edges=EDGES):
    return [(edge_time(index) - ROW_LEAD_NS, lna_volts(edge_time(index) - ROW_LEAD_NS)) for index in range(edges)]


def flip_pair(bits, strobe, tap):
    """Flip the bits of two neighbouring equal edges near the given tap of a word, and return
    the first edge."""
    edge = strobe - 3 - tap
    while bits[edge] != bits[edge + 1]:
        edge += 1
    bits[edge] ^= 1
    bits[edge + 1] ^= 1
    return edge


def flip_one(bits, strobe, tap):
    edge = strobe - 3 - tap
    bits[edge] ^= 1
    return edge


def inputs(bits):
    return [(index >= RESET_EDGES, True, bit) for index, bit in enumerate(bits)]


def bits_text(bits, note=""):
    lines = [f"# typed out by tests/cases/loop_error_cases.py{note}\n"]
    for index, (rst_n, en, bs) in enumerate(inputs(bits)):
        lines.append(f"{edge_time(index):.3f} {int(rst_n)} {int(en)} {bs}\n")
    return "".join(lines)


def words_text(bits):
    words, release = decimate(inputs(bits))
    lines = ["# typed out by tests/cases/loop_error_cases.py\n",
             f"# settle falls {edge_time(release):.3f}\n"]
    for index, word in words:
        lines.append(f"{edge_time(index) + PERIOD_NS / 2:.3f} {word}\n")
    return "".join(lines)


def lna_text(edges=EDGES):
    return "# typed out by tests/cases/loop_error_cases.py\n" + "".join(
        f"{moment:.3f} {volts:.9f}\n" for moment, volts in lna_rows(edges))


def main():
    bits = clean_bits()
    (HERE / "loop_lna.txt").write_text(lna_text())
    (HERE / "loop_bits.txt").write_text(bits_text(bits))
    (HERE / "loop_words.txt").write_text(words_text(bits))

    through = continuous_bits()
    (HERE / "loop_bits_continuous.txt").write_text(bits_text(through))
    (HERE / "loop_words_continuous.txt").write_text(words_text(through))

    for name, pair_strobe, single_strobe in (("pair_early", STROBE_EARLY, STROBE_LATE),
                                             ("pair_late", STROBE_LATE, STROBE_EARLY)):
        flipped = list(bits)
        pair = flip_pair(flipped, pair_strobe, SINGLE_FLIP_TAP)
        single = flip_one(flipped, single_strobe, SINGLE_FLIP_TAP)
        note = f", edges {pair} and {pair + 1} and edge {single} flipped"
        (HERE / f"loop_bits_{name}.txt").write_text(bits_text(flipped, note))
        (HERE / f"loop_words_{name}.txt").write_text(words_text(flipped))

    # a clock period missing after the release
    lines = bits_text(bits).splitlines(keepends=True)
    del lines[1 + RELEASE_EDGE + 100]
    (HERE / "loop_bits_hole.txt").write_text("".join(lines))

    lines = bits_text(bits).splitlines(keepends=True)
    lines[1 + RELEASE_EDGE + 50] = lines[1 + RELEASE_EDGE + 50].replace(" 1 1 ", " 1 x ")
    (HERE / "loop_bits_garbled.txt").write_text("".join(lines))

    lines = lna_text().splitlines(keepends=True)
    lines[1 + RELEASE_EDGE + 50] = lines[1 + RELEASE_EDGE + 50].split()[0] + " nan\n"
    (HERE / "loop_lna_garbled.txt").write_text("".join(lines))

    short = bits[:SHORT_EDGES]
    (HERE / "loop_bits_short.txt").write_text(bits_text(short))
    (HERE / "loop_words_short.txt").write_text(words_text(short))


if __name__ == "__main__":
    main()
