Layout notes
============

Design
------

Six leaves of the LNA core are drawn: ``lna_caps``, ``settle_switch``,
``pseudo_res``, ``hp_bias``, ``lna_ota`` and ``level_shift``. Each is a
short KLayout script in ``layout/`` that places the kit's PCells (library
SG13_dev) and draws the straps by coordinates. ``make layout`` writes
``build/gds/CELL.gds``. The channel simulates all six from the netlists
that Magic extracts from these files (capacitance only). For
``pseudo_res``, ``hp_bias``, ``lna_ota`` and ``level_shift``, ``make
extracted`` merges each set of parallel fingers in
Magic's netlist into one device (see pseudo_res in the channel).

lna_caps
~~~~~~~~

The array is 18 by 18 cap_cmim units of 5.7 um at a pitch of 9 um. The
roles of the sites come from ``layout()`` in ``cells/lna_caps.py``, the
script that also types out the schematic, so the two cannot drift apart.
The inner 16 by 16 sites form a checkerboard of the two halves. Both
feedback units sit at the centre (row 7, columns 7 and 8), the 107 input
units of each half fill the checkerboard from the first row on, and the
40 sites left over in the last three rows and the ring around the array
are dummies with both plates on VSS.

The input units of the two halves share their centroid within 0.25 um
(row 6.25, columns 7.34 and 7.36 in sites), so a linear gradient moves both
input capacitances alike. The two feedback units sit side by side at
row 7, 6.8 um above that centroid, because the spare sites collect in the
last rows. Every input unit has units or dummies on its four sides, and
the dummy ring gives the outer units the same surroundings as the inner
ones.

The top plates (XP, XN) are wired on TopMetal2 only. A TopMetal2 line
runs in each gap between two rows, and the gaps alternate between XP and
XN, so that each unit reaches its own net through a short stub and a
TopVia2 from the gap above or below. The XP lines end on a spine left of
the array and the XN lines on a spine to the right. The dummy top plates
are tied by TopMetal2 strips to a TopMetal1 VSS spine on each side.

The units fill rows 0 to 13, so the alternation has 15 gaps, from the gap
under row 0 to the gap over row 13. XN takes both end gaps, one beside the
dummy ring and one beside the dummy rows, and would have one line more
than XP. XP therefore has a full-width line in the gap between the dummy
rows 14 and 15, which serves no unit. Each net then has eight lines and a
spine of the same length, and its lines run beside dummy rows for about
two and a half row lengths.

The bottom plates are wired on Metal4. Each row has an INP line at its
foot, a VSS line in the middle and an INN line at its head, and each unit
drops to its own line through Via4. The lines end on Metal3 spines at the
sides. Every X line in a gap thus lies 1.4 um from the INN line of the row
below and the INP line of the row above. The XP lines reach out to the
left beside the INP lines, and the XN lines to the right beside the INN
lines.

The feedback bottom plates (OUTP, OUTN) go down to Metal2 through a via
stack and leave the array upwards under a Metal3 strip on VSS, which is
tied to every VSS line that crosses it. X is therefore four metal levels
above the output wiring, with the bottom plates and the grounded Metal3
strip between them.

The output loads sit above the array:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Top plate
     - Bottom plate
   * - CLP1, CLP2
     - 70.695 um square
     - OUTP
     - VSS
   * - CLN1, CLN2
     - 70.695 um square
     - OUTN
     - VSS
   * - CLD
     - 73 um square
     - OUTP
     - OUTN

The top plates are tied by TopMetal2 straps to an output trunk on each
side. The CLD bottom plate is reached from the OUTN Metal2 line under it.
One ptap1 at the foot of the left VSS spine ties the substrate to VSS.
The cell is 237.6 um by 329.3 um.

A common-mode input step reaches X through the input capacitors, and any
difference between the capacitance of XP and of XN to the other nets turns
it into a differential one. The two X nets of the extracted array are
balanced within 0.12 fF to every net:

