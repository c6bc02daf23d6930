import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

FULL_SCALE_WORD = 2 ** 18

times, words = numpy.loadtxt(sys.argv[1], ndmin=2).T
volts = (words / FULL_SCALE_WORD - 0.5) * 1.2

figure, axes = plt.subplots(figsize=(6, 3.2))
axes.plot(times * 1e-3, volts * 1e3, "o-", markersize=3)
axes.set_xlabel("time (us)")
axes.set_ylabel("word as differential input (mV)")
axes.grid(True, alpha=0.3)
figure.tight_layout()
figure.savefig(sys.argv[2], dpi=100)
