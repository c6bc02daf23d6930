Design review
=============

The plan of the channel was reviewed before any design work, by reading and by hand estimates only. The table keeps each finding with its severity, the fix that the design took and the run that covers it. A second reading of the corrected plan added the cases R-1 and R-2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - DR-1
     - A pseudo-resistor stack with one fixed gate voltage is one long device. At 2 mV and 1 kHz the corner seen by the tone moves to 660 to 950 Hz at slow and HD3 reaches -19 to -27 dB.
     - fatal
     - Balanced element (pseudo_res) whose gates and well follow its own midpoint through a level shift biased from the replica current.
     - lna_thd bench at slow (thd_db, printed), which has no figure yet because the LNA operating point at slow does not converge. The model's SNDR from the element's I-V is not built yet. Both are listed in signoff/pending.
   * - DR-2
     - Integrator 1's switched input loads each LNA output with 12.5 MOhm, and an .ac bench cannot see it, so the gain reads high.
     - fatal
     - Sampling and DAC capacitors of 12.5 fF, loaded loop gain of 20 or more, Cin chosen from the loaded gain. The lna bench drives integrator 1's real switches and capacitors.
     - lna bench (lna.gain_db, lna.loop_gain) at every corner. The loaded loop gain is 19.9 at low frequency at typical but about 7 at 1 kHz (lna bench, schematic), because the 8 kHz upper edge sets the crossover. This is still open.
   * - DR-3
     - After a ramp from discharged, X charges through the saturated element in about 1.5 s.
     - serious
     - SETTLE switches, held by the decimator's sequencer for 256 clocks after reset and after EN rises. After R-1 they short each X to its own output across Cf.
     - startup bench with the decimator co-simulated, at every corner.
   * - DR-4
     - A failed operating point becomes a short transient in ngspice, which leaves X near 0 V and the noise row optimistic.
     - serious
     - Decks set gmin and abstol to 1e-15, set .nodeset on X and the integrator nodes, and print the X guard, which fails the deck when X is more than 5 mV from VCML.
     - tests/test_lna_guard.py applies the deliberate-bug patch tests/patches/nodeset_x_zero.patch to a copy. The nodeset alone does not move the operating point, so the patch also opens the pseudo-resistor path to X.
   * - DR-5
     - The thin-oxide PMOS pair can leak far more than a tenth of the element's forward current through its gates.
     - serious
     - The thin-oxide pairs leaked 14 to 51 pA at fast (operating-point runs of the pair, schematic), so the thick-oxide pair (sg13_hv_pmos) was taken with its well on its own tail, and VCML was lowered to 0.38 V at slow to keep 0.105 V across the tail (LNA design notes, Input pair decision).
     - lna bench prints lna.ig_over_if at every corner.
   * - DR-6
     - The law 8 + code gives 12.5 % steps, and a first-order two-tone estimate lands the trim two to three codes high.
     - serious
     - hp_bias follows 12 + code. The trim script with a fitted band-pass is not built yet, so hp_corner takes the code nearest 200 Hz by .ac.
     - trim bench at every corner and at both ends of supply and temperature.
   * - DR-7
     - The CPU plan summed to 125 CPU minutes, and the whole-channel transient could pass the run limit.
     - serious
     - A 20 us slice of the whole channel at slow was timed first (see Design notes, CPU). Every bench sets its minutes.
     - CI wall time and the CPU time of each heavy bench, recorded in the README.
   * - DR-8
     - kT/C with the DAC capacitors is 8kT/C, and the pseudo-resistor noise at a 380 Hz corner is 2.8 uVrms.
     - minor
     - Noise budget updated.
     - noise bench at every corner.
   * - R-1
     - SETTLE leaves the LNA open loop, so a 1 mV OTA offset holds the outputs at their limits for the whole settle time and words are flagged valid while the modulator is still overloaded.
     - serious
     - SETTLE shorts each X to its own feedback output across Cf, so the OTA settles as a follower during SETTLE.
     - The stability bench prints the phase margin in the SETTLE state (settle_pm_deg), but its LNA operating point has not converged within the bench time yet. A start-up run with a 3-sigma OTA offset is not built yet. Both are listed in signoff/pending.
   * - R-2
     - One midpoint-referenced element per side gives HD3 of about -44 dB at 100 mV, short of the -50 dB that the SNDR budget needs.
     - serious
     - Three balanced elements in series per side, each with its own midpoint and level shift.
     - lna_thd bench at slow, whose operating point does not converge yet. The SNDR row waits for the model. Both are listed in signoff/pending.
