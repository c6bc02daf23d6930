Start-up design notes
=====================

Testbench
---------

The start-up testbench simulates the whole channel on transistors from a
discharged state, with the decimator co-simulated in d_cosim. The deck is
``benches/startup.sp`` and the command bench ``benches/startup.py`` runs it,
adds the offset run at the slow corner and measures both with
``benches/settle.py``. One transient holds two starts, so that codes 0 and 15
cost a single run. Every capacitor starts discharged (``uic``), and the
references, VCM and IBIAS ramp with the supply.

.. list-table:: Sequence of the run
   :header-rows: 1

   * - Time (us)
     - Event
   * - 0 to 10
     - VDD, VREFP, VREFN, VCM and IBIAS ramp from zero, EN follows VDD, code 0
   * - 10.5
     - rst_n of the decimator is released
   * - 90.7
     - SETTLE falls, 256 clocks later
   * - 150.7
     - first valid word, three words after SETTLE falls
   * - 155
     - EN falls, which ends the first start
   * - 158
     - TRIM steps from code 0 to code 15 while EN is low
   * - 165
     - EN rises, which begins the second start
   * - 245
     - SETTLE falls
   * - 305
     - first valid word
   * - 310
     - end of the run

The offset run stops at 155 us, after its first start.

.. list-table:: Probed nodes
   :header-rows: 1

   * - Column
     - Node
   * - xp, xn
     - ``xchan.xlna.xp``, ``xchan.xlna.xn``
   * - lsp, lsn
     - ``xchan.xlna.lsp``, ``xchan.xlna.lsn``
   * - pr_biasp, pr_biasn
     - ``xchan.pr_biasp``, ``xchan.pr_biasn``
   * - g_rp1 to g_rn3
     - gate G of each element, ``xchan.xlna.xrp1.g`` to ``xchan.xlna.xrn3.g``
   * - lna_cm, lna_dm
     - mean and difference of ``xchan.outp`` and ``xchan.outn``
   * - int1_cm, int2_cm
     - output common mode of each integrator
   * - ib_lna, ib_hp, ib_int1, ib_int2
     - bias outputs of ``bias_gen``
   * - settle_level
     - SETTLE, from the decimator

Settling measure
----------------

Every node is sampled once a clock period, at the rising clock edge, so the
switching ripple is left out. For each start, the final value of a node is
its mean over the last 20 us of that start. The value counts as final only if
the node drifts by less than the 10 mV band over that window, taken from a
least-squares slope. A node that still drifts fails the bench, whatever its
settling time. Otherwise its settling time is the last sample outside the band
around the final value, counted from the start of the supply ramp or from EN
rising. The bench prints one figure a node and a start
(``startup.code0_pr_biasn_us`` for example) and ``startup.settle_us`` as the
worst of them.

The differential LNA output must stay within 5 mV from 10 us after each start
until SETTLE falls, so that a positive loop through the SETTLE switches
(a string from XP to LSP instead of LSN) fails the bench. The first 10 us are
left out because the OTA is not biased during the supply ramp. At the first
valid word the differential output must be within the band of its value when
SETTLE fell. That value is its true final value, because the circuit with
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
