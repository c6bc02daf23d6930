WIDTH = 19
MASK = (1 << WIDTH) - 1
DECIMATION = 64
SETTLE_CLOCKS = 256
FILL_WORDS = 3
FULL_SCALE_WORD = 1 << 18


class Sinc3:
    """The decimator's registers, advanced one rising clock edge at a time."""

    def __init__(self):
        self.clear()

    def clear(self):
        self.integrator1 = self.integrator2 = self.integrator3 = 0
        self.delay1 = self.delay2 = self.delay3 = 0
        self.phase = 0
        self.settle_count = 0
        self.fill_count = 0
        self.word = 0
        self.valid = False

    @property
    def settled(self):
        return self.settle_count == SETTLE_CLOCKS

    def edge(self, rst_n, en, bs):
        """One rising clock edge with the inputs that it samples. Returns (word, valid, settle)
        as they stand after the edge."""
        if not rst_n or not en:
            self.clear()
            return self.word, self.valid, True

        # combs from the registers before the edge
        strobe = self.phase == DECIMATION - 1
        settled = self.settled
        comb1 = (self.integrator3 - self.delay1) & MASK
        comb2 = (comb1 - self.delay2) & MASK
        comb3 = (comb2 - self.delay3) & MASK

        self.valid = False
        if strobe:
            self.delay1, self.delay2, self.delay3 = self.integrator3, comb1, comb2
            self.word = comb3
            self.valid = settled and self.fill_count >= FILL_WORDS - 1
            if settled and self.fill_count != FILL_WORDS:
                self.fill_count += 1

        self.integrator3 = (self.integrator3 + self.integrator2) & MASK
        self.integrator2 = (self.integrator2 + self.integrator1) & MASK
        self.integrator1 = (self.integrator1 + (1 if bs else 0)) & MASK

        if not settled:
            self.settle_count += 1
        self.phase = (self.phase + 1) % DECIMATION
        return self.word, self.valid, not self.settled


def decimate(inputs):
    """Valid words of a run given as (rst_n, en, bs) at each rising clock edge.

    Returns the list of (edge index, word) and the index of the edge after which settle falls,
    or None when it never does."""
    sinc3 = Sinc3()
    words = []
    release = None
    settle = True
    for index, (rst_n, en, bs) in enumerate(inputs):
        word, valid, now_settle = sinc3.edge(rst_n, en, bs)
        if settle and not now_settle:
            release = index
        settle = now_settle
        if valid:
            words.append((index, word))
    return words, release


def density(word):
    return word / FULL_SCALE_WORD
