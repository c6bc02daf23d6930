LNA design notes
================

Design
------

The LNA is a capacitive-feedback stage around ``lna_ota``. Each side has
107 input units and one feedback unit of the ``lna_caps`` array (49.6 fF
each, so 5.31 pF and 49.6 fF). The outputs carry 15 pF to VSS each and 8 pF
between them, which set the upper edge near 8 kHz and load the common-mode
loop.

The outputs sit at VCM (0.6 V), and the OTA inputs sit lower, where the
thick-oxide input pair keeps its tail saturated. The two levels are split in
the DC path alone by ``level_shift``, two lv NMOS source followers that give
LSP from OUTP and LSN from OUTN. Five balanced ``pseudo_res`` elements in
series run from XP to LSN and from XN to LSP, and an NMOS ``settle_switch``
ties the same pairs while SETTLE is high. XP drives OUTN through the
inversion of the OTA, so its feedback capacitor goes to OUTN and its string
to LSN. No current flows in a string at DC, so XP equals LSN and XN equals
LSP, and the follower's gate-source voltage sets the input common mode.

.. list-table:: Levels at the operating point (lna bench, schematic)
   :header-rows: 1

   * - Node
     - typ
     - slow
     - fast
   * - OUTP, OUTN
     - 0.599
     - 0.596
     - 0.600
   * - XP, XN
     - 0.387
     - 0.331
     - 0.435
   * - TAIL
     - 0.906
     - 0.932
     - 0.868
   * - F1, F2
     - 0.207
     - 0.198
     - 0.207
   * - T1, T2
     - 1.052
     - 0.951
     - 0.932

``lna_ota`` is a folded cascode. The input pair is ``sg13_hv_pmos``,
400 um by 0.5 um with its well on its own tail, at 8 uA per side from a
tail of 128 low-density fingers. Thick-oxide NMOS sinks of 10.5 uA and
thick-oxide NMOS cascodes fold the pair's drains onto the outputs, and lv
PMOS cascodes and top sources close each branch at 2.5 uA. The top sources
are split into a fixed 1.5 uA from VBP and a 1 uA share from the CMFB.

The PMOS cascode bias VCP comes from a self-cascode replica (M9 and M10) fed
0.5 uA. M10 has the cascodes' density, so the cascode sources sit at the
replica's midpoint, and the narrow M9 sets the drop across the top sources
to about 0.15 V. A plain diode of the same current would leave 0.25 V there
and clip the outputs above about 0.65 V at slow.

The CMFB has two lv NMOS pairs, one comparing OUTP and one OUTN with VCM,
with their inputs at the output level. The VCM halves feed the diode CMS,
which is mirrored 1:2 into the CMFB share of the top sources, so a high
output common mode lowers the top current. The sense pins are tied to the
outputs in ``spice/lna.sp``, and the OTA outputs come out on pins of their
own (OTAP, OTAN) that the channel ties to OUTP and OUTN. The stability bench
puts its probe between them and so opens the differential and common-mode
loops of the same netlist.

The followers are 8 um by 1 um lv NMOS at 1 uA each, sunk by thick-oxide
NMOS at a quarter of the sink density (VBL). The follower size puts X at
0.33 V at slow, where the pair's tail and the element gate sinks both keep
0.1 V, and the low density keeps the sinks saturated with LS near 0.13 V at
the low output peak.

Each ``pseudo_res`` element is two lv PMOS halves (0.3 um by 2 um) with
their sources and well on the midpoint M. A thick-oxide follower M3 copies M
to S, a thick-oxide diode M4 of three times its width brings S back down to
T, and the replica diode M5 (13 fingers of the element half) takes G one
replica gate-source voltage below T. The chain runs at 1 nA at code 8, so
the element sees a fixed fraction of its replica's density whatever the
signal on M. M4's lower density puts T below M, and the replica runs at
about three times the element's density, so its own drop stays above 70 mV
at fast and it stays saturated there.

The 1 nA sink M7 is four thick-oxide units of 4 um by 2 um in series, each
four fingers of the 1 um by 2 um PR_BIASN diode finger, so it copies that
diode at the same W/L with a quarter of the mismatch of a single finger.
While SETTLE is high, the thick-oxide switch M8 holds M at the follower
output of its string (LSN for the XP string, LSP for the XN string), so
that the follower, the replica and the element gates settle during SETTLE
from the level that M keeps afterwards.

