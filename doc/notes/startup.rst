Start-up design notes
=====================

Testbench
---------

The start-up testbench times every self-biased block in two transients, both from a
discharged state (``uic``) with the references, VCM and IBIAS ramped with the supply. The
command bench ``benches/startup.py`` runs them and measures each with ``benches/settle.py``.

The blocks without a clock (``benches/startup.sp``) are bias_gen, hp_bias and the LNA with
its SETTLE switches, loaded by integrator 1's sampling capacitors in their equivalent form
(50 MOhm between the outputs, because the shorted left plates carry no common mode, and
12.5 fF from each output to VCM) and by the integrator OTAs' bias diodes. SETTLE comes from a
source through 1 kOhm and 20 fF, as the decimator's bridge drives it in the channel, and it
falls exactly when the decimator's sequencer lets it fall, on the 256th rising CLK edge after
rst_n and EN are both high. tests/test_startup.py checks those instants against that rule.
One transient holds two starts, so that codes 0 and 15 cost a single run. It has no clock
edge and took 55 CPU seconds for its 420 us at typical, where the whole channel took 1085 to
1187 CPU seconds before.

.. list-table:: Sequence of the blocks without a clock
   :header-rows: 1

   * - Time (us)
     - Event
   * - 0 to 10
     - VDD, VCM, IBIAS and SETTLE ramp from zero, EN follows VDD, code 0
   * - 10.5
     - rst_n of the decimator is released
   * - 90.3125
     - SETTLE falls, on the 256th rising CLK edge after rst_n rises
   * - 150.3125
     - first valid word, three words after SETTLE falls
   * - 225
     - EN falls, which ends the first start, and SETTLE rises with it
   * - 228
     - TRIM steps from code 0 to code 15 while EN is low
   * - 235
     - EN rises, which begins the second start
   * - 315
     - SETTLE falls
   * - 375
     - first valid word
   * - 420
     - end of the run

The clocked modulator (``benches/startup_modulator.sp``) is bias_gen, clock_gen and the
modulator with its DAC switches, driven from the LNA outputs as they sit while SETTLE is high
(VCM through 1 kOhm), and loaded with the LNA's and hp_bias's bias diodes. It runs 80 us
under the channel deck's integration and continues after a 'timestep too small' stop as the
channel bench does (simulation time notes, Continuation after a stop). It took 74 CPU seconds
at typical without a stop.

The offset run stops after the first start of the blocks without a clock.

.. list-table:: Probed nodes
   :header-rows: 1

   * - Column
     - Node
   * - xp, xn
     - ``xlna.xp``, ``xlna.xn``
   * - lsp, lsn
     - ``xlna.lsp``, ``xlna.lsn``
   * - pr_biasp, pr_biasn
     - ``pr_biasp``, ``pr_biasn``
   * - g_rp1 to g_rn5
     - gate G of each element, ``xlna.xrp1.g`` to ``xlna.xrn5.g``
   * - lna_cm, lna_dm
     - mean and difference of ``outp`` and ``outn``
   * - ib_lna, ib_hp, ib_int1, ib_int2
     - bias outputs of ``bias_gen``, in both transients
   * - settle_level
     - SETTLE
   * - int1_cm, int2_cm
     - output common mode of each integrator, in the clocked run

Settling measure
----------------

Every node is sampled once a clock period, at the rising clock edge, so the
switching ripple is left out. For each start, the final value of a node is
its mean over the last 20 us of that start. The value counts as final only if
the node drifts by less than the 10 mV band over that window, taken from a
least-squares slope. A node that still drifts fails the bench, whatever its
settling time. Otherwise its settling time is the last sample outside the band
around the final value, counted from the start of the supply ramp or from EN
rising. The integrator common modes are judged on their mean over 64 clock
periods (one word), because their value at the clock edge moves by 10 to 20 mV
from clock to clock with the bitstream. Without that mean, the code-15 start
at fast failed with a least-squares drift of 15.6 mV over its last 20 us
while the common mode only scattered about a constant level, and the
code-0 figure at slow fell anywhere from 193 to 225 us from one run to the
next. The bench prints one figure a node and a start
(``startup.code0_pr_biasn_us`` for example, and ``startup.clocked_int1_cm_us``
for the clocked run) and ``startup.settle_us`` as the worst of them.

