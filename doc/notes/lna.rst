LNA design notes
================

Design
------

The LNA is a capacitive-feedback stage around ``lna_ota``. Each side has
107 input units and one feedback unit of the ``lna_caps`` array (49.6 fF
each, so 5.31 pF and 49.6 fF). Three balanced ``pseudo_res`` elements in
series sit across each feedback capacitor, and an NMOS ``settle_switch``
shorts each X to its own feedback output while SETTLE is high. The outputs
carry 15 pF to VSS each and 8 pF between them, which set the upper edge near
8 kHz and load the common-mode loop.

``lna_ota`` is a folded cascode with a thick-oxide PMOS input pair
(``sg13_hv_pmos``, 400 um by 0.5 um, bulk on its own tail) at 8 uA per side,
thick-oxide NMOS sinks and cascodes, and continuous-time CMFB by two lv PMOS
pairs that compare the sense pins with VCML. The sense pins are tied to the
outputs in ``spice/lna.sp`` and kept apart in the stability testbench, which
opens the common-mode loop there. The OTA draws about 29 uA, IB_LNA included,
3 uA over its budget, because the pair runs at 8 uA per side for gm at 50 C.

Each ``pseudo_res`` element is two lv PMOS halves (0.4 um by 5 um) with their
sources and well on the midpoint M. A thick-oxide follower copies M to S, a
matched thick-oxide diode brings S back down to T, which equals M, and a lv
PMOS diode 125 times the element half takes G one element gate-source voltage
below T. The chain runs at 1 nA, so the element sees the density of that
diode whatever the signal on M. ``hp_bias`` sinks 5 nA units (12 + code of
them) from a PMOS diode whose gate is PR_BIASP; PR_BIASN is the NMOS diode
fed 1 nA from it. The replica (50 um by 5 um at 1 nA, source and well on
VCML) shows the element gate-source voltage as VCML - VPR.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Ports
   * - lna
     - VDD VSS INP INN OUTP OUTN VCML IB_LNA SETTLE PR_BIASP PR_BIASN
   * - hp_bias
     - VDD VSS IB_HP EN VCML TRIM0 TRIM1 TRIM2 TRIM3 PR_BIASP PR_BIASN
   * - lna_ota
     - VDD VSS INP INN OUTP OUTN SENSEP SENSEN VCML IB
   * - lna_caps
     - INP INN XP XN OUTP OUTN VSS
   * - pseudo_res
     - A B VDD VSS PR_BIASP PR_BIASN
   * - settle_switch
     - A B SETTLE VSS

VCML must be 0.38 V. The input pair needs about 0.59 V of source-gate voltage
at slow and 20 C, and the tail keeps 0.105 V at 1.08 V only with X at 0.38 V.
``hp_bias`` draws 1 nA from VCML through the replica.

Input pair decision
-------------------

The pair device was chosen before the OTA was sized further. An lv pair
(``sg13_lv_pmos``) at 6 uA per side and X at 0.45 V was run at fast (1.32 V,
50 C) for gate current, and the thick-oxide pair at slow (1.08 V, 20 C) for
headroom.

.. list-table:: Pair at 6 uA per side, gate at 0.45 V, drain at 0.2 V
   :header-rows: 1

   * - Device
     - Gate current at fast
     - Source at slow
   * - lv 50 um by 1 um, bulk at VDD
     - 51 pA
     - 0.90 V
   * - lv 50 um by 0.5 um, bulk on source
     - 14 pA
     - 0.85 V
   * - lv 200 um by 0.5 um, bulk on source
     - 16 pA
     - 0.80 V
   * - hv 400 um by 0.5 um, bulk on source
     - 0 (not modelled)
     - 1.04 V

Every lv pair leaks 5 to 70 times a tenth of the element forward current, and
its gate current depends on the drain voltage through the gate-drain
overlap, so it can't be cancelled over the corners. The hv pair was taken,
with VCML lowered from 0.45 V to 0.38 V so that its tail keeps 0.105 V at
slow. The element forward current is 11 pA at typical (three elements per
side raise it threefold over one), and the summed gate and junction leakage
on X is 0.003 of it.

Results
-------

