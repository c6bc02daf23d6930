clock_gen design notes
======================

Non-overlap set by the wrong edge
---------------------------------

The first cut used the same delay stage (4 um series devices, 14 fF) for the
non-overlap and for the delayed phases. The non-overlap was only 1.45 ns at
the typical corner, because the edge that releases the other phase is pulled
by the stronger NMOS side of the starved stage, while the P1D lag comes from
its PMOS side. With 8 um series devices and a 4 um capacitor it reached only
2.13 ns at the fast corner. The non-overlap stage was then given 8 um series
devices and a 5 um capacitor (38 fF), which gave 3.4 ns at fast and 8.3 ns at
slow.

Simulation cost of the starved stages
-------------------------------------

The cell with current-starved delay stages and MIM capacitor loads (72
devices) was too expensive to simulate. With each output loaded by 10
switches and 10 fF, a 5 us transient of the cell alone (16 clock cycles,
schematic netlist, slow corner) took 6079 accepted timepoints and 35822 Newton
iterations, so the 480 us run of the whole channel could not fit its 20
CPU-minute budget. Every starved stage turned an edge into a slow ramp that
drove a minimum-length inverter, and the timestep control resolved each ramp
and the sharp edge that ended it one after the other, with about ten such
events in series per half cycle.

The cell was redrawn with 30 devices and no capacitors. A cross-coupled pair
of three-input NAND gates (CLK or its complement, EN and the other phase's
delayed complement) drives the B outputs directly, and the feedback input of
each gate is a 4 um long NMOS at the top of the stack, so the non-overlap
includes the drivers. One inverter per phase with a 7 um long NMOS delays only
the falling edge of the delayed phase. Each delay is now a single ramp into
one gate, and the phase edges need no other slow node.

The same 5 us transient now takes 3720 accepted timepoints and 20237 Newton
iterations at the slow corner. The remaining cost is set by the three groups
of edges that the non-overlap and the delayed phases require in every half
cycle. A cell of plain inverters with no delays takes 1740 timepoints on the
same testbench.

.. list-table:: Schematic simulation of the redrawn cell
   :header-rows: 1

   * - Corner
     - Non-overlap (ns)
     - Delayed fall (ns)
     - Supply current (uA)
   * - slow
     - 4.02
     - 2.73
     - 0.74
   * - typ
     - 3.11
     - 1.90
     - 0.92
   * - fast
     - 2.74
     - 1.49
     - 1.32

Delay nodes pushed above VDD
----------------------------

In the whole channel the transient stopped with 'timestep too small' on the falling CLK edge,
2.5 ns into the period at slow and within the first nanosecond at typical. In every stop
that was saved the delay node late1 stood above VDD: 1.41 V against 1.2 V at typical (no
decimator, gear) and 1.56 V against 1.08 V at slow (trap, xmu 0.3). When P1B rises, MP3
turns off and the gate of the 7 um long MN3 couples the edge into late1, which carried only
the gates of MN4 and MP4, about 3 fF. The node rose until the drain junction of MP3 to its
well turned on, and the kit's models, which have no voltage limiting, gave Newton no
solution at any step size. late2 takes the same kick from P2B through MN8.

Each delay node now carries a 3 um by 3 um cap_cmim (about 14 fF) to VSS, and MN3 and MN8
were shortened to 2 um, so the delay is kept while the coupling falls by more than an
order of magnitude. The clock_gen testbench prints the overshoot of either delay node above
VDD, which was 492 mV at typical, 516 mV at slow and 471 mV at fast before the change
(clock_gen testbench, schematic).

.. list-table:: Schematic simulation of the cell with the delay node capacitors
   :header-rows: 1

   * - Corner
     - Non-overlap (ns)
     - Delayed fall (ns)
     - Supply current (uA)
     - Delay node above VDD (mV)
   * - slow
     - 3.30
     - 2.79
     - 0.76
     - 29
   * - typ
     - 2.46
     - 1.78
     - 0.92
     - 40
   * - fast
     - 2.05
     - 1.28
     - 1.24
     - 50

The non-overlap at fast is 2.05 ns against the 2 ns target, so there is little margin left.
