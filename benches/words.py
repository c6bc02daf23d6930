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


def fit_tone(times, volts, frequency, corner_constant, edge_constant):
    elapsed = times - times[0]
    phase = 2 * math.pi * frequency * elapsed
    basis = numpy.column_stack([numpy.sin(phase), numpy.cos(phase), numpy.ones_like(times),
                                numpy.exp(-elapsed / corner_constant), numpy.exp(-elapsed / edge_constant)])
    coefficients, _, rank, _ = numpy.linalg.lstsq(basis, volts, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the words do not separate tone, offset and both decays")
    sine, cosine, offset, decay, edge_decay = coefficients
    residual = volts - basis @ coefficients
    return math.hypot(sine, cosine), offset, decay, edge_decay, math.sqrt(numpy.mean(residual ** 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel gain from the decimated words")
    parser.add_argument("path", nargs="?", help="word file (default: words.txt in $SIGNOFF_DIR)")
    parser.add_argument("--release", type=float, required=True,
                        help="time in us when SETTLE falls and the tone starts at zero phase")
    parser.add_argument("--fill", type=float, default=59.0,
                        help="us from the release to the first word whose sinc3 span follows it")
    parser.add_argument("--corner", type=float, default=200.0, help="high-pass corner in Hz")
    parser.add_argument("--edge", type=float, default=7e3, help="upper -3 dB edge of the LNA in Hz")
    parser.add_argument("--frequency", type=float, default=2.5e3, help="tone frequency in Hz")
    parser.add_argument("--amplitude", type=float, default=2e-3, help="electrode tone, volts peak")
    parser.add_argument("--least-words", type=int, default=9, help="fewest words to fit")
    arguments = parser.parse_args(argv)

    path = arguments.path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "words.txt")
    try:
        times, words = read_words(path)
    except (OSError, ValueError) as error:
        print("words: %s" % error, file=sys.stderr)
        return 1

    # the decimator flags no word inside the fill, so an earlier word means a wrong release time
    first = (arguments.release + arguments.fill) * 1e-6
    if len(times) and times[0] < first:
        print("words: word at %.3f us, before the fill ends at %.3f us" % (times[0] * 1e6, first * 1e6),
              file=sys.stderr)
        return 1

    if len(times) < arguments.least_words:
        print("words: %d words, %d needed" % (len(times), arguments.least_words), file=sys.stderr)
        return 1

    volts = (words / FULL_SCALE_WORD - 0.5) * FULL_SCALE_VOLTS
    corner_constant = 1 / (2 * math.pi * arguments.corner)
    edge_constant = 1 / (2 * math.pi * arguments.edge)
    try:
        amplitude, offset, decay, edge_decay, residual = fit_tone(times, volts, arguments.frequency,
                                                                 corner_constant, edge_constant)
    except ValueError as error:
        print("words: %s" % error, file=sys.stderr)
        return 1
    if not amplitude > 0:
        print("words: no tone at %g Hz" % arguments.frequency, file=sys.stderr)
        return 1

    print("gain_db = %.4f" % (20 * math.log10(amplitude / arguments.amplitude)))
    print("offset_mv = %.4f" % (1e3 * offset))
    print("decay_mv = %.4f" % (1e3 * decay))
    print("edge_decay_mv = %.4f" % (1e3 * edge_decay))
    print("fit_residual_mv = %.4f" % (1e3 * residual))
    print("fit_words = %d" % len(times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