``hp_bias`` sinks 5 nA units (12 + code of them) from the PMOS diode
PR_BIASP, whose 100 fingers match the 2 nA element sources. A copy of the
full DAC current feeds the NMOS diode PR_BIASN, whose 100 fingers match the
1 nA element sinks, so neither bias node carries a capacitor or a nA
current of its own. The replica that ``hp_bias`` kept at VCML drove nothing
and is removed, and ``bias_gen`` no longer makes VCML.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Ports
   * - lna
     - VDD VSS INP INN OTAP OTAN OUTP OUTN VCM IB_LNA SETTLE PR_BIASP PR_BIASN
   * - lna_ota
     - VDD VSS INP INN OUTP OUTN SENSEP SENSEN VCM IB VBL
   * - level_shift
     - VDD VSS OUTP OUTN LSP LSN VBL
   * - hp_bias
     - VDD VSS IB_HP EN TRIM0 TRIM1 TRIM2 TRIM3 PR_BIASP PR_BIASN
   * - bias_gen
     - VDD VSS IBIAS EN IB_LNA IB_HP IB_INT1 IB_INT2
   * - lna_caps
     - INP INN XP XN OUTP OUTN VSS
   * - pseudo_res
     - A B LS VDD VSS PR_BIASP PR_BIASN SETTLE
   * - settle_switch
     - A B SETTLE VSS

Probes of other benches use XP, XN, LSP and LSN in the lna subcircuit, and
G inside the element instances xrp1 to xrp5 and xrn1 to xrn5 (for example
``v(xchan.xlna.xrp1.g)``). The X guard is the larger of abs(XP - LSN) and
abs(XN - LSP), 5 mV at most.

The wiring between the leaves is not drawn, so ``spice/lna.sp`` carries an
estimate of its load. Each X gets 10 fF to VSS for about 150 um of route to
the OTA gate, the first element and the settle switch, at the 65 to 75 aF/um
of a narrow Metal2 or Metal3 line in the kit's Magic extraction rules. Each X
also gets 0.05 fF to each output, for one crossing of each output route.
Coupling to the feedback output adds to Cf and coupling to the other output
takes as much from it, so the net coupling stays at the array's 0.494 fF
less 0.177 fF, 0.32 fF (layout notes, lna_caps), under the 0.5 fF that the
gain allows. LSP and LSN get 5 fF each and every element midpoint 1 fF.

.. list-table:: lna bench with the X wiring estimate (``signoff sim
   signoff/channel.toml lna``, extracted LNA leaves), and without it (CI run
   of revision 890fa90)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - gain_db (39 to 41)
     - 40.57
     - 40.55
     - 40.61
   * - gain_db without the estimate
     - 40.57
     - 40.55
     - 40.61
   * - f_high_hz (5300 or more)
     - 7118
     - 6670
     - 7657
   * - f_high_hz without the estimate
     - 7128
     - 6679
     - 7669
   * - x_guard_mv (5 or less)
     - 2.49
     - 1.28
     - 3.47

With the estimate the noise bench gives 4.60, 4.37 and 4.94 uVrms at
typical, slow and fast, and the stability bench at slow gives lna_pm 91.73,
lna_cm_pm 87.47 and settle_pm 49.29 degrees (``signoff sim``, extracted LNA
leaves), each within 0.03 of its figure in the CI run of revision 890fa90.

Loaded loop gain
----------------

The lna bench reads the loop gain with integrator 1's switched load from
the open-loop and closed-loop responses. At typical with every LNA leaf
extracted it is 30.2 at 10 Hz and 7.08 at 1 kHz (lna bench at typical,
revision faec1e1, extracted), and 30.0 and 6.96 with five elements a
string (CI run of revision 5132172, extracted; 29.3 to 30.1 and 6.51 to
7.52 over the corners). The OTA's dominant pole, at about 240 Hz, sets the crossover
that gives the 7.4 kHz upper edge, so the loop gain at 1 kHz is close to
the upper edge over 1 kHz. With a single-pole loop T = T0 / (1 + j f / fp),
the closed-loop gain is A T0 / (1 + T0 + j f / fp) instead of A, which is
0.27 dB low at 10 Hz and 0.36 dB low at 1 kHz. The plan's figure of 20 for
the loaded loop gain allows 0.42 dB (20 / 21), so the loop meets it at low
frequency (30.2) and its cost at 1 kHz (0.36 dB) stays within that
allowance. A loop gain of 20 at 1 kHz would need about three times the
OTA's gain-bandwidth, and so about three times its 25.8 uA, which the
power row of 70 uW (45.4 uW now) cannot carry, and the upper edge would
then have to come from a separate filter.

