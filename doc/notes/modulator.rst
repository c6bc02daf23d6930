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
