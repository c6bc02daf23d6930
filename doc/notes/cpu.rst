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

Options of the channel deck
---------------------------

Until the stops are understood the channel deck keeps the configuration's options (gear,
reltol 1e-4), which ran the first LNA to the end, and sets only ``xtrtol=7``, because XSPICE lowers trtol from 7 to 1 as soon as a
co-simulated device is present. These are the options under which the first whole run
reached its end (480 us at typical in 39 CPU minutes, 4.9 CPU seconds a microsecond). At that
rate the 541.5 us run takes about 45 CPU minutes at typical and more at slow, against 20 in
the budget, so the bench's run limit is 75 minutes.
