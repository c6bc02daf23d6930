Design review
=============

The plan of the channel was reviewed before any design work, by reading and by hand estimates only. The table keeps each finding with its severity, the fix that the design took and the run that covers it. A second reading of the corrected plan added the cases R-1 and R-2. The review of the first whole-channel run added DR-9 to DR-18, in the second table. The review of the drawn core added RV-1 to RV-15 and DR-19 to DR-23, in the third table.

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
     - lna_thd bench at slow, held by the project's row lna_hd3: HD3 -56.45 dB at 2 mV at trim code 8 (lna_thd bench, slow, schematic). The row fails at code 11, the code trimmed at slow (LNA design notes, Distortion of the strings). The model's SNDR from the element's I-V is not built yet and is listed in signoff/pending.
   * - DR-2
     - Integrator 1's switched input loads each LNA output with 12.5 MOhm, and an .ac bench cannot see it, so the gain reads high.
     - fatal
     - Sampling and DAC capacitors of 12.5 fF, loaded loop gain of 20 or more, Cin chosen from the loaded gain. The lna bench drives integrator 1's real switches and capacitors.
     - lna bench at every corner: gain_db 40.29, 40.28 and 40.29 dB at typical, slow and fast, and its transient point at 10 kHz with the real switches within 0.03 dB of .ac at typical (lna bench, schematic). The loaded loop gain is 31.7 at low frequency and 7.4 at 1 kHz, where the 8 kHz upper edge sets the crossover. With a single-pole loop that gain costs 0.34 dB of closed-loop gain at 1 kHz, within the 0.4 dB that the 20 of the plan allows (LNA design notes, Loaded loop gain).
   * - DR-3
     - After a ramp from discharged, X charges through the saturated element in about 1.5 s.
     - serious
     - SETTLE switches, held by the decimator's sequencer for 256 clocks after reset and after EN rises. After R-1 and DR-17 they tie XP to LSN and XN to LSP, the followers of the outputs that each X feeds back from across Cf.
     - channel bench, which powers the whole channel up from a discharged state with the decimator co-simulated, and start-up bench with SETTLE timed as the decimator times it, both at every corner.
   * - DR-4
     - A failed operating point becomes a short transient in ngspice, which leaves X near 0 V and the noise row optimistic.
     - serious
     - Decks set gmin and abstol to 1e-15, start from a nodeset of every LNA node, and print the X guard, which fails the deck when XP is more than 5 mV from LSN or XN from LSP.
     - The lna_op bench prints the X guard from one operating point at code 8, held by the project's row x_guard (5 mV or less) at every corner: 2.15, 1.22 and 3.48 mV at typical, slow and fast (lna_op bench, extracted LNA leaves). The planted fault tests/faults/string_end_open.patch leaves the far end of the XP string unconnected, and the row then reads 568.5, 379.8 and 683.2 mV.
   * - DR-5
     - The thin-oxide PMOS pair can leak far more than a tenth of the element's forward current through its gates.
     - serious
     - The thin-oxide pairs leaked 14 to 51 pA at fast (operating-point runs of the pair, schematic), so the thick-oxide pair (sg13_hv_pmos) was taken with its well on its own tail. Its tail needs X at 0.385 V or less at slow, which the level-shifting followers give (X at 0.33 V at slow; LNA design notes, Input pair decision and Design).
     - lna_leakage bench, held by the project's row x_leakage (0.1 or less): ig_over_if of 0.0021, 0.0006 and 0.0084 at typical, slow and fast on the schematics of pseudo_res and lna_ota, whose inner currents reach no port of the extracted cells (lna_leakage bench at each corner).
   * - DR-6
     - The law 8 + code gives 12.5 % steps, and a first-order two-tone estimate lands the trim two to three codes high.
     - serious
     - hp_bias follows 12 + code. The trim script with a fitted band-pass is not built yet, so hp_corner takes the code nearest 200 Hz by .ac.
     - trim bench at every corner and at both ends of supply and temperature.
   * - DR-7
     - The CPU plan summed to 125 CPU minutes, and the whole-channel transient could pass the run limit.
     - serious
     - A 20 us slice of the whole channel at slow was timed first (simulation time design notes, Timed slices). Every bench sets its minutes.
     - CI wall time and the CPU time of each heavy bench, recorded in the README: in the CI run of revision bd6ec0b the channel bench took 671.7 to 702.4 CPU seconds a run and the whole run 66.4 CPU minutes (review of the drawn core, RV-1).
   * - DR-8
     - kT/C with the DAC capacitors is 8kT/C, and the pseudo-resistor noise at a 380 Hz corner is 2.8 uVrms.
     - minor
     - Noise budget updated.
     - noise bench at every corner.
   * - R-1
     - SETTLE leaves the LNA open loop, so a 1 mV OTA offset holds the outputs at their limits for the whole settle time and words are flagged valid while the modulator is still overloaded.
     - serious
     - SETTLE shorts each X to the follower of its own feedback output (XP to LSN, XN to LSP), so the OTA settles as a follower during SETTLE.
     - The stability bench prints the phase margin in the SETTLE state, held by the project's row settle_pm (45 to 180 degrees, because a margin above 180 degrees is a loop of the wrong sign): 50.1, 50.3 and 49.5 degrees at typical, slow and fast on the schematic, 49.2 degrees at typical with every LNA leaf extracted (stability bench). The planted fault tests/faults/settle_same_side.patch ties each X to the follower of its own side and fails that row (227.8 degrees at typical). The start-up run with a 3-sigma OTA offset (1.57 mV, make startup-offset at slow, extracted LNA leaves) holds the differential output within 2.94 mV while SETTLE is high, its first valid word is within 0.06 mV of the settled value, and every node settles by 145.6 us.
   * - R-2
     - One midpoint-referenced element per side gives HD3 of about -44 dB at 100 mV, short of the -50 dB that the SNDR budget needs.
     - serious
     - Balanced elements in series per side, each with its own midpoint and level shift: three at first, five since the replica runs at three times the element's density (LNA design notes, Distortion of the strings).
     - lna_thd bench at slow, row lna_hd3 at trim code 8 (-56.45 dB at 2 mV with three elements before that change, schematic; -55.14 dB with five elements, extracted pseudo_res). The row fails at code 11, the code trimmed at slow (LNA design notes, Distortion of the strings). The SNDR row waits for the model and is listed in signoff/pending.

