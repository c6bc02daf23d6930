Whole-channel design notes
==========================

Testbench
---------

benches/channel.sp runs the ``channel`` subcircuit on transistors with the decimator
co-simulated in Icarus through d_cosim, in one transient of 301.5 us from a discharged state
(uic). The supply ramps over 1 us. The references and VCM come from ideal sources through
100 Ohm, and CLK from a 0 to VDD pulse with 1 ns edges through 1 kOhm. EN is high, the trim
code is 8, and rst_n of the decimator rises at 1 us. The electrodes are the plan's model
(10 kOhm in series with 1 nF shunted by 100 MOhm), with INP 50 mV above INN.
benches/channel.py runs the deck, continues it after each 'timestep too small' stop from the
saved state two clock periods earlier (simulation time notes, Continuation after a stop),
and measures the figures from the words, the logged bits and the saved nodes of all runs. It
prints a progress line after each run (simulated time reached and CPU seconds so far), which
``make demo`` follows.

The decimator's sequencer holds SETTLE high for 256 clocks after rst_n and EN are high, so
SETTLE falls on the rising CLK edge at 80.9375 us (259 clock periods). The 2 mV-peak 2.5 kHz
tone starts at that instant at zero phase, so the high-pass transient that the release starts
is only about fc / f (8 %) of the tone. The bench reads the SETTLE fall from the decimator's
log and stops with an error when it is more than 10 ns from the tone start. The first valid
word follows three words later, at 141.09 us, and is the first one whose sinc3 span starts
at the release. The run ends after nine words, 0.4 of a tone period, because a whole-channel
run must end within 15 CPU minutes (simulation time notes, Bench lengths).

.. list-table:: Figures printed by the channel testbench
   :header-rows: 1

   * - Figure
     - Meaning
   * - channel.gain_db
     - tone amplitude of the words over the 2 mV electrode tone
   * - channel.fit_residual_mv
     - rms residual of the fit, referred to the modulator input
   * - channel.offset_mv, channel.decay_mv, channel.edge_decay_mv
     - offset of the fit and its two decay terms at the first word
   * - channel.fit_words
     - words in the fit
   * - channel.loop_error_mv, channel.loop_error_at_us
     - largest deviation of a word from the ideal loop driven by the same run's LNA output,
       referred to the modulator input, and the time of that word
   * - channel.loop_ideal_error_mv
     - largest error of the ideal loop's own words against the sinc3 of its input
   * - channel.restart_words, channel.restart_loop_error_mv
     - words whose sinc3 span holds a continuation's start, and their largest deviation from the
       ideal loop
   * - channel.int1_cm_v, channel.int2_cm_v
     - mean output common mode of each integrator over the words after the release
   * - channel.int1_cm_spread_mv, channel.int2_cm_spread_mv
     - spread of that common mode between the means of single words
   * - channel.x_guard_mv
     - larger of \|XP - LSN\| and \|XN - LSP\| at the clock period start where SETTLE falls
   * - channel.power_uw
     - mean power over the run of VDD, VREFP, VREFN and VCM, plus 1.2 V x IBIAS, from the
       charge of a 1 nF capacitor fed with that power as a current
   * - channel.continuations, channel.cpu_s
     - runs after the first, and CPU seconds of all runs

Gain fit
--------

benches/words.py converts each word to a differential input (the density less 0.5, times
1.2 V) and fits, by linear least squares over every word from 59 us after the release, a
sine and a cosine at the tone frequency, an offset, a decay at the time constant of a 200 Hz
corner and a decay at the time constant of a 7 kHz upper edge. The first decay takes both the
high-pass response to the tone start and the step that the release of SETTLE leaves at the
LNA output, so the offset is the final level. The second takes the upper edge's response to
the tone start, which is still about 5 mV in the first word and biases a fit without it by
0.16 to 0.55 dB. The gain is the amplitude of the sine and cosine over the electrode
amplitude. A word earlier than the fill, fewer than nine words, or a garbled line fail the
script. Note that d_cosim only warns when Icarus cannot open the decimator image, and the run
then goes on without a word file, which the script refuses.

tests/test_words.py fits words that tests/cases/words_cases.py types out from a 40 dB LNA
with first-order edges at 200 Hz and 7 kHz, started at rest at the release, through the
decimator's sinc3 (three running sums of 64 at the clock rate). Nine words read the expected
39.344 dB (mid-band gain, both edges and the sinc3 droop at 2.5 kHz) within 0.002 dB with the
tone released at zero phase and at a peak, and 6.02 dB more at twice the amplitude. An upper
edge of 6.7 or 7.7 kHz fitted with the 7 kHz time constant reads 0.027 dB low and 0.051 dB
high. The process corners' edges lie within that range (lna bench, 6679 to 7669 Hz), so the
fit keeps one time constant rather than reading another bench's figure. A fit of the free
edge was tried on ten such words with 0.3 mV of added noise and scattered by 0.23 dB against
0.05 dB with the fixed time constant. An edge far above the band, which leaves the upper
edge's transient to the other terms, reads more than 0.1 dB low.

