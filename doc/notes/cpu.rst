Simulation time of the whole channel
====================================

The channel testbench (benches/channel.sp) is one transient of every analog block on
transistors with the decimator co-simulated in Icarus. Its cost is set by the clock edges.
Almost every accepted timepoint falls in the first 12 ns after a CLK edge, where the clock
generator, the comparator, the SR latch and the reference switches move one after the other,
and the 144 ns between edges take about a dozen points. Device evaluation of the 271 PSP
instances takes about 90 % of the time, the matrix factor and solve the rest, so the cost
follows the number of Newton iterations.

Timed slices
------------

Each slice is benches/channel.sp cut short, run through ``signoff sim`` at the slow corner
(ss, 1.08 V, 20 C) on schematic netlists, with ``rusage all``. Every run keeps gmin and abstol
at 1e-15 and ``xtrtol=7``. CPU times were taken with up to six other simulations on the
machine, so they scatter by about 15 %. The iteration counts do not.

.. list-table::
   :header-rows: 1

   * - Options
     - Span (us)
     - CPU (s)
     - Accepted timepoints
     - Rejected timepoints
     - Newton iterations
   * - gear, reltol 1e-4 (first cut)
     - 20
     - 202
     - 11968
     - 4376
     - 71290
   * - trap, reltol 1e-3
     - 0.6
     - stops with 'timestep too small'
     -
     -
     -
   * - trap, xmu 0.45, reltol 1e-3
     - 20
     - 75
     - 3889
     - 371
     - 23250
   * - trap, xmu 0.3, reltol 1e-3
     - 20
     - 88
     - 3781
     - 507
     - 24779
   * - trap, xmu 0.45, reltol 1e-3, xtrtol 14
     - 20
     - 82
     - 3389
     - 112
     - 20855
   * - trap, xmu 0.45, reltol 1e-3, maximum step 100 ns
     - 20
     - 81
     - 3615
     - 395
     - 22606
   * - trap, xmu 0.45, reltol 1e-3, delay node capacitors, level-shifted LNA
     - 20
     - 72
     - 3869
     - 538
     - 23843
   * - gear, reltol 1e-4, delay node capacitors, level-shifted LNA (channel deck as committed)
     - 20
     - 229
     - 11829
     - 4248
     - 68653

The first 5 us of the slice at slow took 6079 accepted timepoints and 71 CPU seconds with gear
and reltol 1e-4 against 21 CPU seconds with trap, xmu 0.45 and reltol 1e-3.

Timestep failures
-----------------

Two causes stopped the channel transient with 'timestep too small'.

The first is numerical. Every sg13_lv device carries an internal gate node behind the gate
contact resistance of the kit's models (RINT over the gate area, about 200 Ohm for a 0.5 um
by 0.13 um NMOS), and every node held by a conducting switch or driver settles in well under
a nanosecond, while the steps between clock edges reach 20 ns. Plain trapezoidal integration
does not damp such stiff nodes, so they ring from step to step. On the slice at slow, trap
with reltol 1e-3 stopped at 0.597 us, during the supply ramp, and the same deck with xmu 0.45
ran through, while xmu 0.5 stopped at the same instant. In the quiet part of a clock period
P1D, P1DB and the comparator outputs still alternated by up to 6 mV from one 20 ns step to
the next, decaying by 0.82 a step as xmu 0.45 implies. xmu 0.3 damps 0.43 a step.
Loosening abstol to 1e-12 or vntol to 1e-5 also let the slice run through, but every deck
keeps both.

The second is in the circuit. Every other stop fell on the falling CLK edge, 0.75 to 2.5 ns
after the ramp starts: gear with reltol 1e-3 at typical at 52.66 us (17.03 us without the
decimator, 19.84 us with decoupled references), trap with xmu 0.45 at 289.53 us (first LNA)
and 116.09 us (level-shifted LNA) at typical, and trap with xmu 0.3 at 29.53 us at slow. In
each saved stop the clock generator's delay node late1 stood above VDD, up to 1.56 V at slow,
pushed by P1B through the gate of the long delay transistor, until a drain junction began
to conduct and Newton failed at every step size. Allowing 50 Newton iterations instead of 10
did not help. The delay nodes now carry capacitors (clock_gen design notes, Delay nodes
pushed above VDD), and in the next stop at slow late1 stayed within 6 mV of VDD, but the
runs still stopped on clock edges (Whole runs, below).