Common-mode rejection
---------------------

Cin is 107 times Cf and nothing else holds X at 1 kHz, so X carries nearly
the whole input common mode (0.481 V for 0.5 V at the electrodes at fast).
Each pseudo-resistor string then carries a common-mode current equal to its
admittance times that swing, while its far end (LS) stays at the output
common mode. The difference between the two strings' currents is integrated
on Cf as a differential output, and the rejection is about
omega Cin / abs(Y_P - Y_N). At 1 kHz omega Cin is 30.0 nS at fast (cap bcs)
against a nominal string admittance of about 110 pS, so for 50 dB the two
strings must differ by less than 95 pS. On the worst sample the mismatch of
the OTA, the capacitors, the followers and hp_bias moves the figure by
0.5 dB at most.

An element's conductance is exponential in its source-gate voltage, which
is the replica diode's drop (T to G) less the offset between T and the
midpoint M. That offset comes from the thick-oxide follower M3 and diode
M4, whose currents are the 2 nA source M6 less the 1 nA sink M7, and the
sink current through the replica M5. An error of M7's current therefore
enters the source-gate voltage about three times (once through M5 and twice
through the imbalance of M3 and M4). M7 was a single 1 um by 2 um
thick-oxide NMOS at 1 nA, deep in weak inversion, so its current mismatch
dominated. It is now four 4 um by 2 um units in series, which quarters
that mismatch.

.. list-table:: Sample 22 at fast (cmrr deck of signoff sim with the single-finger sink,
   LNA leaves extracted, bias_gen schematic, probes in series with the strings)
   :header-rows: 1

   * - Quantity
     - XP string (to LSN)
     - XN string (to LSP)
   * - element source-gate voltage, elements 1 to 3 (mV)
     - 10.0, 14.1, 0.9
     - 34.0, 54.7, 34.8
   * - T less M, elements 1 to 3 (mV)
     - 11.8, 10.5, 20.6
     - -8.6, -25.7, -9.0
   * - string current at 1 kHz, 0.5 V common mode (pA)
     - 31.7
     - 89.9
   * - string admittance at 1 kHz (pS)
     - 62
     - 186

The hand figure from these currents is 47.8 dB against the bench's 48.24 dB.

To find the devices, each device's drawn delvto, factuo, w and l were set
back to nominal with ngspice's alter after the draws, so that every other
device kept its own draw. Swapping a mismatch library for the nominal one
does not do this: it removes draws from the seeded sequence and gives every
later device new values, which makes a different sample. The interaction
between capacitor and transistor mismatch recorded first came from that
reordering and not from the circuit.

.. list-table:: Sample 22 at fast, devices set to nominal by alter (cmrr
   deck of signoff sim with the single-finger sink, LNA leaves extracted)
   :header-rows: 1

   * - Mismatch drawn on
     - cmrr_db
   * - every device
     - 48.25
   * - no device
     - 73.09
   * - every device except lna_ota, level_shift, lna_caps or hp_bias
     - 48.23, 48.24, 48.25, 48.67
   * - lna_ota alone, lna_caps alone
     - 75.83, 72.66
   * - one pseudo_res element alone (each of the six)
     - 58.9 to 69.1
   * - every device except M7 of the six elements
     - 59.46
   * - M7 of the six elements alone
     - 50.76
   * - element halves (M1, M2) alone, M4 alone, M3 alone, M5 alone
     - 67.52, 66.70, 66.34, 73.03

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
overlap, so it can't be cancelled over the corners. The hv pair was taken.
Its tail needs X at 0.385 V or less at slow, which the followers now give.

Operating point
---------------

The LNA has a second DC solution with X near VSS, where the element gates
cannot fall below VSS and the elements are off. From rough nodesets Newton
either lands there or needs minutes. Every LNA deck therefore includes
``benches/lna.ns``, the open-loop solution at slow that
``benches/lna_nodeset.py`` finds by a DC sweep of SETTLE from VDD to 0, each
step starting from the last (about 75 CPU s). From it the operating point
converges in 1 to 3 s at typ, slow and fast. The file must be made again
(``python3 benches/lna_nodeset.py``) after any change of the LNA's cells. The
X guard then fails any deck whose operating point is not the intended one.