Review of the first whole-channel run
-------------------------------------

Figures are from the schematic, made by ``signoff sim signoff/channel.toml BENCH --corner CORNER`` on this revision unless a design note is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - DR-9
     - The LNA outputs sat at the input common mode, so the folded cascode clipped at 2 mV and the channel gave 36.7 dB.
     - fatal
     - Outputs at VCM by an NMOS-input CMFB, X set by lv NMOS followers (level_shift) that give LSP and LSN, strings and SETTLE switches from each X to the opposite follower.
     - lna bench prints the output levels (0.596 to 0.600 V) and the X guard (1.7 to 2.6 mV) at every corner. lna_thd at slow gives -56.45 dB at 2 mV at trim code 8 (row lna_hd3), and the row fails at code 11, the code trimmed at slow (LNA design notes, Distortion of the strings). The channel bench gives 39.64, 39.53 and 39.85 dB at typical, slow and fast (rows function_typ and function).
   * - DR-10
     - Narrow-diode cascode bias and lv PMOS CMFB pairs leave saturation with the outputs 0.2 V above VCM.
     - serious
     - Self-cascode replica for the PMOS cascodes, NMOS CMFB pairs at the output level, low-density follower sinks.
     - The lna_margin bench finds each device by its nets and prints the margin of every source, sink, cascode, CMFB and follower device with the outputs 0.2 V either side of VCM, at each corner's own supply and temperature and at 1.08 V, 50 C. The least margin is 21.5 mV at slow and 16.3 mV at fast (both at 1.08 V, 50 C, on the top sources), and 21.9 and 18.6 mV at slow and fast on their own supply (lna_margin bench at revision 9e03005, extracted lna_ota and level_shift). Row lna_saturation (0 mV or more at slow and fast) is met.
   * - DR-11
     - The LNA operating point needed up to 10^4 Newton iterations and failed at slow; 63 of 90 cmrr samples timed out.
     - serious
     - Every LNA deck starts from benches/lna.ns, the SETTLE-closed solution written by benches/lna_nodeset.py (its sweep from closed to open fell back to a transient point once each string had five elements). The lna bench reads the OTA output currents across 1 ohm, because its 0 V sources stalled the operating point at slow. The stability deck injects its series probe voltage as a current source across 1 ohm, because 0 V sources in series with the OTA outputs stalled its operating point at every corner. The trim search runs each code in a fresh deck, starting at the untrimmed code and stepping from the 12 + code prediction, hands Newton over to gmin stepping after 500 iterations, and starts each check from the search's solution. The extracted leaves with hundreds of parallel fingers are merged into one device a set (scripts/merge_fingers.py). A trim check that falls back from both starts solves the circuit with SETTLE closed at its own supply and temperature and starts once more from that solution (LNA design notes, Trim check falling back to a transient point).
     - Every LNA deck's operating point converges in seconds at every corner without the transient fallback: the stability bench takes 3 to 10 s a corner and meets lna_pm, lna_cm_pm, integrator_pm and integrator_cm_pm at typical, slow and fast (90.8 to 91.0, 86.6 to 87.5, 78.9 to 96.9 and 71.7 to 85.4 degrees), and the trim bench meets hp_corner at both ends of supply and temperature at every corner in 10 to 15 s (stability and trim benches, schematic and extracted at typical). cmrr holds 50 dB over 30 samples (worst 52.4 dB at typical, extracted); no sample timed out. In the CI runs of revisions 5132172 and 890fa90 every LNA bench converged at every corner with the held-midpoint elements (lna, trim, cmrr, noise, stability, lna_margin, lna_thd, extracted), and make crossings on revision 15e4ae9 at all four crossings. In the CI run of revision bd6ec0b, with the X wiring estimate, the trim check at slow, 50 C and 1.08 V converged from that third start, and hp_corner lay at 189.3 to 213.0 Hz over the twelve points; tests/test_trim.py drives the three starts with a stand-in simulator.
   * - DR-12
     - The whole-channel run cost 4.9 CPU s a simulated microsecond, so the CI run needs far more than 180 CPU minutes.
     - serious
     - The remaining 'timestep too small' stops were traced to Newton iterates of the kit's PSP models that diverge at the latches' regeneration and leave NaN, from which ngspice retries every smaller step. The channel and start-up benches continue after each stop from the saved state two clock periods earlier, with the co-simulated decimator replaying its inputs, and run damped trapezoidal integration at reltol 1e-3, which gives the gain within 0.003 dB of gear at reltol 1e-4 at a third of the cost (simulation time notes, Cause of the stops, Continuation after a stop).
     - Channel bench: 1184, 1127 and 1112 CPU seconds at typical, slow and fast with the six LNA leaves extracted and three elements a string (CI run of revision 940f816), within the 20 CPU minutes at slow. With five elements a string, hold switches and stacked sinks it takes 1427, 1383 and 1446 CPU seconds (CI run of revision 890fa90), above the 20 minutes, and all six of its runs timed out on a shared machine (review of the drawn core, RV-1). Ending after nine words at 301.5 us, with the dummy node that bounds the step at the comparator's decisions, it took 671.7, 702.4 and 685.8 CPU seconds, within half of its 30-minute limit. .ci/run prints its wall time and total CPU time, and the README records both: 877 s and 66.4 CPU minutes in the CI run of revision bd6ec0b.
   * - DR-13
     - The channel gain was fitted over 0.85 periods on a decaying high-pass transient.
     - serious
     - The tone starts at zero phase when SETTLE falls (80.9375 us), and benches/words.py fits sine, offset, the decay at the 200 Hz time constant and, after DR-22, the decay at a 7 kHz upper edge over the nine words after the sinc3 fill, with the residual printed.
     - tests/test_words.py: synthetic tones of known gain released at zero phase and at a peak, a factor of 2, a sign error and bad word files, and words typed out through the decimator's sinc3 (DR-22).
   * - DR-14
     - PR_BIASN was charged by 1 nA through 1.15 pF and needed 0.5 to 1 ms to start.
     - serious
     - The PR_BIASN diode runs at the full DAC current with no capacitor. The element midpoint M floated up with the follower's source during the supply ramp and dragged the gates with it, so each element now has a thick-oxide switch that holds M at its string's follower output while SETTLE is high, and the replica settles during SETTLE.
     - startup bench (codes 0 and 15 in one transient of the blocks without a clock, and the clocked modulator in a run of its own): the element gates settle at code 0 by 153.1, 145.6 and 155.6 us at typical, slow and fast, and the row is met with those figures (start-up bench in the CI run of revision bd6ec0b, extracted LNA leaves; Start-up design notes, Design failures, for the three attempts). The plan's 30 us after EN is still missed by the element gates at code 0, because the switch's charge moves them when SETTLE falls; this is listed in signoff/pending (bias_settle).
   * - DR-15
     - Element halves and their replica diode had unequal finger widths, so the untrimmed corner at fast was 75 % high.
     - serious
     - Halves and replica have equal 0.3 um fingers. The replica at the element's own density left saturation at fast (34 mV drop), so it now runs at about three times that density (22 fingers, a follower diode three times as wide), and the 1 nA sink is four units in series.
     - trim bench prints the untrimmed corner at code 8: 169.2 Hz at slow (15 % low) and 237.7 Hz at fast (19 % high) (trim bench, extracted pseudo_res and hp_bias); hp_corner with the chosen code is met at every corner and at both ends of supply and temperature. The earlier replica gave 149.8 Hz and 268.8 Hz (34 % high).
   * - DR-16
     - Block benches took an ideal 0.38 V VCML, and hp_bias kept a replica that drove nothing.
     - minor
     - bias_gen no longer makes VCML, the LNA decks share benches/lna_harness.sp on bias_gen's own currents, the stability deck is built on spice/lna.sp, and the idle replica is removed.
     - lna, noise, cmrr, trim and stability benches.
   * - DR-17
     - XP tied to LSP would close a positive loop during SETTLE.
     - minor
     - XP to LSN and XN to LSP in spice/lna.sp, in every guard and in the design notes.
     - startup bench: the differential LNA output stays within 0.72 mV while SETTLE is high at slow, and the 3-sigma offset run within 2.93 mV and 0.11 mV from its settled value at the first valid word, three words after SETTLE falls (start-up bench and make startup-offset at slow, signoff sim on revision 4906852, extracted LNA leaves). The hold switches tie each element midpoint to the follower of its own string, LSN for the XP string and LSP for the XN string. The planted fault tests/faults/settle_same_side.patch, which ties XP to LSP, fails the row settle_pm.
   * - DR-18
     - The start-up measure counted a node still ramping at 1 mV/us as settled.
     - serious
     - benches/settle.py takes the final value over the last 20 us of each start and fails a node whose drift there exceeds the 10 mV band.
     - tests/test_settle.py: the ramp of the review must not pass, an exponential of known time constant gives its settling time, worst node in both orders, bad tables. The integrator common modes are judged on their mean over 64 clocks, because they move 10 to 20 mV from clock to clock with the bitstream; tests of the mean give a known answer, a clock ripple that reads late unless averaged, a ramp that stays unsettled when averaged, and bad options that fail. Without the decimator's words, as in the start-up bench's blocks without a clock, the first valid word is taken 60 us after SETTLE falls; tests give its known answer at two delays and fail a word after the table's end, a delay that is not positive, and both options at once.