The differential LNA output must stay within 5 mV from 10 us after each start
until SETTLE falls, so that a positive loop through the SETTLE switches
(a string from XP to LSP instead of LSN) fails the bench. The first 10 us are
left out because the OTA is not biased during the supply ramp. At the first
valid word, three words (60 us) after SETTLE falls, the differential output
must be within the band of its value when SETTLE fell. That value is its true final value, because the circuit with
SETTLE closed has the same DC solution as the open one, and the corner's time
constant is far too long for a window at the end of the run to reach it.

Offset run
----------

At the slow corner the bench repeats the first start with a three-sigma
input offset on one device of the input pair (an ``alter`` of its ``delvto``
before the transient). The offset is three times the root sum of squares of
the threshold sigma of both pair devices and every NMOS on the pair's drains,
each from the kit's Pelgrom coefficient over the square root of its area.
Every device is referred to the input with a gm ratio of one, which bounds
the loads for a pair in weak inversion. Slow is the corner where the
input pair has the least tail headroom. The offset run is judged like the
others, and its figures carry the prefix ``offset_``.

Results
-------

The figures below are from the split bench, the blocks without a clock in one transient and
the clocked modulator in a run of its own (``signoff sim signoff/channel.toml startup --corner
CORNER`` on revision 4906852, extracted LNA leaves). Times count from the start of the supply
ramp for code 0 and for the clocked run, and from EN rising for code 15.

.. list-table:: Start-up bench, split into the blocks without a clock and the clocked modulator
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - CPU seconds, blocks and clocked run
     - 48, 79
     - 41, 74
     - 62, 67
   * - PR_BIASN in the band, code 0 and code 15
     - 18.4 us, 4.4 us
     - 22.2 us, 5.0 us
     - 14.7 us, 3.8 us
   * - element gates G, code 0
     - 108.1 to 153.1 us
     - 101.9 to 145.6 us
     - 111.9 to 155.6 us
   * - element gates G, code 15
     - 88.1 to 109.1 us
     - 85.3 to 105.6 us
     - 90.3 to 111.3 us
   * - integrator common modes (mean over 64 clocks), clocked run
     - 26.9 us, 28.8 us
     - 27.5 us, 28.8 us
     - 28.8 us, 27.2 us
   * - largest differential output while SETTLE is high, code 0
     - 0.84 mV
     - 0.72 mV
     - 0.16 mV
   * - differential output at the first valid word, from its final value, code 0
     - 0.102 mV
     - 0.067 mV
     - 0.158 mV
   * - startup.settle_us (500 us or less)
     - 153.1 us
     - 145.6 us
     - 155.6 us

The element gates give the same times as in the whole channel (the table that follows), so
the clock and the modulator do not take part in their start. The integrator common modes now
start from a discharged modulator rather than from one whose LNA outputs had already settled,
and settle within 29 us. The offset run at slow (``make startup-offset``, 1.57 mV, same
revision) holds the differential output within 2.93 mV while SETTLE is high, is 0.11 mV from
its settled value at the first valid word and settles by 145.6 us, in 16 CPU seconds.

The whole channel before the split gave these figures (start-up bench in the CI run of
revision 890fa90, extracted LNA leaves).

In that design each element midpoint is held at its follower while SETTLE
is high (Design failures, Element gates not settled at code 0), with five
elements a string, all ten element gates probed, and a 420 us run whose
code-15 start lasts 185 us.

