Simulation time of the whole channel
====================================

A 20 us slice of the whole channel (benches/channel.sp cut short, schematic netlists of the first cut, slow corner, gear with reltol of 1e-4) took 341 CPU seconds. At that rate the 480 us tone run would take more than two CPU hours, against 20 CPU minutes in the budget.

Runs of 5 us at slow, with `rusage all`, showed where the time went:

.. list-table::
   :header-rows: 1

   * - Deck
     - Accepted timepoints
     - Newton iterations
     - Equations
   * - whole channel
     - 8610
     - 44105
     - 1639
   * - clock_gen and bias_gen alone
     - 4832
     - 28881
     - 331
   * - clock_gen, bias_gen and modulator
     - 4282
     - 29055
     - 820
   * - bias_gen, hp_bias and lna alone
     - 684
     - 2270
     - 904

Two causes were found. XSPICE lowers trtol from 7 to 1 as soon as a co-simulated device is present, which made the truncation-error control seven times stricter than in the block benches. The channel deck now sets `xtrtol=7`, which halved the timepoints (4317 in the same 5 us). The clock generator set the step count on its own, because its current-starved delay stages with capacitor loads produced slow ramps that the next gate crossed in many small steps. The cell was redrawn with fewer stages and long-channel inverters.

Trapezoidal integration and reltol of 1e-3 cut the timepoints further but stopped with 'timestep too small' within 10 us, so gear with reltol of 1e-4 stays.

With both changes the 480 us tone run at typical took 39 CPU minutes (channel bench, schematic), still about twice the budget. The bench's run limit is 80 minutes until the channel is made cheaper to simulate.