Whole runs
----------

Against the first cut the last slice takes 3.0 times fewer Newton iterations and 2.8 times
less CPU time, so the threefold cut is reached on the slice. No whole run with reltol 1e-3
reached its end, though, nor did the committed deck on the level-shifted LNA. Each stopped with 'timestep too small' on a CLK edge (channel
testbench, schematic, typical unless stated).

.. list-table::
   :header-rows: 1

   * - Options
     - Circuit
     - Stop (us)
     - CPU (s)
   * - trap, xmu 0.45, reltol 1e-3
     - first LNA
     - 289.53, falling edge
     - 962
   * - trap, xmu 0.45, reltol 1e-3
     - level-shifted LNA
     - 116.09, falling edge
     - about 420
   * - trap, xmu 0.3, reltol 1e-3, slow
     - level-shifted LNA
     - 29.53, falling edge
     - 122
   * - trap, xmu 0.3, reltol 1e-3, slow
     - level-shifted LNA, delay node capacitors
     - 4.53, falling edge
     - about 20
   * - trap, xmu 0.3, reltol 1e-3
     - level-shifted LNA, delay node capacitors
     - 8.91, falling edge
     - about 35
   * - gear, reltol 1e-3
     - level-shifted LNA, delay node capacitors
     - 33.75, rising edge
     - about 180
   * - trap, xmu 0.45, reltol 1e-3
     - level-shifted LNA, delay node capacitors
     - 123.13, rising edge
     - about 430
   * - gear, reltol 1e-4
     - level-shifted LNA, delay node capacitors
     - 123.13, rising edge
     - 1332

The last three stops fall exactly on the breakpoint where the CLK ramp starts, and the last
two at the same instant under different integration methods, so the trigger lies on the
event side rather than in the integration. In the saved
gear run every node was quiet at that point and the clock had not moved, yet Newton failed at
every step from 0.1 ns down to the minimum, and ngspice named no node. The same gear
run with SETTLE from a plain source in place of the co-simulated decimator and its bridges
passed 33.75 us and reached 40 us without a stop, and the slow run that stopped at 4.53 us
ran on past that point without the decimator as well, so the bridges and the co-simulation
take part in these stops. With the dac_bridge driving SETTLE through 1 kOhm instead of
directly, the co-simulated gear run also passed 33.75 us and reached 40 us without a stop
(190 CPU s). The bridge's output is an ideal source on the gates of the SETTLE switches, so
the channel deck now drives SETTLE through that resistor, as it drives CLK and rst_n. It is
no cure, though. Trap with xmu 0.45 and the resistor stopped at 39.06 us at typical, again on
the rising edge (about 250 CPU s).

Cause of the stops
------------------

The stops were traced on the channel deck without the decimator and its bridges (SETTLE
from a source), which stops in the same way: under gear with reltol 1e-3 at 13.59 us at
typical, with every retry down to the smallest step failing and ngspice naming node refp.
With ``set ngdebug`` ngspice reports that node refp is NaN, and refp is only the first free
node in ngspice's order. A run under gdb with the floating-point invalid-operation trap
enabled (``feenableexcept`` in a preloaded library) stopped inside ``eval`` of the kit's
psp103.osdi, on a square root of a negative number. The registers held 0.0704, the value
that JUNCAP2's two_psistar takes at its forward-bias limit at 37 C, so the square root is
most likely the one of the SRH term. The solution vector that
the model was evaluated at held node voltages of 3e4 V at refp and up to 3e16 V elsewhere,
so a Newton iterate had diverged across the whole circuit before the model turned it into
NaN. ngspice's OSDI devices read their voltages from the last iterate, and nothing restores
it after a failed step, so every retry at a smaller step starts from NaN and fails as well.

The comparator and the SR latch alone, driven by ideal sources (the comparator clock from
a pulse through 100 Ohm, a 1 mV or 100 mV input tone), stop in the same way within 5 to
300 us under gear with reltol 1e-3 or 1e-4, and the comparator alone with its outputs loaded
by 1 GOhm ran 541.5 us without a stop (gear, reltol 1e-3, 1 mV input). The channel without the
modulator (LNA, clock generator, bias) ran 541.5 us without a stop under gear with reltol
1e-3 (454 CPU s). The divergent iterates thus come with the regeneration of the latches
at a clock edge, when a step longer than the regeneration time constant is tried. None of
the settings below removed the stops; each only moved them (channel deck without the
decimator, typical, schematic):

