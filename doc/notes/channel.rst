Whole-channel design notes
==========================

Operating point of the whole channel
------------------------------------

The first channel deck ran .op before the transient. Newton, gmin stepping and source stepping all failed, ngspice fell back to its transient operating point, and X ended 459 mV from VCML. A separate .op also consumed the co-simulated decimator, which cannot run twice in one session. The channel and startup decks now run one transient from a discharged state (uic) with the supply ramped, and SETTLE ties each X to its own output for the first 80 us. The X guard is taken when SETTLE falls, and read 1.5 mV at typical.

Channel gain below the row
--------------------------

The first channel bench run at typical (schematic) gave 36.7 dB from electrode to words, against 38 to 41 dB, while the lna bench alone gives 39.9 dB at its peak. The words follow a 2.5 kHz sine of about 130 mV on a falling offset. The offset is the high-pass transient that starts when SETTLE falls in the middle of a tone cycle. It decays with the 0.8 ms time constant of the corner, so a fit with a constant offset does not remove it. A fit with a slope as well gives 36.1 dB, so the transient does not explain the loss. The lna bench feeds VCML from a 0.38 V source, while bias_gen gives 0.343 V at typical. With the outputs at VCML the folded cascode's NMOS side has less room below the outputs. The slow and fast runs support this: the gain follows VCML, 37.3 dB at slow (VCML 0.383 V) and 34.6 dB at fast (VCML 0.304 V). The next step is an output common mode of its own for the LNA, higher than the input pair's. The row stays open.

Start-up transient
------------------

The start-up deck stopped with 'timestep too small' at 216 us at typical (56 us after EN rose again) and at 68 us at slow, during the first SETTLE period. At fast it settled within 138 us. The cause is not found yet.