.. list-table:: Start-up bench on the whole channel, revision 890fa90
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - CPU seconds, continuations
     - 1187, 3
     - 1085, 2
     - 1131, 0
   * - PR_BIASN in the band, code 0 and code 15
     - 18.4 us, 4.4 us
     - 22.2 us, 5.0 us
     - 14.7 us, 3.8 us
   * - element gates G, code 0
     - 108.1 to 153.1 us
     - 101.9 to 145.6 us
     - 112.2 to 155.6 us
   * - element gates G, code 15
     - 88.1 to 109.1 us
     - 85.3 to 105.6 us
     - 90.3 to 111.3 us
   * - integrator common modes (mean over 64 clocks), code 0 and code 15
     - 28.8 us, 69.1 us
     - 28.8 us, 19.7 us
     - 170.9 us, 96.3 us
   * - SETTLE falls, first valid word (code 0)
     - 90.3 us, 150.5 us
     - 90.3 us, 150.5 us
     - 90.3 us, 150.5 us
   * - largest differential output while SETTLE is high, code 0
     - 0.86 mV
     - 0.76 mV
     - 1.05 mV
   * - differential output at the first valid word, from its final value, code 0
     - 0.182 mV
     - 0.044 mV
     - 0.195 mV
   * - startup.settle_us (500 us or less)
     - 153.1 us
     - 145.6 us
     - 170.9 us

The offset run at slow (``make startup-offset``, 1.57 mV, same revision)
holds the differential output within 2.94 mV while SETTLE is high, gives
its first valid word 0.06 mV from the settled value and settles by
145.6 us (revision 15e4ae9 with the 420 us run, extracted LNA leaves).

The tables that follow are from earlier designs, in which the element
gates did not settle at code 0.


Every figure below is from the schematic netlists of the level-shifted LNA
and the rest of the channel. Times count from the start of the supply ramp
for code 0 and from EN rising for code 15.

The bench now runs damped trapezoidal integration at reltol 1e-3 and
continues after each 'timestep too small' stop from the saved state two clock
periods earlier, as the channel bench does (simulation time notes,
Continuation after a stop). With it every corner reaches the end of the
310 us (``signoff sim signoff/channel.toml startup --corner CORNER``):

.. list-table:: Start-up bench with continuation
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - continuations, CPU seconds
     - 2, 552
     - 0, 507
     - 1, 548
   * - PR_BIASN in the band, code 0
     - 12.8 us
     - 15.0 us
     - 10.3 us
   * - X in the band, code 0 and code 15
     - 21.3 us, 10.0 us
     - 20.9 us, 9.1 us
     - 20.6 us, 10.6 us
   * - element gates G, code 0
     - not settled, 36 to 46 mV over the last 20 us
     - not settled, 57 to 61 mV over the last 20 us
     - 63.4 to 66.6 us
   * - element gates G, code 15
     - 20.3 to 23.1 us
     - 18.4 to 20.0 us
     - 11.9 to 12.5 us
   * - integrator common modes, code 0
     - 152.5 us
     - 150.0 us
     - not settled, 19 to 20 mV over the last 20 us
   * - SETTLE falls, first valid word (code 0)
     - 90.3 us, 150.5 us
     - 90.3 us, 150.5 us
     - 90.3 us, 150.5 us
   * - largest differential output while SETTLE is high, code 0
     - 0.056 mV
     - 0.093 mV
     - 0.039 mV
   * - differential output at the first valid word, from its final value, code 0
     - 0.127 mV
     - 0.019 mV
     - 0.136 mV

The startup row stays open: the element gates at code 0 miss the 30 us of
DR-14 at every corner, and at fast the integrators' common modes still move
at the end of the first start. The tables below are the earlier runs under
the configuration's gear integration at reltol 1e-4, with the same figures
within a few tenths of a microsecond where both have them.

.. list-table:: Typical corner, configuration's options, 20 ns cap (3435 CPU seconds)
   :header-rows: 1

   * - Figure
     - Code 0
     - Code 15
   * - PR_BIASP, PR_BIASN in the band
     - 11.6 us, 12.8 us
     - 2.5 us, 3.1 us
   * - X and LS in the band
     - 21.3 us
     - 10.0 us
   * - element gates G in the band
     - not settled, 36 to 46 mV over the last 20 us
     - 20.3 to 23.1 us
   * - LNA output common mode in the band
     - 21.3 us
     - 9.7 us
   * - integrator 1 and 2 common modes in the band
     - 10.9 us, 10.6 us
     - 1.6 us, 0.3 us
   * - bias_gen outputs in the band
     - 7.8 to 9.1 us
     - 0 to 1.3 us
   * - SETTLE falls, first valid word
     - 90.3 us, 150.5 us
     - 80.0 us, 140.2 us
   * - largest differential output while SETTLE is high
     - 0.076 mV
     - 0.001 mV
   * - differential output at the first valid word, from its final value
     - 0.054 mV
     - 0.132 mV