.. list-table::
   :header-rows: 1

   * - Setting
     - Stop (us)
   * - gear, reltol 1e-3
     - 13.59
   * - the same with pivrel 0.1, or with pivtol 1e-25
     - 13.59
   * - the same with KLU
     - 10.47
   * - the same with rshunt 1e15 or 1e12
     - 36.72, 43.91
   * - the same with cshunt 1e-17 or 1e-15
     - 131.25, 42.03
   * - the same with a largest step of 5 ns or 2 ns
     - 132.66, 221.72
   * - gear, maxord 1, reltol 1e-3 or 1e-4
     - 17.66, 39.06
   * - trap, xmu 0, 0.3 or 0.45, reltol 1e-3
     - 150.94, 148.44, 130.63
   * - trap, xmu 0.45, reltol 1e-3, vntol 1e-5 or chgtol 1e-16
     - 129.38, 33.75
   * - trap, xmu 0.45, reltol 1e-3, largest step 2 ns
     - 366.09
   * - gear, reltol 1e-3, the MIM capacitors without their 55 mOhm series resistor
     - 145.63
   * - gear, reltol 1e-3, references from their sources through 1 mOhm, or with 10 pF each
     - 39.06, 66.09

With the decimator and its bridges the committed gear deck at reltol 1e-4 stopped at
134.69 us, and at 215 us with the co-simulation's output delay raised to 10 ns.

Continuation after a stop
-------------------------

Since the stop leaves the last accepted point intact, the channel bench continues from it.
benches/channel.py runs benches/channel.sp, which saves every node voltage at every clock
period start (``option interp`` with a 312.5 ns output step). After a stop at T it starts a
new ngspice run at the clock period start two periods before T: every circuit node gets its
saved voltage by .ic, the operating point fills in the device-internal nodes, the supply and
reset sources take their final values, and the tone source its phase at that instant. The
co-simulated decimator first replays, a femtosecond a half period, the rst_n, EN and BS
values that the earlier runs logged at each rising CLK edge before the restart, so its
counters and filter hold what they held. The words and logged bits of each run are kept up to
the next run's start. d_cosim starts every output low, so the wrapper gives SETTLE in both
senses, and a run continued before the release drives the SETTLE switches from the inverted
one through an inverting bridge, so that SETTLE stays high from the first instant. A stop
within the first 2 us, or one within the two periods backed up, is run again from the same
start with the next smaller largest step (20, 17, 14 and 11 ns). Each run lives in a folder of
its own. The start-up bench's clocked run continues in the same way, without a decimator.

Every run is refused on these grounds, whether it stopped or not:

- an error line in its log other than the four lines that ngspice prints after an aborted
  transient in batch mode, or a non-zero exit without a stop;
- saved rows that end before the stop's clock period, or, for a run that did not stop,
  anywhere but at the deck's end;
- a replay count in the decimator's word log ("# replayed N edges") other than the number of
  edges that the run was given, or one where none was given;
- joined logs that miss a bit at any clock period, or whose words are not exactly 64 periods
  apart;
- a saved row without v(settle), or with SETTLE in the other state than the continued deck
  assumes (high before the release, low after).

tests/test_continuation.py drives the loop with a stand-in simulator that stops at given
instants and logs one bit a period and a word every 64: the joined stream equals an
unstopped one, each continuation starts two whole periods before its stop, a stop in the first
2 us or within the periods backed up is run again with a smaller step, and an error line, a
short replay, a missing bit and too many stops each fail.

The state at a restart was compared with the stopped run over the two periods that both
hold, in the typical run of revision 10e5011 (541.5 us, six continuations). The differential
outputs of both integrators agreed within 0.1 mV at every period start, while their common modes
moved by 12 to 21 mV within two periods of each restart, less than the 60 mV by which the deck's
integration itself misplaces the charge of the common-mode loop (modulator design notes,
Integrator common modes). The channel bench prints the largest deviation from the ideal loop of
the words whose sinc3 span holds a restart (restart_loop_error_mv).

Two checks on the replay were made when it was written: the decimator wrapper replayed 300
edges of a logged run in Icarus and gave the same three words as the run itself, and in the
first continuation of the typical run (from 146.25 us) the three BS decisions before the old
stop matched the stopped run's decisions.