.. list-table:: Wiring capacitance of the X nets, summed from the netlist
   of ``signoff extract signoff/lna_caps.toml lna_caps`` (extracted layout)
   :header-rows: 1

   * - To
     - XP, fF
     - XN, fF
   * - VSS
     - 99.38
     - 99.29
   * - the other X
     - 163.12
     - 163.12
   * - own input (INP, INN)
     - 50.87
     - 50.98
   * - other input (INN, INP)
     - 15.37
     - 15.35
   * - own feedback output (OUTN, OUTP)
     - 0.494
     - 0.494
   * - other output (OUTP, OUTN)
     - 0.177
     - 0.177

.. list-table:: Ports of lna_caps
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - XP, XN
     - TopMetal2
     - spines left and right of the array
   * - INP, INN
     - Metal3
     - spines left and right of the array
   * - OUTP, OUTN
     - TopMetal2
     - trunks right and left of the loads
   * - VSS
     - Metal3
     - left spine, below the array

.. figure:: ../layout_lna_caps.png

   lna_caps as drawn (``make plots`` from ``build/gds/lna_caps.gds``).

settle_switch
~~~~~~~~~~~~~

One sg13_lv_nmos of 0.5 um by 0.5 um with its gate contacted above the
channel and a ptap1 beside it. A is the left diffusion, B the right one.

.. list-table:: Ports of settle_switch
   :header-rows: 1

   * - Port
     - Layer
   * - A, B, SETTLE, VSS
     - Metal1

.. figure:: ../layout_settle_switch.png

   settle_switch as drawn (``make plots`` from
   ``build/gds/settle_switch.gds``).

pseudo_res
~~~~~~~~~~

The replica diode M5 is drawn as one row of 13 fingers (0.3 um by 2 um),
with its gates joined by a poly bar over the diffusion, G on a Metal1 rail
above and T on a rail below. Two ntap1 under the T rail tie the well to T
and keep every P+ region within LU.a's 20 um of a tie. The element (M1, M2)
is one two-finger PCell whose middle diffusion is M, so A and B are the
outer diffusions, and it sits above the replica in the same orientation.
The hold switch M8 is a thick-oxide NMOS to the right of the element, with
a substrate tie of its own, M on its left diffusion and the LS port on its
right. The level shift follows: M6 in a well on VDD, M3 and the
three-finger M4 in a thick-oxide well on S, and the gate sink M7 as four
four-finger units in a row, each unit's upper rail joined on Metal2 to the
next unit's lower rail, with their gates on a Metal2 bus. Three ptap1 under
the sink row, joined on Metal1, tie the substrate to VSS. G, T, M, S, the
sink's inner nodes and VSS run on Metal2. Every port is labelled on Metal1.
The cell is 80.0 um by 28.3 um.

The element's fingers lie 7.7 um above the replica's top row, so that a
gradient or an orientation-dependent offset moves both alike.

.. figure:: ../layout_pseudo_res.png

   pseudo_res as drawn (``make plots`` from ``build/gds/pseudo_res.gds``).

lna_ota
~~~~~~~

Every device is a kit PCell whose fingers are strapped by the helper
``Fingers`` in ``layout/kit.py``. Even diffusion stripes go down to a Metal1
rail under the device and odd stripes up to a rail above it, and the gates
are joined by a poly bar above the diffusion with its contact at one end,
outside the diffusion. Nets between devices rise on Metal2 to Metal3 tracks.
The script refuses two nets whose Metal2 risers share a column. The cell is
129.6 um by 146.7 um, with the NMOS rows at the bottom, the PMOS rows on VDD
above them and the input pair on top.

.. list-table:: Placement of lna_ota, from the bottom
   :header-rows: 1

   * - Row
     - Devices
   * - 1 to 3
     - folding sinks M14 (left) and M15 (right), seven fingers each a row
   * - 4
     - cascodes M16 and M17, CMFB sinks M24 and M25, thin-oxide CMFB inputs
       M27, M26 (left) and M28, M29 (right)
   * - 5
     - bias sinks M33, M7, M5, M1, M2, M8
   * - 6
     - top sources M22, M20 and M21, M23
   * - 7
     - M10, M9, M4, M3, CMFB load M30, cascodes M18 and M19, load M31, M6, M32
   * - 8 to 11
     - tail M11, two halves of sixteen fingers a row
   * - 12, 13
     - input pair M12 and M13 in its own well on TAIL

