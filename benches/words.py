import argparse
import math
import os
import sys

import numpy

FULL_SCALE_WORD = 2 ** 18
FULL_SCALE_VOLTS = 1.2


def read_words(path):
    times, words = [], []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ValueError("%s:%d: expected 'time_ns word', got %r" % (path, number, text))
            try:
                time_ns = float(fields[0])
                word = int(fields[1])
            except ValueError:
                raise ValueError("%s:%d: unreadable line %r" % (path, number, text)) from None
            if not math.isfinite(time_ns) or not 0 <= word <= FULL_SCALE_WORD:
                raise ValueError("%s:%d: value out of range in %r" % (path, number, text))
            if times and time_ns <= times[-1]:
                raise ValueError("%s:%d: time does not increase" % (path, number))
            times.append(time_ns)
            words.append(word)
    return numpy.array(times) * 1e-9, numpy.array(words, dtype=float)


def fit_amplitude(times, volts, frequency):
    phase = 2 * math.pi * frequency * times
    basis = numpy.column_stack([numpy.sin(phase), numpy.cos(phase), numpy.ones_like(times)])
    (sine, cosine, offset), *_ = numpy.linalg.lstsq(basis, volts, rcond=None)
    return math.hypot(sine, cosine), offset


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel gain from the decimated words")
    parser.add_argument("path", nargs="?", help="word file (default: words.txt in $SIGNOFF_DIR)")
    parser.add_argument("--frequency", type=float, default=2.5e3, help="tone frequency in Hz")
    parser.add_argument("--amplitude", type=float, default=2e-3, help="electrode tone, volts peak")
    parser.add_argument("--start", type=float, default=0.0, help="first word time in us")
    parser.add_argument("--minimum", type=int, default=10, help="fewest words to fit")
    parser.add_argument("--density", action="store_true", help="print the mean density instead of the gain")
    arguments = parser.parse_args(argv)

    path = arguments.path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "words.txt")
    try:
        times, words = read_words(path)
    except (OSError, ValueError) as error:
        print("words: %s" % error, file=sys.stderr)
        return 1

    kept = times >= arguments.start * 1e-6
    times, words = times[kept], words[kept]
    if len(words) < arguments.minimum:
        print("words: %d words after %g us, %d needed" % (len(words), arguments.start, arguments.minimum),
              file=sys.stderr)
        return 1

    density = words / FULL_SCALE_WORD
    if arguments.density:
        print("words = %d" % len(words))
        print("density = %.6f" % density.mean())
        return 0

    volts = (density - 0.5) * FULL_SCALE_VOLTS
    amplitude, _ = fit_amplitude(times, volts, arguments.frequency)
    if amplitude <= 0:
        print("words: no tone at %g Hz" % arguments.frequency, file=sys.stderr)
        return 1
    print("gain_db = %.4f" % (20 * math.log10(amplitude / arguments.amplitude)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