Options of the channel deck
---------------------------

The channel deck runs damped trapezoidal integration (xmu 0.45) at reltol 1e-3, with the
largest step at 20 ns and ``xtrtol=7``, because XSPICE lowers trtol from 7 to 1 as soon as a
co-simulated device is present. The configuration's gmin and abstol of 1e-15 stay. At
typical the whole 541.5 us took six runs and 839 to 964 CPU seconds (two runs of the same
deck with other work on the machine), about 1.7 CPU seconds a simulated microsecond, against
4.9 for the first whole run under gear at reltol 1e-4; at slow it took one run and 888 CPU
seconds, at fast seven runs and 887 CPU seconds, within the 20 CPU minutes that the plan
allows at slow (channel bench, signoff sim, schematic). The same continued bench under gear
at reltol 1e-4 took 2719 CPU seconds at typical and gave the same gain within 0.003 dB
(whole-channel design notes, Runs of the testbench).

Cost of the longer strings
--------------------------

Each string now has five pseudo-resistor elements, and each element carries a
hold switch and a sink of four stacked units, so the LNA holds ten elements
of eleven devices each where it held six of seven. In the CI run of revision
890fa90 the channel bench took 1427, 1383 and 1446 CPU seconds at typical,
slow and fast for 541.5 us (1504, 1474 and 1565 in that of revision 5132172),
against 1184, 1127 and 1112 in the CI run of revision 940f816, and the start-up
bench 1085 to 1187 CPU seconds for its 420 us against 767 to 834 for 380 us.
In a clean-clone CI run on a machine shared with other simulations every
channel and start-up run then timed out at 30 minutes.

Bench lengths
-------------

Every bench run must end within half of its time limit in CPU time, so that a machine twice as
busy does not time it out, and the whole CI run must stay within 180 CPU minutes. Each
whole-channel run therefore takes at most 15 CPU minutes at every corner.

The channel bench still powers the whole channel up from a discharged state and reaches its
words. It ends at 301.5 us, 300.5 us after the supply ramp, after nine words. The same deck
run to 541.5 us took 1370 CPU seconds at typical in six continuations (2.53 CPU seconds a
simulated microsecond), and gave 39.993 dB over its 21 words and 39.945 dB over the first
nine with the fit of both decays (channel bench at typical, extracted LNA leaves, run outside
CI on the revision before this change). The short window thus reads 0.048 dB below the full
tone period. A first cut ended at 321.5 us after ten words, which gave 39.947 dB on the same
run. At fast it took 736 CPU seconds in two continuations and gave 40.131 dB, but at slow it
took 911 CPU seconds without a stop (channel bench, signoff sim on the working tree before
revision 4906852, with the 321.5 us stop, extracted LNA leaves), above the 900 of the limit, so the bench now ends one
word earlier.

In the CI run of revision bd6ec0b, with the dummy node of the decisions (Decisions at a
near-zero input), the channel bench took 671.7, 702.4 and 685.8 CPU seconds at typical, slow
and fast, with three, no and one continuation, and the whole CI run 877 s of wall time and
66.4 CPU minutes on 8 cores.

The start-up bench no longer runs the whole channel twice. The blocks without a clock
(bias_gen, hp_bias and the LNA core, with integrator 1's sampling capacitors as their
equivalent load and SETTLE driven as the decimator times it) start from a discharged state
at codes 0 and 15 in one transient of 420 us without clock edges, which took 55 CPU seconds
at typical. The clocked modulator with its clock generator and bias starts from a discharged
state in a run of its own of 80 us, which took 74 CPU seconds at typical without a stop
(start-up bench at typical, extracted LNA leaves).

Cheaper timepoints
------------------

A 20 us slice of the channel deck from power-up at typical (extracted LNA leaves, the deck's
own options, ``rusage all``) took 43.3 s of analysis, of which 37.4 s went to loading the
matrix, that is to evaluating the devices, for 3952 accepted and 530 rejected timepoints and
23867 Newton iterations. The solver and the iteration limit do not bound the cost:

.. list-table::
   :header-rows: 1

   * - Setting
     - Analysis (s)
     - Accepted timepoints
     - Rejected timepoints
     - Newton iterations
   * - the deck's options
     - 43.3
     - 3952
     - 530
     - 23867
   * - KLU in place of Sparse
     - 45.3
     - 3956
     - 531
     - 24093
   * - itl4 of 20 in place of 10
     - 45.5
     - 3952
     - 530
     - 23867
   * - itl4 of 40
     - 43.5
     - 3952
     - 530
     - 23867