Each pair of the two sides (M14 and M15, M16 and M17, M18 and M19, M20 and
M21, M22 and M23, M24 and M25, M30 and M31) sits mirrored about the cell's
centre line, with the gate contacts on the outer ends. The input pair is two
rows of 22 two-finger units (10 um by 0.5 um a finger) that share their
source stripes. Each row holds ABBA groups (BAAB in the upper row) between
a dummy unit at each end, so both halves have one centroid in each row and
in the cell. The dummies have gate, drain and source on TAIL, and LVS drops
them. The A units are contacted above the diffusion and the B units below
it, which gives each gate net one Metal1 line a row. TAIL, F1 and F2 run on
Metal2 across the rows, and three ntap1 between the rows tie the well to
TAIL.

INP and INN stay inside the pair, whose Metal3 joins at its left and right
ends are the ports. F1 and F2 go down to the folding rows on Metal4 at
x = -18.41 um and +18.41 um. The outputs rise on Metal2 from the NMOS to the
PMOS cascodes near the centre line and end there, 35 um under the pair.
Every NMOS row has ptap1 under its VSS rail, and every PMOS row on VDD has
ntap1 under its rail. ``make rules`` finds no N+ area farther than 20 um
from a substrate tie.

.. list-table:: Ports of lna_ota
   :header-rows: 1

   * - Port
     - Layer
   * - VDD, OUTP, OUTN
     - Metal2
   * - VSS, SENSEP, SENSEN, IB
     - Metal1
   * - INP, INN, VCM, VBL
     - Metal3

.. figure:: ../layout_lna_ota.png

   lna_ota as drawn (``make plots`` from ``build/gds/lna_ota.gds``).

hp_bias
~~~~~~~

The 47 units of the current DAC (1 um by 10 um thick-oxide NMOS, one finger
each) fill a 7 by 7 array whose centre holds the single unit of bit 0. Every
other group sits in pairs that are point symmetric about that centre, so all
groups share its centroid and a linear gradient moves each bit by its
weight. A ring of dummies surrounds the array, and two more fill the spare
sites of the core. Every dummy has its gate, source and drain on VSS.

.. list-table:: Sites of the DAC array (bottom row first, ring of dummies not shown)
   :header-rows: 1

   * - Row
     - Sites
   * - 0, 2, 4, 6
     - M1 M2 M1 M6 M1 M2 M1
   * - 1, 5
     - M2 M6 M1 dummy M1 M6 M2
   * - 3
     - M5 M5 M4 M3 M4 M5 M5

Each row has a gate rail above it on IB_HP and a VSS rail below it. The
drains of M1 rise to the gate rail. The drains of the other units drop on
Metal2 to one Metal3 track per net below the row, and the tracks end on
Metal2 spines (D12, D0, D1, D2, D3) right of the array. Above each spine
sits its thick-oxide switch (M7 to M11), and the enable switch M12 follows.
Their drains share a Metal1 DAC bus. Long ptap1 strips below and above the
array keep every unit within 16 um of a substrate tie.

The PR_BIASN diode M16 is four rows of 25 thick-oxide fingers above the
switches, between two ptap1 strips. The PMOS mirror is eight rows of 25
fingers in one well, M13 and M15 in the order M13 M15 M15 M13 M13 M15 M15
M13, so both share a centroid. Each row has its gate rail below, its drain
rail above and its sources on a Metal2 rail along the diffusion. The rails
end on the PR_BIASP and PR_BIASN spines at the right. M14 sits in the same
well right of the rows. Metal3 carries EN from M12 to M14 and VDD down to
the gate of M7. The cell is 122.5 um by 82.9 um.