The ``lna_op`` bench solves the operating point alone at code 8 and prints
the guard as x_guard_mv, even where the operating point fell back to a
transient one, which is the case the guard exists for. The project's row
x_guard holds it to 5 mV at every corner. The fault
``tests/faults/string_end_open.patch`` ends the XP string on a net of its
own instead of LSN, so that XP has no DC path. Newton, gmin stepping and
source stepping then fail, and the transient operating point leaves X near
VSS (XP at 0.11 V and XN at 0.07 V at slow).

.. list-table:: lna_op bench (``signoff sim signoff/channel.toml lna_op``,
   extracted LNA leaves)
   :header-rows: 1

   * - Run
     - typ
     - slow
     - fast
   * - x_guard_mv
     - 2.15
     - 1.22
     - 3.48
   * - x_guard_mv with the fault
     - 568.5
     - 379.8
     - 683.2

The three runs with the fault take 26 CPU seconds in all. The lna_margin
bench also reads the guard, but with the fault it stops on the transient
operating point before it reaches the guard, and its row gets no figure
(lna_margin bench at slow on a patched copy).

The stability deck (benches/stability_lna.sp) opens the loop between the OTA
outputs and the rest of the LNA. Its series voltage probes were first 0 V
sources, and with them the operating point stalled at typical, slow and
fast alike, even from the exact solution of the same circuit without the
probes (14 s at typical, over 2 minutes at fast), while the circuit without
them converged in 0.1 s. Each series voltage is therefore injected as a
current source across a 1 ohm resistor, and the probe current is read from
the voltage across that resistor less the injected voltage. The operating
point then converges in under a second at every corner, and the margins
equal those of the two-pass start within 0.01 degree at typical (90.80,
87.09 and 50.06 degrees, stability bench at typical, schematic).

The trim bench first searched all 16 codes in one ngspice run by altering
the code sources between .ac analyses. After such an alteration the
operating point could stall where a fresh run at the same code converged in
a second, and the search ran out of time at slow. The search now measures
the untrimmed code, predicts the code from the 12 + code law, and steps from
there in fresh runs until two neighbouring codes bracket 200 Hz. At fast,
20 C and 1.08 V plain Newton ran its 100000 iterations (45 s) before gmin
stepping converged in 2.5 s, so the trim decks limit Newton to 500
iterations, and the check at each supply and temperature starts from the
search's solution at the chosen code. Each corner's four points now take
15 s of wall time.

Saturation margin
-----------------

Every source, sink, cascode and CMFB device of ``lna_ota``, its input pair
and the four devices of ``level_shift`` must stay saturated with the outputs
0.2 V either side of VCM. The lna_margin bench (``benches/lna_margin.py``)
first solves the LNA at code 8 from the LNA nodeset and reads the level of X
and the X guard. It then solves ``lna_ota`` and ``level_shift`` alone on the
channel's bias, with both OTA inputs at that level, the sense inputs on the
outputs and the outputs forced to VCM + 0.2 V and VCM - 0.2 V in both signs.
The margin of a device is the magnitude of its vds less its vdsat, taken at
the worse of the two signs. Each corner is run at its own supply and temperature and again at
1.08 V and 50 C on its own process, and worst_mv is the least margin of
both. The row lna_saturation asks for 0 mV or more at slow and fast.

The extracted leaves rename their devices and merge their fingers, so the
bench finds each device by its model, gate and channel nets (drain and
source in either order) in the netlist that signoff gives, and fails when
one is missing, when an operating point falls back to a transient one, when
the X guard exceeds 5 mV or when a printed value cannot be read. Every
operating point converged by Newton alone, and a corner takes under 10 s
of wall time.

The first lna_margin deck forced the outputs of an OTA copy beside the
whole LNA in one ngspice run and probed the devices by their schematic
names. At slow its first operating point fell back to a transient one with
X 408 mV from LSN. With the copy's nodes set from the LNA nodeset and the
outputs altered between the points of one run, the second forced operating
point still fell back to a transient one at slow, so the forced points now
run in fresh decks without the LNA.

The table gives the margins in mV, from ``signoff sim signoff/channel.toml
lna_margin --corner CORNER`` at revision 9e03005, with
``lna_ota`` and ``level_shift`` extracted (fingers merged) and ``bias_gen``
from its schematic. Paired devices are within 0.2 mV of each other,
and the table gives the lower one.