The deck was run once to 541.5 us at typical outside CI, before the bench was shortened
(channel bench, revision 10e5011, extracted LNA leaves), and gave 39.993 dB over its 21 words, one whole tone period, and 39.945 dB over the first nine
with this fit, so the short window reads 0.048 dB low (simulation time notes, Bench lengths).

The corner differs between process corners (about 190 to 270 Hz at code 8). On a synthetic
tone of known gain the fit with the 200 Hz time constant reads 40.00 dB for a true corner of
200 Hz and 39.997 dB for 270 Hz (tests/test_words.py), and a fit of sine and offset alone
reads 40.54 dB on the same tone released at a peak.

Words against the ideal loop
----------------------------

benches/loop_error.py runs the ideal second-order loop of the model (model/modulator.py)
from the release on the LNA's differential output that the channel bench saves at every
clock period start, taken halfway between two period starts, from the run's own decision at
the release, and decimates its bits with the model's sinc3 (model/sinc3.py), which has the
RTL's arithmetic. Each word of the run is compared with the ideal word of the same strobe.
A wrong decision at a near-zero comparator input moves a word by 6.5 to 10.6 mV (review of
the drawn core, RV-15), while a clean run stays within about 1 mV of the ideal loop, because
both are second-order loops of the same input with their own quantization. The bench fails
when a logged bit is missing, when the words and the bits disagree on the release, or when
fewer than four words can be compared.

Runs of the testbench
---------------------

.. list-table:: Channel bench, ``signoff sim signoff/channel.toml channel --corner CORNER``, schematic
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - gain_db
     - 39.64
     - 39.53
     - 39.85
   * - fit_residual_mv
     - 2.32
     - 2.52
     - 2.15
   * - offset_mv, decay_mv
     - -27.53, 21.68
     - -32.45, 30.28
     - -10.96, -9.46
   * - fit_words
     - 21
     - 21
     - 21
   * - x_guard_mv
     - 0.0008
     - 0.0009
     - 0.0010
   * - power_uw
     - 45.42
     - 38.71
     - 52.71
   * - continuations
     - 5
     - 0
     - 6
   * - cpu_s
     - 964
     - 888
     - 887

At typical the stops fell at 147.19, 178.91, 300.63, 423.75 and 523.59 us. The same bench
with the configuration's gear integration at reltol 1e-4 in place of the deck's damped
trapezoidal one at reltol 1e-3 gave 39.639 dB against 39.636 dB, a fit residual of 2.31 mV
and 45.41 uW, after four continuations and 2719 CPU seconds (typical, schematic), so the
cheaper integration moves the gain by 0.003 dB.

Operating point of the whole channel
------------------------------------

The first channel deck ran .op before the transient. Newton, gmin stepping and source stepping all failed, ngspice fell back to its transient operating point, and X ended 459 mV from VCML. A separate .op also consumed the co-simulated decimator, which cannot run twice in one session. The channel and startup decks now run one transient from a discharged state (uic) with the supply ramped, and SETTLE ties each X to its own output for the first 80 us. The X guard is taken when SETTLE falls, and read 1.5 mV at typical.

Channel gain below the row
--------------------------

The first channel bench run at typical (schematic) gave 36.7 dB from electrode to words, against 38 to 41 dB, while the lna bench alone gives 39.9 dB at its peak. The words follow a 2.5 kHz sine of about 130 mV on a falling offset. The offset is the high-pass transient that starts when SETTLE falls in the middle of a tone cycle. It decays with the 0.8 ms time constant of the corner, so a fit with a constant offset does not remove it. A fit with a slope as well gives 36.1 dB, so the transient does not explain the loss. The lna bench feeds VCML from a 0.38 V source, while bias_gen gives 0.343 V at typical. With the outputs at VCML the folded cascode's NMOS side has less room below the outputs. The slow and fast runs support this: the gain follows VCML, 37.3 dB at slow (VCML 0.383 V) and 34.6 dB at fast (VCML 0.304 V). The fix was an output common mode of its own for the LNA, at VCM above the input pair's level (LNA design notes, Design); with it the channel gives 39.53 to 39.85 dB at every corner (Runs of the testbench).

Start-up transient
------------------

The start-up deck stopped with 'timestep too small' at 216 us at typical (56 us after EN rose again) and at 68 us at slow, during the first SETTLE period. At fast it settled within 138 us. The cause is not found yet.
