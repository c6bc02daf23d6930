Modulator design notes
======================

Integrator 1 swing
------------------

With equal input and reference capacitors in both integrators, the loop forces the mean of the
integrator 1 output to equal the input, so its output reached 0.33 V per side at 3 dB below full
scale whatever the first coefficient. Integrator 2 was given two 12.5 fF input units against one
reference unit, and integrator 1 a 50 fF integrating capacitor (coefficients 0.25, 0.5 and 0.25).
The difference equations in model/modulator_coefficients.py then give 0.20 V per side for
integrator 1 and 0.19 V for integrator 2.

Reference timing of integrator 1
--------------------------------

Both integrators first sampled the selected reference in their sampling phase and shorted the
reference plates while integrating. For integrator 1 this used the decision of the previous cycle,
one clock later than the loop was designed for, and the difference equations then gave 0.26 V per
side on integrator 1 and 0.30 V on integrator 2 at 3 dB below full scale. The reference plates of
integrator 1 are now held at VCM during P1 and connected to the selected reference during P2, which
takes the decision made as P1 ends. The comparator resolves within a few nanoseconds, so the
reference node settles long before P2 ends. The polarity of this step is opposite to that of the
sampled scheme, so integrator 1 takes the reference nodes crossed.

Cascode headroom
----------------

The PMOS cascode bias of int_ota first came from a diode 80 times denser than the cascode, which
left 0.25 V across the fold sources. At the slow corner this limited the outputs to about 0.73 V,
below the 0.85 V that a swing of 0.25 V per side needs. The diode was shortened to 32 times the
density, which leaves 0.15 V at every corner and about 0.83 V of output range at slow.

Transient step
--------------

A transient step of 1 ns also capped the internal step at 1 ns, which gave about 420 time points
per clock cycle. The step is now the clock period, which lets the truncation error set the step
and lets linearize sample BS once per cycle. This halved the run time.

Floating nodes at the operating point
-------------------------------------

The summing nodes, the shorted left plates and the CMFB control node CMC have no DC path, so the
operating point did not converge and ngspice fell back to a transient operating point. The
modulator testbench holds these nodes with .ic for the operating point and releases them at the
start of the transient.

Stability testbench operating point
-----------------------------------

The loop-gain testbench first held two copies of the integrating-phase circuit, one for the
voltage injections and one for the current injections, so that a single .ac run would serve.
Each copy converged alone, but together the operating point failed and ngspice fell back to a
transient operating point that left the outputs 0.15 V below VCM. The testbench now holds one copy
and runs .ac twice, changing the probe sources with alter between the runs. The floating summing
nodes, shorted plates and CMC get 1e9 ohm paths for the operating point. Paths of 1e14 ohm were
tried first, but the picoampere junction and gate leakage then moved CMC by 0.2 V.

Ideal loop and decimator models
-------------------------------

model/modulator.py holds the ideal loop with the design's coefficients, one clock period at a
time from the rising CLK edge. The phase order follows spice/modulator.sp and
spice/integrator.sp. In P1 integrator 1 samples the LNA output and integrator 2 transfers what it
sampled in the last P2. The comparator decides as P1 falls, and the SR latch shows the decision
on BS at the next rising CLK edge. In P2 integrator 1 transfers its input against that decision,
and integrator 2 samples the new output of integrator 1 and the same reference.

With v1 and v2 the differential outputs, u the LNA differential output held as P1 ends and d the
decision (+1 for BS high), one period is::

    v2 = v2 + 0.5 v1 - 0.25 (0.6 V) d
    d  = +1 if v2 >= 0, else -1
    v1 = v1 + 0.25 u - 0.25 (0.6 V) d

.. list-table:: Loop coefficients
   :header-rows: 1

   * - Coefficient
     - Capacitors
     - Value
   * - integrator 1, input
     - 12.5 fF into 50 fF
     - 0.25
   * - integrator 1, reference
     - 12.5 fF into 50 fF
     - 0.25
   * - integrator 2, input
     - two 12.5 fF units into 50 fF
     - 0.5
   * - integrator 2, reference
     - 12.5 fF into 50 fF
     - 0.25

The density of BS is 0.5 + u / 1.2 V. Because integrator 1 settles near u / 2 on average, the
bits follow the input two clock periods late. tests/test_modulator.py checks the first four
periods against values worked by hand, so a coefficient that is doubled, halved or of the wrong
sign fails.

model/sinc3.py advances the decimator's registers one rising clock edge at a time with the RTL's
arithmetic: three 19-bit integrators at the clock, three combs at every 64th clock, the settle
sequencer of 256 clocks and the first valid word three words after SETTLE falls. A word of 2^18
is a density of one. tests/test_sinc3.py runs rtl/decimator.sv in Icarus on a seeded random
bitstream of 2600 clocks with two resets and an enable drop, and requires every valid word and
the release to equal the model's.

Word deviation from the ideal loop
----------------------------------