.. list-table::
   :header-rows: 1

   * - Devices
     - typ
     - typ, 1.08 V, 50 C
     - slow
     - slow, 1.08 V, 50 C
     - fast
     - fast, 1.08 V, 50 C
   * - M11 (tail source)
     - 181.7
     - 71.2
     - 41.3
     - 50.6
     - 325.2
     - 94.2
   * - M12, M13 (input pair)
     - 591.7
     - 572.2
     - 632.4
     - 592.8
     - 555.9
     - 550.7
   * - M14, M15 (sinks)
     - 59.3
     - 56.7
     - 55.6
     - 55.7
     - 59.2
     - 56.1
   * - M16, M17 (NMOS cascodes)
     - 38.4
     - 32.6
     - 51.8
     - 31.8
     - 31.4
     - 35.0
   * - M18, M19 (PMOS cascodes)
     - 150.9
     - 23.7
     - 42.3
     - 22.3
     - 263.8
     - 26.0
   * - M20, M21 (top sources)
     - 21.0
     - 19.3
     - 21.9
     - 21.5
     - 18.7
     - 16.4
   * - M22, M23 (CMFB top sources)
     - 21.0
     - 19.3
     - 21.9
     - 21.5
     - 18.6
     - 16.3
   * - M24, M25 (CMFB tails)
     - 188.4
     - 190.0
     - 136.3
     - 146.8
     - 237.0
     - 231.1
   * - M26, M28 (CMFB sense pairs)
     - 247.7
     - 128.6
     - 134.3
     - 125.8
     - 367.8
     - 136.0
   * - M27, M29 (CMFB reference pairs)
     - 253.7
     - 135.5
     - 141.0
     - 132.9
     - 373.2
     - 142.7
   * - M30, M31 (CMFB loads)
     - 212.9
     - 198.4
     - 276.8
     - 245.1
     - 150.5
     - 149.8
   * - level_shift M1, M2 (followers)
     - 518.8
     - 387.5
     - 459.9
     - 427.6
     - 584.8
     - 350.7
   * - level_shift M3, M4 (follower sinks)
     - 99.2
     - 103.5
     - 51.4
     - 64.9
     - 143.0
     - 139.5
   * - worst_mv
     - 21.0
     - 19.3
     - 21.9
     - 21.5
     - 18.6
     - 16.3
   * - X level (V)
     - 0.387
     - 0.393
     - 0.331
     - 0.355
     - 0.436
     - 0.428

The top sources (M20 to M23) have the least margin at every point, 16.3 mV
at fast, 1.08 V, 50 C, where the PMOS cascodes keep 26.0 mV. The figures
equal those of the earlier combined deck on the schematic (21.0, 21.9,
18.6 and 16.3 mV).

Results
-------

Every figure is from the schematic at code 8, made by ``signoff sim
signoff/channel.toml BENCH --corner CORNER`` on this revision. A dash marks
a run that gave no figure. Noise is an estimate from .noise plus the
modulator's kT/C.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - typ
     - slow
     - fast
   * - lna
     - peak gain by .ac with 25 MOhm per side (dB)
     - 40.29
     - 40.28
     - 40.29
   * - lna
     - upper edge by .ac (Hz)
     - 7844
     - 7307
     - 8654
   * - lna
     - gain_db, f_high_hz (transient point at 10 kHz)
     - \-
     - \-
     - \-
   * - lna
     - loop_gain_dc, loop_gain (1 kHz)
     - 31.7, 7.41
     - 31.7, 6.91
     - 31.1, 8.35
   * - lna
     - gm_pair_us
     - 188
     - 190
     - 186
   * - lna
     - x_guard_mv
     - 1.89
     - 1.73
     - 2.64
   * - lna
     - ig_over_if (if_pa)
     - 0.0026 (10.3)
     - 0.0006 (9.9)
     - 0.0108 (11.2)
   * - lna
     - ota_ua, follower_ua
     - 25.8, 2.05
     - 25.0, 1.99
     - 26.3, 2.10
   * - lna_thd
     - HD3 at 2 mV and 4 mV, trim code 8 (dB)
     - -57.79, -48.65
     - -56.45, -40.10
     - -52.75, -43.66
   * - noise
     - irn_uvrms (lna, kT/C)
     - 4.33 (4.24, 0.85)
     - 4.10
     - 5.25 (5.17, 0.89)
   * - cmrr
     - cmrr_db, worst of 3 samples
     - 76.1
     - 71.4
     - 75.6
   * - stability
     - lna_pm_deg, lna_cm_pm_deg, settle_pm_deg
     - 90.8, 87.1, 50.1
     - \-
     - 89.6, 86.6, 49.5
   * - trim
     - corner at codes 0, 1, 2 (37 C, 1.2 V)
     - 112.7, 120.4, 128.7 Hz
     - \-
     - \-

