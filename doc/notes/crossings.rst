Crossings of the ranges
=======================

The sign-off corners pair the slow process with the low supply and 20 C and
the fast process with the high supply and 50 C, and in both the MIM
capacitors follow the transistors. The crossings below add the fast
process at the low supply, and each process with the opposite capacitor
corner. Each block's shortest bench is run once at each of them by
``make crossings``, which is kept out of ``all``, ``test`` and ``check`` and
so out of CI.

Corners
-------

The corners are defined in ``crossings/crossings.toml``, which includes the
channel's sign-off configuration and adds three corners and the short decks
of the blocks that the channel's own benches reach only inside the whole
channel. Slow and cold is the sign-off corner ``slow`` itself.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - res, cap, hbt
   * - slow and cold
     - slow
     - ss
     - 1.08
     - 20
     - wcs, wcs, wcs
   * - fast and hot at low supply
     - fast_low_vdd
     - ff
     - 1.08
     - 50
     - bcs, bcs, bcs
   * - slow transistors, fast passives
     - slow_mos_fast_rc
     - ss
     - 1.2
     - 37
     - bcs, bcs, wcs
   * - fast transistors, slow passives
     - fast_mos_slow_rc
     - ff
     - 1.2
     - 37
     - wcs, wcs, bcs

The two passive crossings are run at 1.2 V and 37 C, where the trim code is
chosen, so their trim check runs at the search's own supply and
temperature and the process shift is seen apart from supply and
temperature. The channel contains no resistor and no HBT, so the passives
are the MIM capacitors alone, and res and hbt move no figure. The hbt
setting follows the MOS process.

Running
-------

``make crossings`` builds the netlists and layouts, empties
``build/crossings`` and runs, two at a time,

``signoff sim crossings/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/CORNER/BENCH``

for every bench and crossing, with one ngspice thread a run. The output
of each run, with its exit status on the last line, is written to
``build/crossings/CORNER/BENCH.log``. The target fails and lists the runs
that failed once all of them have ended. The hp_corner row sweeps supply
and temperature at each corner, so the trim run is given the crossing's
own with ``--at vdd=... --at temp=...``. The cmrr row draws its 30
fixed-seed mismatch samples at each crossing, and the worst is given.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
   * - LNA gain, upper edge and loaded loop gain
     - lna
   * - high-pass corner (pseudo_res, hp_bias)
     - trim
   * - LNA common-mode rejection
     - cmrr
   * - LNA and integrator loops (lna_ota, int_ota)
     - stability
   * - bias_gen
     - bias_gen
   * - clock_gen
     - clock_gen
   * - comparator with sr_latch
     - comparator
   * - pseudo_res element
     - pseudo_res_r
   * - lna_caps
     - caps_ratio
   * - settle_switch
     - settle_leak

The whole-channel and start-up transients (channel, startup and
startup_offset) are left out because they are long. The LNA's noise,
lna_thd, lna_margin and bias_settle benches and the modulator deck are left
out as well, because shorter benches above reach the same blocks.

The crossings configuration includes the channel's sign-off configuration,
so the six drawn LNA leaves are simulated from their extracted netlists
(capacitance only) and the other cells from their schematics. The limits
are those of the specification's rows and of the project's own rows, named
in each table. The tables after the first one come from earlier revisions,
when every LNA leaf but lna_caps and settle_switch was a schematic.

Results
-------

The first run below is ``make crossing-logs`` with five jobs on revision
15e4ae9 (held midpoints, replica at three times the element's density,
stacked sink, five elements a string), in which every one of the 40 runs
ended with exit status 0 and every row holds at every crossing.