The run went through all 310 us without a stop. The second start begins
from the state that 10 us of EN low leaves, not from a discharged one, so
its element gates start close to their final values.

.. list-table:: Slow corner, first start (code 0), 20 ns cap, reltol of 1e-3
   :header-rows: 1

   * - Figure
     - Value
   * - PR_BIASP, PR_BIASN in the band
     - 13.1 us, 15.0 us
   * - X, LS and LNA output common mode in the band
     - 20.9 us, 20.6 us, 20.6 us
   * - bias_gen outputs in the band
     - 7.8 to 9.4 us
   * - element gates G
     - not settled, falling by 57 to 61 mV over the last 20 us
   * - integrator 1 common mode
     - not settled, 11 mV over the last 20 us
   * - integrator 2 common mode in the band
     - 151.3 us
   * - SETTLE falls, first valid word
     - 90.3 us, 150.5 us
   * - largest differential output while SETTLE is high
     - 0.09 mV
   * - differential output at the first valid word, from its final value
     - 0.015 mV

This run stopped with 'timestep too small' at 231.7 us, in the second start,
so code 15 has no figure at slow, and the offset run with reltol of 1e-3
stopped at 6.8 us. The transient took about 1230 CPU seconds for 231.7 us.

Each element gate G sits one diode drop below its level shift, and the
diode (30 um by 2 um, 100 fingers) and both element gates are discharged by
the nanoampere sink alone, so G falls by 2 to 3 mV/us at code 0 and is
still far from its final value 65 us after SETTLE falls. The bias node
itself settles within 15 us. The gates miss the hp_bias target (every bias
node within 10 mV 30 us after EN at code 0), and the elements are not yet
at their final conductance when SETTLE falls.

Simulation time
---------------

Each start must run through the 80 us SETTLE period and the three words
that follow it, so one run holds about 300 us of the clocked channel, and
EN is held low for 10 us only, while the clocks are stopped. The budget of
5 CPU minutes a run would need about 1 CPU second a simulated microsecond.

.. list-table:: Cost of the start-up transient (schematic, one thread)
   :header-rows: 1

   * - Run
     - Simulated
     - CPU
   * - old LNA, typical, step limited by the clock period
     - 124.7 us, then stopped
     - about 1320 s (10.6 s/us)
   * - old LNA, slow, step limited by the clock period
     - 67.5 us, then stopped
     - 622 s (9.2 s/us)
   * - level-shifted LNA, slow, 20 ns cap, reltol of 1e-3
     - 231.7 us, then stopped
     - about 1230 s (5.3 s/us)
   * - level-shifted LNA, typical, 20 ns cap
     - 310 us
     - 3435 s (11.1 s/us)

The fast run with the configuration's options reached its first valid word
(150.5 us) after about 33 CPU minutes and was stopped at 50 CPU minutes, and
the offset run at slow had not reached its first valid word after 24 CPU
minutes, so neither has figures yet. With continuation and the cheaper
integration one run takes 507 to 552 CPU seconds at the three corners, and
the bench's run limit is 30 minutes.

Design failures
---------------