At fast and hot with the low supply (ff, 1.08 V, 50 C, lna bench with
``--at vdd=1.08``) gm is 182 uS, X 0.428 V and the
loaded loop gain 29.3. The lna bench's transient point did not finish within
30 CPU minutes at typ, so gain_db and f_high_hz are not printed, and the
slow and fast runs were stopped in their transients to free a core. The switched-load transient of the LNA costs about 5 CPU s a
simulated microsecond. At slow the stability deck's operating point did not
converge within 4 minutes, and the trim search reached only codes 0 to 2 in
4 minutes at typ, because every code change moves the element chains away
from the nodeset. The HD3 of -40 dB at 4 mV at slow shows the stage near the edge of
its swing, where the least saturation margin is 21.9 mV. The 2 mV row holds at slow alone, and
fast reads 2.3 dB worse than the row's limit, which is not yet explained.

Design failures
---------------

CMRR at fast with the drawn leaves
   The cmrr bench gave 48.24 dB at fast (30 samples from 48.24 to
   76.62 dB), 52.35 dB at typical and 52.48 dB at slow, worst on sample 22
   at every corner, with every LNA leaf extracted. The cause is the current
   mismatch of the 1 nA gate sink M7 in each pseudo_res element, which made
   the two strings' admittances differ threefold on that sample
   (Common-mode rejection, above). M7 is now four 4 um by 2 um units in
   series. With that sink drawn and extracted, the cmrr bench gives a worst
   of 60.36 dB at fast (sample 12, 60.36 to 78.36 dB) (signoff sim of the
   cmrr bench at fast, revision faec1e1, extracted LNA leaves), and 63.11,
   62.55 and 62.68 dB at typical, slow and fast with five elements a string
   (CI run of revision 5132172, extracted). The 2 nA source M6 is left as
   it was, because the sink alone clears the row.

Gate current of an lv pair
   See the decision above.

Outputs at the input common mode
   The first design held its outputs at VCML (0.34 to 0.38 V), where the
   NMOS side of the folded cascode clipped at 0.29 V: 39.17 dB and HD3 of
   -37 dB at 2 mV at typical. The outputs now sit at VCM and the followers
   shift the level down to X.

PMOS headroom at 0.8 V
   With a plain diode for VCP the top sources took 0.25 V and the outputs
   left saturation above about 0.65 V at slow. The self-cascode replica and
   low-density top sources (0.125 uA a finger) leave 0.15 V across the
   sources and at least 21 mV of margin on every device with the outputs
   0.2 V either side of VCM at typ.

Follower sinks at the low output peak
   Sinks at the sink density (0.5 uA a finger) needed 0.14 V, and LS reaches
   about 0.13 V with the outputs at 0.4 V at slow. The follower sinks run at
   a quarter of that density from their own diode (VBL).

Element gate settling
   The replica diode had 250 um2 of gate on a 1 nA node, which needs about
   150 us to settle. Its area scales with the square of the length for a
   given density, so the element and its replica are now 2 um long.

Replica out of saturation at fast
   With 0.4 um by 1 um halves and 125 replica fingers, the replica diode sat
   only 12 mV below its source at fast, where a diode is not saturated, and
   the untrimmed corner rose to 488 Hz at 50 C and 1.32 V. The halves are
   now 0.3 um by 2 um, which raises the density and the replica's drop.

Replica out of saturation at fast, second time
   With the replica at the element's density, its own drop (T to G) was
   88 mV at typical, 144 mV at slow and 34 mV at fast (37 C, 1.2 V, ideal
   code-8 bias, schematic pseudo_res in a deck run by hand and not
   committed). At 34 mV, about 1.3 U_T, a diode carries only
   72 % of its saturated current, so G sat about 10 mV lower than a
   saturated replica would put it, and the element conducted 38 % more than
   at typical for the same replica current. That is the untrimmed corner of
   268.8 Hz at fast (34 % high). M4 is now three times M3's width, so the
   replica runs at about three times the element's density and drops 75 mV
   at fast, and M5 has fewer fingers (13 with five elements a string) to
   keep the string's conductance. For three elements and 22 fingers, the
   string read 14.41, 14.98 and 13.19 GOhm at typical, slow and fast (37 C,
   same deck) against 15.85, 16.65 and 11.50 GOhm before. The trim bench then
   gives an untrimmed corner of 199.9, 173.2 and 237.9 Hz at typical, slow
   and fast with five elements (trim bench, revision 15e4ae9, extracted).