benches/loop_error.py compares the channel bench's words with those of the ideal loop driven by
the same run's LNA output. It reads the joined words, the joined bits that the decimator wrapper
logs at each rising CLK edge and the LNA differential output saved at each clock period start.
It finds the release from the bits with the model of the settle sequencer and checks it against
the words file. The ideal loop starts from rest at the release and takes the run's own decision
held at that edge. Its input in each period is the LNA output interpolated halfway between two
period starts, where P1 ends. Before the release the sinc3 takes the run's own bits, which reach
only the first valid word, with a weight of one. The ideal bits go through the same sinc3, and
the words of the same strobe edges are compared.

The script fails on a missing or garbled file, on a clock period missing from the bits, on LNA
rows that do not cover the run, on a word without a counterpart in either stream and on fewer
than four words.

.. list-table:: Figures printed by benches/loop_error.py
   :header-rows: 1

   * - Figure
     - Meaning
   * - loop_error_mv
     - largest absolute deviation of a run word from the ideal word, as differential LNA output
       ((word / 2^18 - 0.5) x 1.2 V)
   * - loop_error_at_us
     - time of that word
   * - loop_error_words
     - words compared
   * - loop_ideal_error_mv
     - largest error of the ideal words against the same sinc3 applied to the input samples,
       two periods earlier

An ideal loop that runs through the release without a restart differs from the restarted one by
about 0.15 mV on the test cases. One wrong decision in an otherwise clean stream moves the
words by up to 14.06 mV (the sinc3's peak tap of 3072), while a wrong decision inside the
transistor loop, which the loop then corrects, gave 6.5 to 10.6 mV.

.. list-table:: Channel bench at typical (LNA leaves extracted, modulator on schematic), run at
   revision 10e5011, joined by the bench's rule
   :header-rows: 1

   * - Figure
     - Value
   * - loop_error_mv
     - 0.540
   * - loop_error_at_us
     - 421.10
   * - loop_error_words
     - 21
   * - loop_ideal_error_mv
     - 0.086

The deviation follows the tone between -0.52 and +0.54 mV, which is a small gain and phase
difference between the transistor loop and the ideal one. Sampling the LNA output at the period
start or end instead of halfway gave 0.72 and 0.69 mV. The project row loop_error holds the
deviation to 3 mV at every corner. That bound is four times the largest clean deviation seen (0.54 mV here, 0.7 mV in
the runs behind RV-15 of the design review) and less than half of the smallest deviation that a wrong decision made
(6.5 mV at fast).

Integrator common modes
-----------------------

The channel bench read integrator 1's output common mode at 0.48 to 0.53 V and integrator 2's at
0.62 to 0.67 V. It reads them at the rising CLK edge, where integrator 1 ends its integrating
phase and integrator 2 its sampling phase. Both come mostly from the channel deck's integration
(damped trapezoidal, reltol 1e-3, 20 ns largest step). The modulator with the clock generator,
its input at 0 V differential and 0.6 V common mode, gives the channel's levels with those
settings (0.514 and 0.638 V at typical) and 0.575 and 0.578 V with gear at reltol 1e-4 and a
5 ns largest step. Gear at reltol 1e-5 and 2 ns agrees with the latter within 1 mV. CMC is the
same within 1 mV in all three, so the difference lies in the charge that the integration
leaves on the floating nodes of the switched-capacitor CMFB. The common-mode figures of the
channel bench are therefore not the circuit's.

With accurate integration the common mode still stepped by 40 to 50 mV between the phases and
fell to 0.53 V in integrator 2's integrating phase. The switches on the CMC side of the CMFB
(CMC to the refresh capacitor in the sampling phase, IB to it in the integrating phase) were
transmission gates with a 1 um PMOS. CMC and IB sit near 0.25 V, where the PMOS barely conducts,
so its gate edge coupled charge into CMC that the NMOS did not balance. These four switches are
now an NMOS and a PMOS of 0.5 um each. With NMOS switches alone the step reversed (+33 to
+37 mV at typical).

.. list-table:: Integrator output common mode (V), modulator with clock_gen, gear at reltol 1e-4,
   mean over 20 to 40 us, schematic
   :header-rows: 1

   * - Corner and switches
     - int1 sampling (P1)
     - int1 integrating (P2)
     - int2 integrating (P1)
     - int2 sampling (P2)
   * - typ, 1 um PMOS
     - 0.617
     - 0.575
     - 0.530
     - 0.578
   * - slow, 1 um PMOS
     - 0.585
     - 0.541
     - 0.532
     - 0.579
   * - typ, 0.5 um PMOS
     - 0.613
     - 0.609
     - 0.568
     - 0.577
   * - slow, 0.5 um PMOS
     - 0.587
     - 0.572
     - 0.559
     - 0.578

At slow both outputs now stay between 0.556 and 0.588 V in every phase, 12 to 44 mV below VCM,
against 0.529 to 0.587 V before. The remaining offset of integrator 2 is common to both phases.
With 0.19 V of swing per side at 3 dB below full scale the lowest output is then about 0.37 V.
The stability bench at slow with the new switches in its integrator copy gave 78.9 degrees for
the differential loop and 72.9 degrees for the common-mode loop (71.7 degrees before). The
channel deck's integration gives 0.557 and 0.624 V at typical with the new switches, so its
common-mode figures stay off by about 50 mV.