Element gates not settled at code 0
   During the supply ramp the midpoint M of every pseudo-resistor element
   rose to about 0.8 V, well above X and LS (0.35 V). M is held only by the
   element's own forward current of a few pA, and the gate capacitance of
   its follower M3 couples it to S, which the 2 nA source pulls towards VDD
   before the bias settles. The follower, the replica and the element gates
   copy M, so G started near 0.6 V against its final 0.18 to 0.28 V, and the
   whole chain fell back at the element's time constant, 100 us or more.
   The fix was found in three attempts, each run first on a string of three
   elements between ideal X and LS levels at code 0 (schematic pseudo_res,
   typical and slow) and then in the start-up bench.

   1. A longer code-0 start (155 us, then 225 us). The gates settled at 166
      to 173 us at slow with the schematic leaves, but with the drawn leaves
      and the thick-oxide trim switches of hp_bias they still moved 26 to
      35 mV over the last 20 us at typical and slow (start-up bench in the
      CI run of revision e1103fd), so the row was missed.
   2. The gates pulled to VSS while SETTLE is high, so that the replica
      diode pulls them up with an exponential current. On the string bench
      M followed G through the element's gate capacitance when SETTLE fell,
      and G overshot to 0.67 V at typical and 0.41 V at slow, worse than
      before. Not taken.
   3. M held at its string's follower output (LS) by a thick-oxide switch
      while SETTLE is high (the string bench is a deck run by hand and not
      committed). M then has its final level during SETTLE, and
      the gates settle at the replica's own rate within 30 to 40 us of the
      supply ramp. When SETTLE falls, the switch's charge moves M by about
      35 mV, which the element restores within 30 us. In the start-up bench
      with the hold switch alone (three elements, the replica at the
      element's density, a working tree before revision faec1e1) the element
      gates settle at 111.6 to 133.8 us at slow and the row is met with
      193.4 us at slow and 206.3 us at typical, in both cases set by the
      integrator common modes (extracted LNA leaves). This fix is kept, and
      the figures of the current design are in Results.

   The element gates at code 0 still miss the 30 us after EN of the hp_bias
   target, because the switch's charge moves them again when SETTLE falls.

Comment lines refused in the word file
   Once the decimator's wrapper wrote the SETTLE fall and the replay count
   into words.txt as lines starting with '#', the word reader of
   benches/settle.py took them as garbled words and failed the bench. It
   now skips comment lines, as benches/words.py does; a word line that is
   garbled still fails.

Settled while still ramping
   The first measure took each node's final value as its mean over the last
   5 us and never asked whether the node had stopped moving. At fast,
   PR_BIASN rose at 1 mV/us from 20 us to the end of the run and still
   counted as settled. The measure now requires the drift over the last
   20 us to stay below the band, and the tests include that ramp.

Timestep too small during the supply ramp
   At slow with reltol of 1e-3 (the old LNA, start-up bench), ngspice took
   steps of 31 ns while the comparator resolved slowly at VDD of 0.8 V, then
   failed every retry down to the minimum step at 7.45 us (cause unrecorded
   with the decimator co-simulated, trouble with node refp without it). An
   8 us transient reproduces it in 25 CPU seconds. A step cap of 20 ns
   removes that stop at the same cost (24 CPU seconds for the 8 us), and a
   cap of 1 ns removes it at 3.5 times the cost, so the deck caps the step
   at 20 ns. The cap is not enough at reltol of 1e-3, because the offset run
   at slow with the level-shifted LNA still stopped at 6.8 us. The runs with
   the configuration's reltol of 1e-4 passed the ramp at typical and slow.

Timestep too small at a clock edge
   The runs with the step limited only by the clock period (old LNA,
   start-up bench) stopped exactly at the start of a rising clock edge: at
   67.5 us at slow (216 periods) and at 124.69 us at typical (399 periods),
   and at 122.5 us at typical with reltol of 1e-3. In each case the circuit
   was quiet, the steps before the edge had grown to 8 to 47 ns, and every
   step after the edge failed, from 0.1 ns down to delmin/8 (3.9e-19 s),
   with the cause unrecorded. The stop does not come from the Newton
   iteration limit, because itl4=100 gave the same iteration count and the
   same stop, nor from breakpoints too close together, because minbreak=1p
   gave the same run to the last timepoint. With the 20 ns cap and the
   configuration's options the typical run went through all 310 us, but
   with the cap and reltol of 1e-3 the slow run stopped at 231.72 us, 2.5 ns
   after a falling clock edge began. The cause is not found yet.

Two valid words 36 ps apart
   The slow run logged two valid words at 150470.262 ns and 150470.298 ns,
   with sums of 131052 and 131068, at a falling clock edge. d_cosim cannot
   abandon a timestep, so a step rejected after the clock crossed the
   bridge threshold hands the decimator a second pair of edges, which is the
   likely cause. The measure takes the first word after SETTLE falls, but a
   decimator that counts an extra clock also shortens its SETTLE period.