.. list-table:: All crossings, revision 15e4ae9 (LNA leaves extracted)
   :header-rows: 1

   * - Bench
     - Figure
     - slow
     - fast_low_vdd
     - slow_mos_fast_rc
     - fast_mos_slow_rc
   * - lna
     - gain_db (39 to 41, lna_gain)
     - 40.55
     - 40.59
     - 40.61
     - 40.55
   * - lna
     - f_high_hz (5300 or more, lna_f_high)
     - 6679
     - 7511
     - 7547
     - 6773
   * - lna
     - x_guard_mv, loop_gain_dc, loop_gain (1 kHz)
     - 1.26, 30.1, 6.51
     - 2.56, 27.6, 7.32
     - 1.25, 29.0, 7.41
     - 3.79, 30.8, 6.59
   * - trim
     - untrimmed_hz, code, f_low_hz (100 to 400, hp_corner)
     - 173.2, 11, 203.8
     - 237.9, 5, 203.4
     - 211.4, 7, 201.4
     - 194.8, 9, 203.8
   * - cmrr
     - cmrr_db, worst of 30 (50 or more, cmrr)
     - 62.55
     - 62.41
     - 62.31
     - 63.85
   * - stability
     - lna_pm, lna_cm_pm (60, 45 or more)
     - 91.7, 87.5
     - 91.9, 86.8
     - 92.1, 86.8
     - 91.5, 87.3
   * - stability
     - int_pm, int_cm_pm (60, 45 or more)
     - 78.9, 71.7
     - 96.2, 84.0
     - 93.1, 79.7
     - 95.6, 83.3
   * - stability
     - settle_pm (45 to 180, settle_pm)
     - 49.3
     - 47.3
     - 48.3
     - 49.8
   * - bias_gen
     - ib_lna_ua, ib_hp_ua, idd_ua
     - 0.999, 0.1001, 4.08
     - 1.035, 0.1036, 4.22
     - 1.005, 0.1006, 4.10
     - 1.038, 0.1040, 4.23
   * - clock_gen
     - nonoverlap_ns, delay_ns
     - 3.30, 2.79
     - 2.55, 1.64
     - 2.87, 2.10
     - 2.16, 1.54
   * - comparator
     - resolve_ns
     - 1.53
     - 0.61
     - 1.28
     - 0.59
   * - pseudo_res_r
     - string_gohm (8 to 32, string_resistance)
     - 14.14
     - 13.83
     - 14.91
     - 13.76
   * - caps_ratio
     - ratio
     - 107.03
     - 107.03 to 107.04
     - 107.03 to 107.04
     - 107.03
   * - settle_leak
     - leak_a_pa, leak_b_pa
     - 0.0017, 0.0015
     - 0.047, 0.039
     - 0.0023, 0.0021
     - 0.040, 0.035

The next run is ``make crossings`` on revision 2c17aed,
with 40 runs in 9 min 54 s of wall time and 18 CPU minutes. A dash marks a
figure that the run did not give. Its cmrr figures come from the first
drawing of lna_caps, and Failures gives the cmrr runs on the balanced one.

.. list-table:: Slow and cold (``--corner slow``, ss, 1.08 V, 20 C, wcs)
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Limit (row)
   * - lna
     - gain_db
     - 40.30
     - 39 to 41 dB (lna_gain)
   * - lna
     - f_high_hz
     - 6827
     - 5300 Hz or more (lna_f_high)
   * - lna
     - loop_gain (1 kHz), loop_gain_dc
     - 6.43, 29.6
     -
   * - lna
     - x_guard_mv
     - 1.13
     - 5 mV or less (bench)
   * - trim
     - untrimmed_hz, code
     - 149.7, 15
     -
   * - trim
     - f_low_hz
     - 203.0
     - 100 to 400 Hz (hp_corner)
   * - stability
     - lna_pm_deg
     - 90.9
     - 60 deg or more (lna_pm)
   * - stability
     - lna_cm_pm_deg
     - 87.5
     - 45 deg or more (lna_cm_pm)
   * - stability
     - settle_pm_deg
     - 48.8
     - 45 deg or more (settle_pm)
   * - stability
     - int_pm_deg
     - 78.9
     - 60 deg or more (integrator_pm)
   * - stability
     - int_cm_pm_deg
     - 71.7
     - 45 deg or more (integrator_cm_pm)
   * - cmrr
     - cmrr_db, worst of 30 samples
     - **47.08** (47.08 to 48.62)
     - 50 dB or more (cmrr)
   * - bias_gen
     - ib_lna_ua, ib_hp_ua
     - 0.999, 0.1001
     -
   * - bias_gen
     - idd_ua, startup_us, disabled_ib_lna_na
     - 4.08, 6.35, 0.024
     -
   * - clock_gen
     - nonoverlap_ns, delay_ns
     - 3.30, 2.79
     -
   * - clock_gen
     - idd_ua, late_overshoot_mv
     - 0.763, 29.1
     -
   * - comparator
     - resolve_ns
     - 1.53
     -
   * - pseudo_res_r
     - string_gohm
     - 16.2
     - 8 to 32 GOhm (string_resistance, pseudo_res configuration)
   * - caps_ratio
     - ratio, both sides
     - 107.00, 107.05
     - 100 to 110 (cin_cf_ratio, lna_caps configuration)
   * - settle_leak
     - leak_a_pa
     - 0.0017
     - 0.1 pA or less at 50 C (settle_leakage, settle_switch configuration)