Distortion of the strings
   With the replica change the untrimmed corner at slow rose from 150 to
   169 Hz, and the lna_thd bench at slow gave HD3 of -53.92 dB at 2 mV
   against the row's -55 dB (three elements, revision faec1e1, extracted
   pseudo_res). Four elements a string with 16 replica fingers gave
   -54.82 dB (a working tree between faec1e1 and 15e4ae9, not committed).
   The HD3 at 2 mV scales with the strings' conductance: at slow, code 0
   gives -60.87 dB and code 15 -51.56 dB (the four-element deck with the
   code bits altered, run by hand). Five elements with 13 fingers give
   -55.14 dB, which meets the row at the bench's trim code 8 (lna_thd bench at slow, revision 15e4ae9
   and the CI run of revision 5132172, extracted pseudo_res). At slow the
   trim chooses code 11, and there the row fails (a measurement of the
   extracted LNA leaves at slow and code 11 with a deck outside the
   project's benches, not committed; no bench of the project runs lna_thd
   at code 11). A string's own cubic term falls
   with the square of the element count, so the small gain shows that most
   of the HD3 at 2 mV comes through the strings from elsewhere, such as the
   curvature of the followers, and it grows with the corner. At 4 mV HD3 is
   -38.6 dB, where the OTA output leaves its swing.

Nodeset sweep from SETTLE closed to open
   benches/lna_nodeset.py swept SETTLE from closed to open and wrote the
   open solution. With five elements a string and their hold switches, a
   point of the sweep fell back to a transient one at any step size tried
   (0.108 and 0.036 V). The nodeset is now the solution with SETTLE closed,
   where X equals its follower output, which the open circuit keeps within
   the X guard. Every LNA deck starts from it with SETTLE open.

Trim search falling back to a transient point
   With the held-midpoint element at slow, the search deck of code 13
   fell back to a transient operating point from the LNA nodeset, while
   codes 8, 11 and 12 converged (trim bench at slow, revision faec1e1). A
   code whose search fails now runs once more from the solution of the
   nearest code already measured, as the check already did from the
   search. With the nodeset of the five-element strings no retry was
   needed at any corner (trim bench, revision 15e4ae9).

Trim check falling back to a transient point
   With the wiring estimate of XP and XN added to spice/lna.sp, the trim
   check at slow, 50 C and 1.08 V fell back to a transient operating point
   both from the search's solution and from the LNA nodeset, and hp_corner
   had no figure there (CI run of revision f309437). The capacitors do not
   enter the operating point, but their entries change the matrix's pivot
   order, and this point was converging only narrowly before. A check that
   fails from both starts now solves the circuit with SETTLE closed at its
   own supply and temperature, which is well conditioned, and starts once
   more from that solution. It then converges and gives 189.3 Hz, as before
   the estimate, and the twelve points of hp_corner lie at 189.3 to 213.0 Hz
   (trim bench at every corner, signoff sim on the working tree after that
   run, extracted).

LNA operating point behind 0 V output sources
   The lna bench reads the OTA output currents for the pair's
   transconductance. With 0 V sources in series with the OTA outputs, its
   operating point at slow fell back to a transient one with X at 0.11 V and
   the outputs at 0.73 V once pseudo_res had its hold switch and stacked
   sink, even from the settle-closed solution. The currents are now read as
   the drop across 1 ohm, and the operating point converges at once.

Conflicting nodesets
   The stability deck first set its probe nodes to 0.6 V while the nodeset
   file held OUTP at 0.596 V across the probe's 0 V source. The operating
   point then did not converge within 4 minutes. The probe nodes have no
   nodeset now, and the 0 V sources are gone (Operating point, above).

Transient cost of the lna bench
   Saving device parameters for the margin check made ngspice evaluate them
   at every time step, and the switched-load transient ran past 10 minutes.
   Device parameters are read after each operating point without a save.