.. list-table:: Ports of hp_bias
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - IB_HP
     - Metal2
     - spine left of the array
   * - VSS
     - Metal1
     - spine at the far left
   * - VDD
     - Metal2
     - spine left of the PMOS rows
   * - TRIM0 to TRIM3, EN
     - Metal1
     - gate pads below M8 to M12
   * - PR_BIASP, PR_BIASN
     - Metal2
     - spines right of the rows

.. figure:: ../layout_hp_bias.png

   hp_bias as drawn (``make plots`` from ``build/gds/hp_bias.gds``).

level_shift
~~~~~~~~~~~

The followers M1 (OUTP to LSP) and M2 (OUTN to LSN) are single 8 um by 1 um
fingers at the left and right ends. The sinks M3 and M4 are eight PCells of
four fingers (8 um by 8 um), two a row in four rows, with M3 and M4 changing
sides from row to row so that both share one centroid. Their sources share
one VSS rail a row, with ptap1 under it, and their gates join on two Metal2
lines at the row ends. LSP, LSN, VBL and VDD run on Metal3 above the sinks.
The cell is 81.2 um by 52.1 um.

.. list-table:: Ports of level_shift
   :header-rows: 1

   * - Port
     - Layer
   * - VDD, LSP, LSN, VBL
     - Metal3
   * - VSS, OUTP, OUTN
     - Metal1

.. figure:: ../layout_level_shift.png

   level_shift as drawn (``make plots`` from ``build/gds/level_shift.gds``).

pseudo_res in the channel
~~~~~~~~~~~~~~~~~~~~~~~~~

The lna bench read the gate and junction current of the element half M1 and
the replica current of M5 by device name inside ``xrp1``, which extraction
renumbers. Neither current reaches a port. The current at A also carries
the element's channel current, and the replica current flows from S through
T to G, while VDD and VSS carry it together with the currents of M6 and M3.
The ``lna_leakage`` bench therefore takes ``pseudo_res`` and ``lna_ota``
from their schematics, solves the LNA operating point at code 8 and prints
if_pa, the X leakage sum (x_leakage_fa) and ig_over_if. Since the replica runs
at three times the element's density, the forward current is taken from the
element half M1 itself, as its drain-source conductance at zero bias times
U_T. The lna bench keeps
every other figure on the extracted cells.