.. list-table:: Fast and hot at low supply (``--corner fast_low_vdd``, ff, 1.08 V, 50 C, bcs)
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Limit (row)
   * - lna
     - gain_db
     - 40.29
     - 39 to 41 dB (lna_gain)
   * - lna
     - f_high_hz
     - 7836
     - 5300 Hz or more (lna_f_high)
   * - lna
     - loop_gain (1 kHz), loop_gain_dc
     - 7.47, 27.1
     -
   * - lna
     - x_guard_mv
     - 2.25
     - 5 mV or less (bench)
   * - trim
     - untrimmed_hz, code
     - 274.7, 0
     -
   * - trim
     - f_low_hz
     - 276.7
     - 100 to 400 Hz (hp_corner)
   * - stability
     - lna_pm_deg
     - 89.6
     - 60 deg or more (lna_pm)
   * - stability
     - lna_cm_pm_deg
     - 86.8
     - 45 deg or more (lna_cm_pm)
   * - stability
     - settle_pm_deg
     - 46.7
     - 45 deg or more (settle_pm)
   * - stability
     - int_pm_deg
     - 96.2
     - 60 deg or more (integrator_pm)
   * - stability
     - int_cm_pm_deg
     - 84.0
     - 45 deg or more (integrator_cm_pm)
   * - cmrr
     - cmrr_db, worst of 30 samples
     - **44.48** (44.48 to 46.98)
     - 50 dB or more (cmrr)
   * - bias_gen
     - ib_lna_ua, ib_hp_ua
     - 1.035, 0.1036
     -
   * - bias_gen
     - idd_ua, startup_us, disabled_ib_lna_na
     - 4.22, 5.29, 0.236
     -
   * - clock_gen
     - nonoverlap_ns, delay_ns
     - 2.55, 1.64
     -
   * - clock_gen
     - idd_ua, late_overshoot_mv
     - 0.882, 39.6
     -
   * - comparator
     - resolve_ns
     - 0.61
     -
   * - pseudo_res_r
     - string_gohm
     - 9.58
     - 8 to 32 GOhm (string_resistance, pseudo_res configuration)
   * - caps_ratio
     - ratio, both sides
     - 107.00, 107.07
     - 100 to 110 (cin_cf_ratio, lna_caps configuration)
   * - settle_leak
     - leak_a_pa
     - 0.047
     - 0.1 pA or less at 50 C (settle_leakage, settle_switch configuration)

.. list-table:: Slow transistors, fast passives (``--corner slow_mos_fast_rc``, ss, 1.2 V, 37 C, res and cap bcs)
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Limit (row)
   * - lna
     - gain_db
     - 40.31
     - 39 to 41 dB (lna_gain)
   * - lna
     - f_high_hz
     - 7796
     - 5300 Hz or more (lna_f_high)
   * - lna
     - loop_gain (1 kHz), loop_gain_dc
     - 7.30, 28.5
     -
   * - lna
     - x_guard_mv
     - 1.79
     - 5 mV or less (bench)
   * - trim
     - untrimmed_hz, code
     - 182.0, 10
     -
   * - trim
     - f_low_hz
     - 199.2
     - 100 to 400 Hz (hp_corner)
   * - stability
     - lna_pm_deg
     - 91.0
     - 60 deg or more (lna_pm)
   * - stability
     - lna_cm_pm_deg
     - 86.8
     - 45 deg or more (lna_cm_pm)
   * - stability
     - settle_pm_deg
     - 47.7
     - 45 deg or more (settle_pm)
   * - stability
     - int_pm_deg
     - 93.1
     - 60 deg or more (integrator_pm)
   * - stability
     - int_cm_pm_deg
     - 79.7
     - 45 deg or more (integrator_cm_pm)
   * - cmrr
     - cmrr_db, worst of 30 samples
     - **45.70** (45.70 to 47.01)
     - 50 dB or more (cmrr)
   * - bias_gen
     - ib_lna_ua, ib_hp_ua
     - 1.005, 0.1006
     -
   * - bias_gen
     - idd_ua, startup_us, disabled_ib_lna_na
     - 4.10, 5.72, 0.021
     -
   * - clock_gen
     - nonoverlap_ns, delay_ns
     - 2.87, 2.10
     -
   * - clock_gen
     - idd_ua, late_overshoot_mv
     - 0.850, 40.5
     -
   * - comparator
     - resolve_ns
     - 1.28
     -
   * - pseudo_res_r
     - string_gohm
     - 17.0
     - 8 to 32 GOhm (string_resistance, pseudo_res configuration)
   * - caps_ratio
     - ratio, both sides
     - 107.00, 107.07
     - 100 to 110 (cin_cf_ratio, lna_caps configuration)
   * - settle_leak
     - leak_a_pa
     - 0.0023
     - 0.1 pA or less at 50 C (settle_leakage, settle_switch configuration)