Figures are from the schematic at code 8 unless trimmed. A dash marks a run
whose operating point did not converge (see the operating point below).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - typ
     - fast
     - slow
   * - lna
     - gain_db
     - 39.94
     - 39.80
     - \-
   * - lna
     - f_high_hz
     - 8111
     - 9145
     - \-
   * - lna
     - loop_gain (1 kHz)
     - 7.2
     - 8.1
     - \-
   * - lna
     - loop_gain_dc
     - 19.9
     - 17.6
     - \-
   * - lna
     - load_error_db (switched load against 25 MOhm, 5 kHz)
     - -0.034
     - 0.013
     - \-
   * - lna
     - ig_over_if
     - 0.0034
     - 0.0058
     - \-
   * - trim
     - code, f_low_hz
     - 8, 193 to 217
     - 0, 267 (50 C, 1.32 V)
     - \-
   * - noise
     - irn_uvrms (lna, kT/C)
     - 4.31 (4.22, 0.89)
     - 5.22 (5.14, 0.95)
     - \-
   * - cmrr
     - cmrr_db, worst of 3 samples
     - 63.5
     - \-
     - \-

At fast the untrimmed corner is 349 Hz, 75 % above 200 Hz, and code 0 still
gives 238 Hz at 37 C. The element halves are 0.4 um wide and the level-shift
diode has 10 um fingers, so the two don't track over process as a replica
should. Equal finger widths are the next step.

Design failures
---------------

Gate current of an lv pair
   See the decision above. The thick-oxide pair costs headroom, so VCML is
   0.38 V.

Mirror errors in weak inversion
   The first OTA used lv NMOS mirrors 2 um long at 0.5 uA per square. Drain
   voltage differences of 0.3 V moved their currents by 15 to 45 %, and the
   narrow IB diode against wide fingers added more. The sinks, cascodes,
   diodes and the DAC are now thick-oxide NMOS, 8 um to 10 um long, with
   equal finger widths.

Common-mode error at slow
   With the fixed sinks mirrored from the IB_LNA diode and the tail from the
   PMOS reference, the CMFB had to absorb the NMOS to PMOS ratio and left the
   outputs 9 mV low at slow. The sinks now come from an NMOS diode fed by the
   PMOS reference, and the error is 4 mV at slow.

Low output resistance
   lv NMOS sinks had 3 to 5 uS of output conductance even at 8 um length,
   which held the loaded DC gain near 550. Thick-oxide sinks and an 8 um
   cascode raised it to about 2400.

SETTLE switch leakage
   The transmission gate leaked 0.42 pA into X through the PMOS gate-drain
   overlap, with its gate at VDD. X and the outputs sit near 0.38 V, so a
   single lv NMOS does the job and leaks 0.015 pA. It is its own leaf cell,
   ``settle_switch``, and needs no complement.

Midpoint leakage
   An lv follower on the midpoint leaked 2.3 pA through its gate-drain
   overlap (gate at 0.38 V, drain at VSS). The follower and its matched diode
   are thick-oxide now.

Transient gain point
   The first transient started the tone as a cosine. The step passed the
   high-pass and decayed over a millisecond, which put a ramp into the
   one-period window and read 0.45 dB low. The tone now starts as a sine,
   and the point is taken at 5 kHz over one period from 0.15 ms, which keeps
   the deck within its CPU budget. The switched load reads within 0.04 dB of
   the 25 MOhm used in .ac.

Loop gain at 1 kHz
   An upper edge near 8 kHz set by the output load puts the loop-gain
   crossover there, so the loop gain at 1 kHz is about 7. The figure of 20
   holds only at low frequency, where the loaded gain is about 2400 and the
   feedback factor 1/120 gives 19.9.

Operating point
   Newton needs up to 10^4 iterations at typical, so the decks set
   ``itl1=100000``. At slow the operating point does not converge with
   SETTLE low, and ngspice falls back to its transient operating point; the
   guard then fails the deck, as it must. With SETTLE high it converges,
   which points at the GOhm loop through the pseudo-resistors. The same
   failure hits the stability testbench at typical and the cmrr testbench
   under mismatch at fast, so neither has figures yet. This is open.

Guard under mismatch
   Mismatch moves X by the pair and CMFB offsets, up to 6 mV in 30 samples.
   The cmrr testbench guards X at 20 mV, which still catches a false
   operating point; the lna testbench keeps 5 mV.

Guard test
   With the nodeset of X at 0 V alone, .op still finds X at VCML whenever
   Newton converges, so ``tests/patches/nodeset_x_zero.patch`` also opens
   the pseudo-resistor path to X. The guard then reads hundreds of
   millivolts and the deck fails.