Magic extracts each finger as a device of its own, which gives every
``pseudo_res`` 107 devices and ``hp_bias`` about 400. With six elements the
lna transient did not finish within its 15 minutes. ``scripts/merge_fingers.py``
joins the fingers that share model, size, gate, bulk and diffusion nets
into one device with ng set to their count and the junction areas and
perimeters summed. It drops devices with every terminal on one net (the
dummies) and keeps the wiring capacitors. The channel names the merged
netlists with the ``extracted`` key of each [[cell]]. On the merged
netlists the string deck gives 16.243 GOhm at typical and 9.636 GOhm at
fast (16.245 and 9.637 on Magic's), and the code deck of ``hp_bias`` gives
ratios of 2.2495 and 2.2422 (2.2495 and 2.2422 on Magic's), each with
``signoff sim`` on a copy of the leaf's configuration that names the merged
netlist.

Results
-------

``signoff run`` on the configuration of each leaf (``signoff/lna_caps.toml``,
``signoff/settle_switch.toml``, ``signoff/pseudo_res.toml``,
``signoff/hp_bias.toml``, ``signoff/lna_ota.toml`` and
``signoff/level_shift.toml``) passes DRC with the kit's KLayout deck and LVS
with Magic and netgen, and ends with SIGNOFF PASS in the CI run of revision
890fa90. Their own rows run on the extracted netlists.

.. list-table:: Rows of the drawn leaves (extracted)
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
   * - cin_cf_ratio, XP side
     - 100 to 110
     - 107.032
     - 107.029
     - 107.035
   * - cin_cf_ratio, XN side
     - 100 to 110
     - 107.034
     - 107.031
     - 107.038
   * - settle_leakage at 50 C, pA
     - 0.1 or less
     - 0.011
     - 0.0034
     - 0.047
   * - string_resistance, GOhm
     - 8 to 32
     - 16.2
     - 16.2
     - 9.6
   * - pair_gm at 50 C, uS per side
     - 150 or more
     - 171.8
     - 166.8
     - 175.6
   * - level_shift x_level at slow, V
     - 0.28 to 0.385 (slow)
     - \-
     - 0.336
     - \-
   * - level_shift shift, V
     - none
     - 0.210
     - 0.264
     - 0.161

The ratio deck drives the inputs and then the outputs differentially with
X held at AC ground, so it counts the coupling from X to the wrong output
against the feedback. Magic extracts 0.49 fF from XP to OUTN and 0.17 fF
from XP to OUTP (XN alike). The first is the fringe of the feedback unit's
top plate onto its own bottom plate, which every input unit also has
(0.47 fF each), so it leaves the ratio at 107. The second comes from the
neighbouring units and moves the ratio by 0.03 %.

The leakage deck holds A at 0.35 V and B at 0.34 V with SETTLE at VSS and
reads the current out of A, at 50 C at every corner.

The gm deck holds both outputs and the sense pins at VCM with voltage
sources, sets both inputs to 0.35 V, feeds 1 uA into IB and reads the
output currents for a differential input at 10 Hz. With the outputs held,
each output current is the transconductance of one side. The schematic gives
171.8 uS at typical and 50 C, as the layout does. The shift deck sets both
outputs to VCM and takes VBL from a diode copy of M33 at the 0.5 uA of M32.
Its row holds the follower output, which is the level of X, to the window
of X at slow and 20 C (0.28 to 0.385 V), where the pair's tail and the
element's gate sink leave the least room.

The string row is five elements in series, as in ``spice/lna.sp``, stepped by 2 mV around 0.35 V
with 100 nA in ideal copies of the two bias diodes of ``hp_bias`` (code 8).
Its limits are the 100 to 400 Hz of the high-pass corner with one 49.6 fF
feedback unit. The deck simulates the five elements themselves, with every
hold switch open on the far end of the string, and gives 14.45, 14.14 and
13.92 GOhm at typical, slow and fast (``signoff run
signoff/pseudo_res.toml``, extracted). These lie within 0.04 % of five
times one element at the same level (the earlier one-element deck with
``signoff sim`` at each corner, extracted), because no current flows in the
string at its operating point and every midpoint sits at the X level.

.. list-table:: LNA with the extracted lna_caps and settle_switch
   (``signoff sim signoff/channel.toml lna --corner typ``)
   :header-rows: 1

   * - Figure
     - extracted
     - schematic
   * - lna.gain_db
     - 40.31
     - 40.34
   * - lna.f_high_hz
     - 7279
     - 7810
   * - feedback factor at 1 kHz
     - 1/130
     - 1/121
   * - loop gain at 1 kHz
     - 6.85
     - 7.38

Both columns are without the estimated wire loads of X and the outputs.
The schematic column was made with ``--schematic``. The array adds about
0.42 pF to each X, mostly as 163 fF between XP and XN (the top plates and
TopMetal2 lines of the two halves lie side by side), which counts twice
for a differential signal, and 99 fF to VSS. The feedback factor falls by
7 %, and the upper edge and the loop gain with it. Both rows still hold.

.. list-table:: hp_bias code deck (``signoff run signoff/hp_bias.toml``, extracted)
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow
     - fast
   * - ratio_15_0
     - 2.18 to 2.32
     - 2.250
     - 2.250
     - 2.242
   * - code8_na
     -
     - 2.007
     - 1.988
     - 2.022
   * - step_7_8_pct
     -
     - 5.24
     - 5.23
     - 5.23

The code deck feeds IB_HP with 100 nA and reads the current of a copy of the
2-finger element source (M6 of ``pseudo_res``) on PR_BIASP, with its drain
at 0.835 V, at codes 0, 7, 8 and 15. The ratio is 27/12 = 2.25 by design
and the step from code 7 to code 8 is 5.26 %.

.. list-table:: LNA and trim with all four leaves extracted (``signoff sim
   signoff/channel.toml BENCH --corner typ``, lna_ota and its followers from
   their schematics)
   :header-rows: 1

   * - Bench
     - Figure
     - typ
   * - lna
     - gain_db (limit 39.5 to 40.5)
     - 40.39
   * - lna
     - f_high_hz (limit 5300 or more)
     - 7179
   * - lna
     - load_error_db, x_guard_mv
     - -0.028, 1.87
   * - lna
     - loop_gain (1 kHz), loop_gain_dc
     - 6.79, 29.1
   * - lna_leakage
     - if_pa, x_leakage_fa, ig_over_if (schematic pseudo_res and lna_ota)
     - 10.13, 21.4, 0.0021
   * - trim
     - untrimmed corner at code 8 (37 C, 1.2 V)
     - 175.9 Hz
   * - trim
     - code, f_low_hz at 20 and 50 C, 1.08 and 1.32 V
     - 11, 199.0 to 207.3 Hz

The trim figures are the same with ``pseudo_res`` alone extracted and
``hp_bias`` from its schematic. At fast the untrimmed corner is 268.8 Hz and
code 0 gives 199.6 Hz at 37 C and 1.2 V (trim bench at fast).

.. list-table:: cmrr bench with the extracted lna_caps and settle_switch
   (``signoff sim signoff/channel.toml cmrr --corner CORNER``, nominal with
   ``--samples 0``)
   :header-rows: 1

   * - Run
     - typ
     - slow
     - fast
   * - nominal, dB
     - 102.11
     - 104.93
     - 100.51
   * - worst of 30 samples, dB
     - 53.25
     - not run
     - not run
   * - worst of 30 samples with ``--schematic``, dB
     - 53.06
     - not run
     - not run

The row asks for 50 dB or more. Both worst cases fall on sample 7 and lie
within 0.2 dB of each other, so the spread comes from the devices' mismatch
and not from the array's wiring.

Design failures
---------------

The first drawn ``lna_caps`` gave the cmrr bench 47.3, 48.1 and 46.4 dB at
typ, slow and fast without mismatch (``signoff sim signoff/channel.toml
cmrr --corner CORNER --samples 0``), against 108 to 114 dB on the
schematic. Its extracted netlist had 101.0 fF from XN and 77.3 fF from XP
to VSS, and 23.65 fF from XN to VSS added to the schematic gave 47.2 dB at
typ (crossings notes, Failures). XN took both end gaps of the alternation
beside the dummy rows and had eight lines to the seven of XP. The spare XP
line between rows 14 and 15 brought XP to 100.9 fF to VSS against 101.0 fF
of XN. The INN line then lay in the middle of each row, and XP had 50.9 fF
to INP and 13.9 fF to INN against 49.3 fF and 15.3 fF of XN to INN and INP.
Moving INN to the head of the row and VSS to the middle gave the balance in
the table of the lna_caps section.

A single 100 um square for CLP and CLN breaks the kit's largest MIM
(MIM.g, 5625 um2). Each is split into two 70.695 um squares, whose area
and edge give the 15.0 pF of the 100 um square within 0.01 %.

The PCell's source and drain Metal1 of a 0.5 um switch covers 0.08 um2,
under the 0.09 um2 of M1.d. Both are extended downwards by 0.4 um.

The first ``level_shift`` drew M3 and M4 with eight fingers each, and LVS
reported W = 64 um against the schematic's 128 um. The sinks were redrawn in
four rows.

In ``lna_ota`` the F1 and F2 via stacks first sat 0.49 um beside a finger
stripe of their own net, which left a 0.2 um notch in Metal1 under the 0.22
um of M1.e (``make rules``). The stacks are now centred on that stripe
(x = -18.41 um and +18.41 um).

With layout keys for Magic's own netlists of ``lna_ota`` and
``level_shift`` in the channel, ``signoff sim signoff/channel.toml lna
--corner typ`` stopped at its X guard (XN 26.6 mV from LSP, outputs at
0.614 V and 0.586 V), although the extracted OTA alone is balanced to the
last digit with its outputs held. With vntol at 1 nV the same deck landed
within 2.33 mV, but its operating point alone took about 5 CPU minutes.
Magic's netlist has one device a finger, 356 in ``lna_ota``. On the merged
netlists (33 devices, as the schematic) the lna bench converges as on the
schematic: gain 40.42 dB, upper edge 7453 Hz and X guard 1.59 mV (``signoff
sim signoff/channel.toml lna --corner typ``, all six leaves extracted).

The first ``hp_bias`` code deck gave a ratio of 1.93 at fast, on the
schematic as well. The thin-oxide trim switches leaked about 2.7 nA each
into the DAC when off (1.32 V, 50 C), which added to the low codes. The
switches M7 to M11 are now thick-oxide NMOS of the same size, and the ratio
is 2.24 or more at every corner.

LVS kept the ``hp_bias`` dummies while their gates sat on the IB_HP rail,
because netgen drops only devices with every terminal on one net. Each
dummy's gate is now contacted under the VSS rail instead.

With the thick-oxide switches the LNA operating point fell back to
ngspice's transient solution, because the nodeset still held the DAC's inner
levels of the thin-oxide switches (D12 at 0.69 V against 0.53 V now). The
generator of the LNA nodeset now leaves out the inner nodes of ``hp_bias``,
and the committed nodeset lost those six lines. The generator itself stops
on a transient operating point in its SETTLE sweep, with the thin-oxide
switches as well, so the nodeset could not be made again.

With Magic's netlists of ``pseudo_res`` and ``hp_bias``, whose fingers are
single devices, the lna bench had not finished after its 15 minutes at
typical. The merged netlists (see pseudo_res in the channel) bring it back to
about 5 minutes.

The thick-oxide marker over M16 came within 0.22 um of the ptap1 strip below
it (TGO.b asks 0.27 um). The marker now starts 0.8 um below the first row.

Open items
----------

The lna bench already reads ``ota_ua`` and ``follower_ua`` from the 0 V
sources ``vota``, ``vib`` and ``vls`` in ``spice/lna.sp``, and the pair's
gate current from ``vos`` in series with XP, so that none of its figures
needs a device name inside the two leaves. ``gm_pair_us`` is solved from the
two .ac runs at 10 Hz, where the OTA output currents through ``vop`` and
``von`` and the X and output voltages give two equations in the
transconductance and the output conductance. It is the OTA's transconductance
at its outputs, which is 4 % under the pair's own gm because part of the
pair's current stays in the folding node. The start-up bench's offset run
steps ``vos`` by the three-sigma offset, which it computes from the
schematic's sizes.

.. list-table:: lna bench at typical (``signoff sim signoff/channel.toml lna
   --corner typ``), device probes with the extracted lna_caps, port probes
   with ``--schematic``
   :header-rows: 1

   * - Figure
     - device probes
     - port probes
   * - gm_pair_us
     - 187.7
     - 180.1
   * - ota_ua
     - 25.759
     - 25.759
   * - follower_ua
     - 2.0499
     - 2.0499
   * - lna.gain_db
     - 40.31
     - 40.34
   * - lna.f_high_hz
     - 7292
     - 7810

The ``lna_margin`` bench finds each device of ``lna_ota`` and
``level_shift`` by its model, gate and channel nets, so it runs on the
extracted leaves (LNA design notes, section Saturation margin).

The ``lna_leakage`` bench reads if_pa and ig_over_if on the schematics of
``pseudo_res`` and ``lna_ota``, so these two figures do not yet follow the
drawn element. The settle switch's share of the X leakage is read from the
0 V sources ``vsp`` and ``vsn`` in ``spice/lna.sp``, because an extracted
switch renames its device. The estimated loads of MP1, MP2, MN1 and MN2
stay, because the wiring between the elements belongs to the lna level,
which is not drawn.