.. list-table:: Fast transistors, slow passives (``--corner fast_mos_slow_rc``, ff, 1.2 V, 37 C, res and cap wcs)
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Limit (row)
   * - lna
     - gain_db, f_high_hz
     - **\-** (no operating point, see below)
     - 39 to 41 dB (lna_gain), 5300 Hz or more (lna_f_high)
   * - trim
     - untrimmed_hz, code
     - 226.0, 4
     -
   * - trim
     - f_low_hz
     - 197.7
     - 100 to 400 Hz (hp_corner)
   * - stability
     - lna_pm_deg
     - 90.1
     - 60 deg or more (lna_pm)
   * - stability
     - lna_cm_pm_deg
     - 87.3
     - 45 deg or more (lna_cm_pm)
   * - stability
     - settle_pm_deg
     - 49.3
     - 45 deg or more (settle_pm)
   * - stability
     - int_pm_deg
     - 95.6
     - 60 deg or more (integrator_pm)
   * - stability
     - int_cm_pm_deg
     - 83.3
     - 45 deg or more (integrator_cm_pm)
   * - cmrr
     - cmrr_db, worst of 30 samples
     - **46.58** (46.58 to 48.78)
     - 50 dB or more (cmrr)
   * - bias_gen
     - ib_lna_ua, ib_hp_ua
     - 1.038, 0.1040
     -
   * - bias_gen
     - idd_ua, startup_us, disabled_ib_lna_na
     - 4.23, 4.81, 0.144
     -
   * - clock_gen
     - nonoverlap_ns, delay_ns
     - 2.16, 1.54
     -
   * - clock_gen
     - idd_ua, late_overshoot_mv
     - 1.042, 38.9
     -
   * - comparator
     - resolve_ns
     - 0.59
     -
   * - pseudo_res_r
     - string_gohm
     - 11.9
     - 8 to 32 GOhm (string_resistance, pseudo_res configuration)
   * - caps_ratio
     - ratio, both sides
     - 107.00, 107.05
     - 100 to 110 (cin_cf_ratio, lna_caps configuration)
   * - settle_leak
     - leak_a_pa
     - 0.040
     - 0.1 pA or less at 50 C (settle_leakage, settle_switch configuration)

Every other figure holds its row. At fast and hot with the low supply the
trim reaches only code 0, which leaves the corner at 276.7 Hz, inside the
row but 38 % above the 200 Hz aimed at. The narrowest margins besides cmrr
are settle_pm at 46.7 deg (fast and hot at low supply) and the string
resistance of 9.58 GOhm there. The clock non-overlap is 2.16 ns with fast
transistors and slow capacitors, close to the 2.05 ns of the fast corner.

Failures
--------

