import argparse
import math

from modulator import REFERENCE_SPAN, Modulator


def run_loop(inputs, gain1, gain2, feedback2):
    modulator = Modulator(input_gain_1=gain1, reference_gain_1=gain1, input_gain_2=gain2,
                          reference_gain_2=feedback2)
    bits = []
    v1_peak = 0.0
    v2_peak = 0.0
    for u in inputs:
        bits.append(float(modulator.period(u)))
        v1_peak = max(v1_peak, abs(modulator.v1))
        v2_peak = max(v2_peak, abs(modulator.v2))
    return bits, v1_peak, v2_peak


def sine(amplitude, cycles, periods=7):
    return [amplitude * math.sin(2 * math.pi * periods * n / cycles) for n in range(cycles)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gain1", type=float, default=0.25)
    parser.add_argument("--gain2", type=float, default=0.5)
    parser.add_argument("--feedback2", type=float, default=0.25)
    parser.add_argument("--cycles", type=int, default=20000)
    args = parser.parse_args()

    amplitude = REFERENCE_SPAN * 10 ** (-3 / 20)
    bits, v1_peak, v2_peak = run_loop(sine(amplitude, args.cycles), args.gain1, args.gain2, args.feedback2)
    print(f"sine -3 dBFS: v1 peak per side {v1_peak / 2:.3f} V, v2 peak per side {v2_peak / 2:.3f} V")

    for level in (-amplitude, -0.2, 0.0, 0.2, amplitude):
        bits, v1_peak, v2_peak = run_loop([level] * args.cycles, args.gain1, args.gain2, args.feedback2)
        density = sum(1 for bit in bits if bit > 0) / len(bits)
        expected = 0.5 + level / (2 * REFERENCE_SPAN)
        print(f"dc {level:+.3f} V: density {density:.4f} (expected {expected:.4f}), "
              f"v1 peak per side {v1_peak / 2:.3f} V, v2 peak per side {v2_peak / 2:.3f} V")


if __name__ == "__main__":
    main()