The rejected timepoints are therefore rejected on their truncation error, not on Newton's
iteration limit, and KLU leaves the device evaluation, which is 86 % of the time, as it is.

Loosening reltol to 2e-3 cut the Newton iterations of the slice by 16 % (19985 against 23867)
and the whole 321.5 us run at slow from 913 to 706 CPU seconds (channel bench, signoff sim on a
copy of the same working tree, extracted LNA leaves), but that run ended with d_cosim's
'time reversal' errors at two word strobes (260.94 and 320.94 us): ngspice rejected a
timepoint after the co-simulated decimator had already advanced past it, so the decimator may
have clocked an edge twice. The bench refuses such a run, and the deck keeps reltol 1e-3.

Decisions at a near-zero input
------------------------------

The comparator fires as P1 falls. Both of its outputs first fall together while the input pair
discharges them, for about 1 ns at typical, and the cross-coupled pair then regenerates their
difference with a time constant of about 85 to 105 ps at typical. The truncation error check of
the channel deck sees the common-mode fall and keeps the step near 30 to 60 ps there, but its
tolerance follows the large capacitor currents of that fall, so once the outputs part it lets the
step double from one point to the next (62, 124, 248 ps and on). Damped trapezoidal integration
with xmu 0.45 (the 0.82 damping a step of the stiff nodes above) maps a mode that grows with time
constant tau onto one that changes sign at every step between about 1.8 tau and 20 tau, and onto
one that decays at longer steps. When integrator 2 sits near the comparator's trip point, the
difference is still a few millivolts when the steps pass 1.8 tau, so a long step either turns the
decision to the other side or holds the latch near its balance point. In the second case BS and
BSB stand between the rails, both reference switches of each side conduct, and DACP and DACN
stand between the references while the integrators take their charge. That would give the
partial reference steps of the periods in RV-15, although no such period occurred in the runs
below.

