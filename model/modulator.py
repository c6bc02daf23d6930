REFERENCE_SPAN = 0.6
FULL_SCALE = 0.6

UNIT_FF = 12.5
INTEGRATING_FF = 50.0

INPUT_GAIN_1 = UNIT_FF / INTEGRATING_FF
REFERENCE_GAIN_1 = UNIT_FF / INTEGRATING_FF
INPUT_GAIN_2 = 2 * UNIT_FF / INTEGRATING_FF
REFERENCE_GAIN_2 = UNIT_FF / INTEGRATING_FF


class Modulator:
    """The ideal second-order loop, one clock period at a time from a rising CLK edge.

    v1 and v2 are the differential outputs of integrators 1 and 2 in volts, and decision is
    +1 while BS is high and -1 while it is low."""

    def __init__(self, input_gain_1=INPUT_GAIN_1, reference_gain_1=REFERENCE_GAIN_1,
                 input_gain_2=INPUT_GAIN_2, reference_gain_2=REFERENCE_GAIN_2, decision=-1):
        self.input_gain_1 = input_gain_1
        self.reference_gain_1 = reference_gain_1
        self.input_gain_2 = input_gain_2
        self.reference_gain_2 = reference_gain_2
        self.v1 = 0.0
        self.v2 = 0.0
        self.decision = decision

    def period(self, u):
        """One clock period with the input u that integrator 1 holds as P1 ends.

        Returns the decision latched as P1 falls, which BS shows at the next rising CLK edge."""

        # P1: integrator 2 transfers what it sampled in the last P2
        self.v2 += self.input_gain_2 * self.v1 - self.reference_gain_2 * REFERENCE_SPAN * self.decision

        # P1 falls: the comparator decides
        self.decision = 1 if self.v2 >= 0 else -1

        # P2: integrator 1 transfers u against that decision, integrator 2 samples both
        self.v1 += self.input_gain_1 * u - self.reference_gain_1 * REFERENCE_SPAN * self.decision
        return self.decision


def run(inputs, **gains):
    """Bits (1 for BS high) for a sequence of inputs, one a clock period."""
    modulator = Modulator(**gains)
    return [1 if modulator.period(u) > 0 else 0 for u in inputs]


def expected_density(u):
    return 0.5 + u / (2 * FULL_SCALE)