CMRR below 50 dB with the drawn lna_caps (mended)
   Every crossing misses the cmrr row, by 2.9 to 5.5 dB. The miss is not
   special to the crossings. Without mismatch the cmrr deck gives 47.3,
   48.1 and 46.4 dB at typ, slow and fast on the extracted lna_caps, and
   108.0, 108.5 and 113.8 dB with ``--schematic`` (``signoff sim
   crossings/crossings.toml cmrr --corner CORNER --samples 0``). The
   extracted array has 101.0 fF from XN to VSS and 77.3 fF from XP to VSS.
   An input common mode reaches X through the input capacitors, and the
   23.7 fF difference turns it into a differential charge against the
   49.6 fF feedback unit. A 23.65 fF capacitor from XN to VSS in the
   schematic LNA gives 47.2 dB at typ, which reproduces the extracted figure.
   The array also has 268.9 fF from INN and 224.2 fF from INP to VSS, and
   114.1 fF from OUTN and 74.2 fF from OUTP. The X nodes of the drawn array
   must be balanced to VSS, to within a few femtofarads, to restore the
   row with margin for mismatch. The array was rewired for this (layout
   notes, Design failures), and XP and XN now differ by 0.09 fF to VSS.
   The cmrr bench at each crossing (``make build/crossings/CORNER/cmrr.log``,
   the rule that ``make crossings`` runs) then gave, as the worst of 30
   samples, 53.51 dB at slow, 48.66 dB at fast_low_vdd, 52.99 dB at
   slow_mos_fast_rc and 51.53 dB at fast_mos_slow_rc.

CMRR below 50 dB on mismatch at fast and hot with the low supply
   With the balanced lna_caps, sample 7 of the cmrr bench gives 48.66 dB at
   fast_low_vdd, and the other 29 samples 50 dB or more. The nominal run
   gives 98.0 dB (``--samples 0``), and the schematic lna_caps gives
   48.44 dB on the same sample (``signoff sim crossings/crossings.toml cmrr
   --corner fast_low_vdd --schematic``). The miss therefore comes from the
   devices' mismatch at this crossing and not from the array. Sample 7 is
   also the worst at the other three crossings and at typ.

LNA bench without an operating point with fast transistors (mended)
   At ff, 1.2 V and 37 C the lna bench's operating point fails gmin and
   source stepping and falls back to ngspice's transient operating point,
   which leaves XP at 87 mV and 611 mV from LSN, the second DC solution of
   the LNA. The X guard stops the deck, so gain_db and f_high_hz are not
   given. The same happens with bcs capacitors (``--corner fast --at
   vdd=1.2 --at temp=37``), so the capacitor corner is not the cause. The
   cmrr and stability decks, with the same LNA, harness and nodeset,
   converge at this crossing (X guard 1.9 to 4.7 mV). Run by hand, the lna
   deck converges without its switched integrator 1 load (X at 0.422 V), and
   with that load when the three DC paths of the floating sampling nodes
   are 1e9 ohm in place of 1e12 ohm: X at 0.422 V, 3.2 mV guard, gain_db
   40.31 and f_high_hz 6931, with a load error of 0.04 dB (schematic
   with extracted lna_caps and settle_switch). Neither 500
   Newton iterations before gmin stepping nor leaving out the nodeset
   helped. The failure is in the testbench's switched load at the operating
   point, not in the LNA, and the lna bench was left unchanged then. The
   bench's 0 V sources in series with the OTA outputs were the part that
   stalled Newton. They are now 1 ohm resistors, and the lna bench
   converges at every crossing (first table above).

Trim check from a solution at another temperature (mended)
   At slow, 20 C and 1.08 V the trim check's operating point, started from
   the search's solution at code 15 made at 37 C and 1.2 V, fell back to a
   transient one, and the trim bench stopped. Started from the LNA nodeset
   alone, the same check converges with X 1.07 mV from its follower. The
   bench now runs a failed check once more from the LNA nodeset and prints
   which start it used. The slow-and-cold figure above (203.0 Hz at code 15)
   comes from that second start. The same point is part of the hp_corner
   row's sweep at the slow sign-off corner.

Integrator loop deck without an operating point (mended)
   At ss, 1.2 V and 37 C, with either capacitor corner, the integrator
   stability deck's plain Newton stalled, gmin and source stepping failed,
   and the transient operating point left the integrator 1 outputs 26 mV
   apart. Handing over to gmin stepping after 500 iterations, as the trim
   decks do, converges with all four outputs at 0.588 V. The figures at
   typ, slow and fast move by 0.001 deg or less (95.28 and 81.98 deg at
   typ, 78.89 and 71.74 deg at slow, 96.91 and 85.45 deg at fast).