Trip points of the comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator's trip point follows its last decision. After a low decision it turns high only
when integrator 2 is several millivolts positive, and after a high one it turns low only when
integrator 2 is as far negative. The comparator itself is symmetric, and the likely cause is the
SR latch, whose input devices load CMPP and CMPN differently with the state that it holds. That
cause was not isolated by a run of its own. The near-zero decisions of the channel therefore
fall near these two points, not near zero. In the saved rows of the baseline run below
(typical), after a low decision the lowest integrator 2 output decided high was 5.07 mV and the
highest decided low 6.60 mV. After a high decision the values were -5.72 and -4.63 mV. The
comparator testbench finds the trip points with the integrator 2 output drawn as 10 kOhm and 50
fF (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Low to high (mV)
     - High to low (mV)
   * - slow
     - 3.805
     - -3.801
   * - typ
     - 5.453
     - -5.500
   * - fast
     - 6.512
     - -6.559

The loop shapes this hysteresis like any other comparator error, so the cells were not changed.

Baseline run and saved periods
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel testbench of revision 10e5011 (541.5 us, extracted LNA leaves, the modulator and
the clock generator on schematics) was run at typical on one thread. It took 1370 CPU seconds in six
continuations and gave 39.817 dB. Its saved rows were fitted to the loop's difference equations
over the 1460 periods after the release. Integrator 1 stepped by 0.2483 times the LNA output
less 0.1493 V times the decision, integrator 2 by 0.4971 times integrator 1 less 0.1494 V times
the decision before, and no period missed them by more than 0.21 mV (0.05 mV rms). The periods
of RV-15 at 309.4 and 427.5 us decided cleanly in this run, because a run's timesteps, and with
them these events, depend on where its continuations start.

The run's fifth continuation (277.5 to 364.375 us, 278 periods) was run again from its own deck
with only the saved nodes changed, saving the modulator's nodes at every timepoint. It
reproduced the run exactly (integrator 2 and BS equal at every period start). A decision is
counted below as a sign change when the difference of CMPP and CMPN changes sign after it has
passed 10 mV, and as late when BS settles after P2D rises.

.. list-table:: Decisions with a sign change in the baseline run (typical)
   :header-rows: 1

   * - P1 falls (us)
     - Integrator 2 (mV)
     - Last decision
     - Decided
     - BS within 10 % of its final level after (ns)
   * - 287.970
     - -4.53
     - high
     - high
     - 0
   * - 325.470
     - 5.03
     - low
     - low
     - 2.13
   * - 345.157
     - 5.91
     - low
     - low
     - 7.14
   * - 359.845
     - 6.49
     - low
     - low
     - 0

At 345.157 us the difference alternated in sign at every step, from -6.9 mV to -293 mV over
ten steps of 0.43 to 1.1 ns, and BS stood between 0.10 and 0.28 V for 7 ns before it
settled, after P2D had risen. A rerun with fine output from 96.875 us (64 periods, deck's
options, from the saved state) showed three more sign changes (97.657, 111.407 and 115.470 us,
integrator 2 at -3.27, -5.50 and -5.91 mV after a high decision). At 111.407 us BS settled
5.58 ns after P1 fell, and DACP less DACN stood at -0.505 V as P2D rose, against +0.600 V at
the end of P2.

Each flagged period was rerun from the state saved two periods before, for five periods, with
the deck's options, with the setting below, and with a largest step of 50 ps as a reference:

.. list-table:: Reruns from two periods before (typical)
   :header-rows: 1

   * - P1 falls (us)
     - Deck's options
     - Setting below
     - Largest step 50 ps
   * - 287.970
     - sign change, turned low
     - stayed high
     - stopped on a timestep 1 ns after its start
   * - 325.470
     - sign change, stayed low, BS settled in 3.24 ns
     - turned high in 1.35 ns
     - turned high in 1.45 ns
   * - 345.157
     - sign change, stayed low
     - turned high in 1.19 ns
     - turned high in 1.35 ns

With the deck's options these decisions are thus set by the steps rather than by the circuit,
while the setting below agrees with the 50 ps reference in both periods where that ran.

Settings tried
~~~~~~~~~~~~~~

Each setting was run on the 64 periods from 96.875 us at typical, from the same saved state.
The Newton iterations are given because the CPU time scattered by up to 60 % with the load on
the machine, while the iteration counts did not.

.. list-table::
   :header-rows: 1

   * - Setting
     - Sign changes
     - Late
     - Accepted timepoints
     - Rejected timepoints
     - Newton iterations
   * - the deck's options
     - 3
     - 1
     - 4001
     - 523
     - 24460
   * - xtrtol 3
     - 7
     - 0
     - 4905
     - 1187
     - 30908
   * - xtrtol 1
     - stopped on a timestep 1 ns after its start
     -
     -
     -
     -
   * - breakpoints every 0.25 ns from 157 to 160 ns of each period
     - 0
     - 0
     - 6892
     - 314
     - 30609
   * - breakpoints every 0.35 ns from 157.5 to 160.3 ns
     - stopped on a timestep at a breakpoint (112.035 us)
     -
     -
     -
     -
   * - dummy node, 1.2 ns carrier, gated by P1B, 0.2 V width
     - 0
     - 0
     - 4273
     - 785
     - 26267
   * - dummy node, 0.8 ns carrier, gated by VDD and P1B, 0.2 V width
     - 0
     - 0
     - 4324
     - 839
     - 26361
   * - dummy node, 0.8 ns carrier, gated by VDD and P1B, 0.1 V width (proposed)
     - 0
     - 0
     - 4145
     - 666
     - 25199

The sign changes under xtrtol 3 fell in the common-mode fall of decisions far from the trip
point and did not change them. Breakpoints bound the step, but ngspice cuts the step to a tenth
of the gap after each one and restarts at first order, which costs 70 % more timepoints, and the
timestep stops of this deck fall on breakpoints.

The proposed setting adds a node whose only load is 1 pF, driven by a behavioral source that
carries a 0.8 ns sine while VDD is above 95 % of its value, P1B is above VDD/2 and CMPP and CMPN
are within about 0.1 V of each other. The truncation error of that capacitor then holds the step
near 0.1 ns, about one regeneration time constant, for exactly as long as the comparator is
evaluating and unresolved. The source senses its nodes without loading them, so the circuit's
equations are unchanged. A continuation sets the node by .ic like any other, which was run
once from a saved state without error.

.. list-table:: The proposed setting on longer stretches
   :header-rows: 1

   * - Stretch
     - Setting
     - Sign changes
     - Late
     - Accepted timepoints
     - Rejected timepoints
     - Newton iterations
     - CPU (s)
   * - typical, 277.5 to 364.375 us
     - deck's options
     - 4
     - 1
     - 17331
     - 2395
     - 107536
     - 249.0
   * - typical, 277.5 to 364.375 us
     - proposed
     - 0
     - 0
     - 17900
     - 2996
     - 109996
     - 250.8
   * - slow, 10 to 20 us
     - deck's options
     - 0
     - 0
     - 1950
     - 279
     - 12055
     - 35.1
   * - slow, 10 to 20 us
     - proposed
     - 0
     - 0
     - 2304
     - 434
     - 13513
     - 30.4
   * - fast, 10 to 20 us
     - deck's options
     - 0
     - 0
     - 2019
     - 389
     - 11390
     - 22.8
   * - fast, 10 to 20 us
     - proposed
     - 0
     - 0
     - 2029
     - 426
     - 12173
     - 31.4

The cost was measured on the 20 us slice from power-up of the timed slices above (the deck
cut short, ``save all`` and ``option interp`` kept, ``rusage all``), each setting twice,
the runs alternating:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - CPU (s)
     - Accepted timepoints
     - Rejected timepoints
     - Newton iterations
   * - typ
     - deck's options
     - 59.2, 54.0
     - 3952
     - 530
     - 23867
   * - typ
     - proposed
     - 63.4, 55.1
     - 4171
     - 710
     - 25384
   * - slow
     - deck's options
     - 45.3, 49.6
     - 3877
     - 547
     - 24110
   * - slow
     - proposed
     - 59.3, 56.7
     - 4582
     - 851
     - 26900

The slice holds the supply ramp and SETTLE, when the LNA output is near zero and near-trip
decisions are most frequent, so it costs 6 % more Newton iterations at typical and 12 % at slow,
against 2 % on the tone stretch above.

The channel testbench of revision 10e5011 with the proposed lines, cut to 321.5 us and run
outside CI from a copy at typical, took 775.5 CPU seconds in three continuations, that is
2.41 CPU seconds a simulated microsecond against 2.53 for the baseline run. All of its 756
periods after 85 us followed the difference equations within 0.21 mV (0.05 mV rms), and its
near-zero decisions no longer overlap. After a low decision the lowest integrator 2 output that
decided high was 4.81 mV and the highest that decided low 2.43 mV, and after a high decision the
values were -3.37 and -4.91 mV, where the baseline run had decided both ways over 1.5 and
1.1 mV. The trip points inside the channel thus lie below those of the comparator testbench,
whose source is a resistor rather than the integrator's OTA. The gain was not fitted in that run.

Decision time
~~~~~~~~~~~~~

The comparator testbench drives a second comparator and SR latch from clock_gen, whose phases
carry the switches that each phase drives in the modulator, with BS and BSB loaded by the
reference switches. It first searches both trip points to 4 uV, each decision right after a
decision the other way at the real clock period, because a search from the operating point or
at a 20 ns clock period found trip points up to 0.09 mV away at typical. It then decides 10 uV
past either trip point. The decision time runs from P1 falling through VDD/2 to the later of BS
and BSB crossing VDD/2, the worse of the two decisions.
The allowed time runs from the same P1 edge to the first of P2D rising, where integrator 1
connects its reference plates, and the next rising CLK edge, where the decimator samples BS.
The testbench uses the same dummy node, gated by both comparators' clocks, so that the
regeneration is resolved in 0.1 ns steps.

.. list-table:: Comparator testbench (schematic)
   :header-rows: 1

   * - Corner
     - decision_ns
     - allowed_ns
     - decision_margin_ns
     - resolve_ns (10 mV)
     - CPU (s)
   * - slow
     - 2.99
     - 6.60
     - 3.61
     - 1.57
     - 73
   * - typ
     - 1.23
     - 4.49
     - 3.26
     - 0.86
     - 73
   * - fast
     - 0.74
     - 3.32
     - 2.59
     - 0.60
     - 77

The same two decisions at slow with a largest step of 0.1 ns everywhere and no dummy node gave
2.957 ns, against 2.991 ns. resolve_ns, the 10 mV decision on an ideal clock, moved from 1.53 to
1.57 ns at slow with the second pair in the same deck, with or without the dummy node, which is
the scatter of that figure with the timepoints that it shares.