Review of the drawn core
------------------------

The landing with the six LNA leaves drawn was run and read: a clean-clone CI run on a shared machine, the lna, start-up and channel benches alone at one corner each, three stress cases on the extracted LNA, and a reading of the GDS, the finger merge, the own rule checks, the tests and the continuation code (RV-1 to RV-15). A reading of the plan for the parts still to build, by hand estimates only, added DR-19 to DR-23. RV-8 to RV-10 (matching of the drawn core) are repaired with the decimator's sign-off, and DR-20, DR-21 and DR-23 with the model and the trim script, so their rows name no run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - RV-1
     - The channel and start-up benches took 24 and 19 CPU minutes a run against their 30-minute limit, and timed out on a shared machine.
     - fatal
     - The channel bench ends at 321.5 us, after ten words. The start-up bench runs the blocks without a clock in one transient at codes 0 and 15, and the clocked modulator in a run of 80 us of its own. Both print a progress line after each run, which ``make demo`` follows.
     - CI run of revision bd6ec0b: the channel bench took 671.7, 702.4 and 685.8 CPU seconds at typical, slow and fast against its 30-minute limit and reached its words at every corner (39.96, 39.79 and 40.14 dB), the start-up bench 133 to 155 CPU seconds against 10 minutes, and the whole run 877 s and 66.4 CPU minutes on 8 cores.
   * - RV-2
     - benches/continuation.py checked a run's log only when the run did not stop, so an error line before a stop was kept.
     - serious
     - Every run's log is checked. After a stop only the four lines that ngspice prints for an aborted transient in batch mode are allowed.
     - tests/test_continuation.py: a stand-in simulator whose log holds an error line before its stop, and one without a stop, fail the loop.
   * - RV-3
     - Nothing compared the decimator's replayed edges with the replay given, or checked the joined streams, and a restart moved the integrators off their loop.
     - serious
     - The loop fails on a replay count other than the edges given, on a missing bit at any clock period and on words not 64 periods apart. The channel bench prints the largest deviation of its words from the ideal loop, which takes in the words that hold a restart.
     - tests/test_continuation.py: a short replay, a replay where none was given and a missing bit fail. In the CI run of revision bd6ec0b the words whose sinc3 span holds a restart sit within 0.36 and 0.34 mV of the ideal loop at typical and fast (slow ran without a stop). At the restarts of the typical run of revision 10e5011 the integrators' differential outputs matched the stopped run within 0.1 mV (simulation time notes, Continuation after a stop).
   * - RV-4
     - The restart loops had no test.
     - minor
     - One loop serves the channel bench and the start-up bench's clocked run, with the simulator passed in.
     - tests/test_continuation.py: with stops at given instants the joined bits and words equal an unstopped run's, each continuation starts two whole periods before its stop, and a stop in the first 2 us or within the periods backed up is run again with a smaller step.
   * - RV-5
     - noise.py used a 12.5 fF placeholder when it could not read the integrator's capacitors, printed a figure and exited 0.
     - serious
     - The capacitors are read before the simulation, and a missing or unreadable file fails the bench with no figure.
     - tests/test_noise.py: an integrator file missing or without capacitors fails with nothing printed; read_spectrum on a file with unequal input and output columns gives the known density, gain and rms; a stubbed run gives the known figures.
   * - RV-6
     - settle.py printed -1000000 and exited 0 when no column was judged, and startup.py read a saved row without v(settle) as SETTLE low.
     - minor
     - A table with no column to judge fails. The start-up bench no longer continues a run with SETTLE in it, and the channel bench refuses a saved row without v(settle), or with SETTLE in the other state than the continued deck assumes.
     - tests/test_settle.py: a table of only the differential output and SETTLE fails. tests/test_channel.py: a row without v(settle), and rows with SETTLE high after the release or low before it, fail.
   * - RV-7
     - tests/test_lna_guard.py ran signoff itself, and its patch was named for a zero nodeset while the open string tripped the guard.
     - minor
     - The lna_op bench prints the guard from the operating point alone, the project's row x_guard holds it to 5 mV, and the [[fault]] tests/faults/string_end_open.patch leaves the far end of the XP string open. The old test and patch are removed.
     - The fault fails x_guard: 568.5, 379.8 and 683.2 mV at typical, slow and fast against 2.15, 1.22 and 3.48 mV clean (lna_op bench on patched and clean copies, extracted LNA leaves).
   * - RV-8 to RV-10
     - The drawn current-source, cascode and CMFB pairs of lna_ota, the pseudo_res replica and the lna_caps feedback units are not matched by placement.
     - serious, minor, minor
     - Not repaired yet; they are taken up with the decimator's sign-off and listed in signoff/pending.
     - None yet.
   * - RV-11
     - spice/lna.sp had no wiring load on XP and XN.
     - minor
     - 10 fF from each X to VSS (about 150 um of wire), and 0.05 fF from each X to each output (one crossing each), so the net X-to-output coupling stays at the array's 0.32 fF.
     - lna bench: 40.57, 40.55 and 40.61 dB, 7118, 6670 and 7657 Hz, guard 2.49, 1.28 and 3.47 mV at typical, slow and fast; noise 4.60, 4.37 and 4.94 uVrms; stability at slow within 0.03 degrees of its figures before (signoff sim on the working tree, extracted LNA leaves).
   * - RV-12
     - pseudo_res_r.sp simulated one element and printed five times its resistance.
     - minor
     - The deck simulates the string of five, wired as in spice/lna.sp.
     - signoff run signoff/pseudo_res.toml: SIGNOFF PASS, 14.45, 14.14 and 13.92 GOhm at typical, slow and fast (extracted). tests/test_layout_benches.py tells the string from one element on a stand-in whose hold switch leaks.
   * - RV-13
     - The layout notes put the lna_ota ports and picture under hp_bias, and the crossings notes named a make target that does not exist.
     - minor
     - Both corrected (``make crossing-logs``).
     - Reading.
   * - RV-14
     - Integrator 1's output common mode sat at 0.48 to 0.53 V and integrator 2's at 0.62 to 0.67 V in the channel bench.
     - minor
     - Most of the offset is the channel deck's own. Its damped trapezoidal integration at reltol 1e-3 with 20 ns steps misplaces the charge of the common-mode loop's floating nodes by up to 60 mV, while gear at reltol 1e-4 with 5 ns steps and gear at 1e-5 with 2 ns steps agree within 1 mV. With accurate integration the common mode still stepped 40 to 50 mV between phases, because the PMOS of each transmission gate on the CMC side barely conducts near 0.25 V and its gate edge outweighed the NMOS charge. Each of those four switches is now an NMOS and a PMOS of 0.5 um.
     - Modulator with clock_gen, gear at reltol 1e-4, schematic: 0.556 to 0.588 V in every phase at slow, against 0.529 to 0.587 V before (modulator design notes, Integrator common modes). integrator_pm and integrator_cm_pm at slow 78.90 and 72.88 degrees with the new switches. The channel bench prints both common modes over the words after the release. Under its own integration the channel bench prints 0.575 and 0.614 V at typical, 0.531 and 0.622 V at slow, and 0.617 and 0.593 V at fast (CI run of revision bd6ec0b).
   * - RV-15
     - Single words of the channel bench sat 6.5 to 10.6 mV off the ideal loop, after wrong decisions at a near-zero comparator input.
     - serious
     - Damped trapezoidal steps longer than about twice the comparator's regeneration time constant turned or froze near-zero decisions (simulation time notes, Decisions at a near-zero input). The channel deck and the start-up bench's clocked run carry a dummy node whose truncation error holds the step near 0.1 ns while the comparator is evaluating and unresolved. The channel bench prints the largest deviation of its words from the ideal loop, held by the project's row loop_error (3 mV), and the comparator testbench prints its decision time 10 uV past its trip points against the time that P2D and the next rising CLK edge allow, held by the project's row comparator_decision at slow.
     - comparator_decision at slow: a decision in 2.99 ns against 6.60 ns, 3.61 ns of margin (comparator bench, slow, schematic). On the 278 periods from 277.5 to 364.375 us at typical the deck's options gave four sign changes and one decision settling 7.1 ns after P1 fell, and the dummy node none; a 321.5 us run at typical with it followed the loop's difference equations within 0.21 mV in every period (channel testbench, typical, extracted LNA leaves). In the CI run of revision bd6ec0b every word lies within 0.42, 0.28 and 0.39 mV of the ideal loop at typical, slow and fast (project row loop_error, 3 mV).
   * - DR-19
     - The plan's CPU table summed to 245 CPU minutes.
     - fatal
     - Bench lengths as in RV-1, with the agreement bench still to come.
     - CI run of revision bd6ec0b: 66.4 CPU minutes and 877 s of wall time on 8 cores, before the agreement bench (75 CPU minutes in the plan's table) and the model and decimator benches are added.
   * - DR-20
     - A linear LNA in the model cannot see the output stage's HD3, so no OTA fault could move the SNDR.
     - serious
     - A cubic output term fitted to lna_thd at 2 and 4 mV, with the model.
     - Not built yet (signoff/pending, model and sndr).
   * - DR-21
     - The trim script could take a doubled or halved tone as a valid band-pass and a code outside 0 to 15.
     - serious
     - Codes outside 0 to 15 are refused and captures last 0.1 s, with the trim script.
     - Not built yet (signoff/pending, trim_script).
   * - DR-22
     - A fit without the upper edge's decay reads 0.16 to 0.55 dB low over 9 to 20 words.
     - serious
     - benches/words.py fits a second decay at the time constant of a 7 kHz upper edge.
     - tests/test_words.py: words typed out through the decimator's sinc3 from a 40 dB LNA with 200 Hz and 7 kHz edges read 39.344 dB within 0.002 dB at zero phase and at a peak, 6.02 dB more at twice the amplitude, and within 0.05 dB for edges of 6.7 and 7.7 kHz. The channel deck run to 541.5 us at typical gave 39.993 dB over 21 words and 39.947 dB over the first ten (simulation time notes, Bench lengths).
   * - DR-23
     - The CI corners sit at other supplies and temperatures than the 37 C and 1.2 V at which the code is chosen.
     - minor
     - The trim bench will measure the element's I-V and the code-8 corner at 37 C and 1.2 V itself.
     - Not built yet (signoff/pending, trim_script).
