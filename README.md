# dilsig-spike

dilsig-spike is one recording channel of an implanted 16-channel cortical neural recording chip on IHP SG13G2. A microwire electrode drives a 40 dB capacitive-feedback LNA whose high-pass corner is set by trimmed MOS pseudo-resistors. A second-order switched-capacitor delta-sigma modulator clocked at 3.2 MHz converts the LNA output, and a sinc3 decimator that divides by 64 delivers 19-bit words at 50 kHz. The pseudo-resistors take their gate bias from a diode-connected replica fed by a 4-bit current DAC, and the production trim procedure that chooses the code is part of the IP. The channel runs from 1.2 V (1.08 to 1.32 V) over 20 to 50 C.

```
 INP --electrode--+--Cin--+ XP                   OUTP      +------------ modulator ------------+
                  |       +-- lna_ota --------+----------->| integ1 -> integ2 -> comparator -> sr |--BS--> decimator --> word[18:0], valid
 INN --electrode--+--Cin--+ XN   (CMFB to VCM)+----------->|   ^ 1-bit DAC from VREFP, VREFN  <--+          |
        Cf from each X to the opposite output      OUTN     +----------------^-------------------+      SETTLE (to lna)
        level_shift: OUTP -> LSP, OUTN -> LSN; 3 x pseudo_res and a settle switch from XP to LSN and from XN to LSP
        hp_bias: TRIM[3:0] -> current DAC (12 + code units) -> PR_BIASP, PR_BIASN      clock_gen: CLK -> P1 P1D P2 P2D and complements
        bias_gen: IBIAS -> mirrors for every OTA and hp_bias
```

The user supplies the clock, the modulator references and one bias current, at the levels at which the project's benches run it:

| Pin | Level | Why |
|---|---|---|
| IBIAS | 1 uA sunk from the pin | it reaches the drain of bias_gen's PMOS diode through the EN switch: a current pushed into the pin leaves every block unbiased, and a larger sink scales every bias current and the power with it |
| VREFP, VREFN | 0.9 V and 0.3 V | the modulator's span of 0.6 V either way, the integrator swings and the words' gain assume them; the bit density is 0.5 + (OUTP - OUTN) / 1.2 V |
| VCM | 0.6 V | the common mode of the LNA outputs and of both integrators |
| CLK | 3.2 MHz, VSS to VDD | the modulator's phases and the decimator's clock; words come every 64 periods |
| EN, TRIM[3:0] | static, VSS or VDD | EN high runs the channel; TRIM is the code that the trim procedure chooses |

## Results

The whole channel runs on transistors at every corner, with the decimator co-simulated in ngspice. The six leaves of the LNA core (lna_ota, level_shift, lna_caps, pseudo_res, hp_bias, settle_switch) are drawn by KLayout scripts in `layout/`, pass the kit's DRC and LVS in their own configurations, and are simulated from their extracted netlists (capacitance only); the modulator, clock and bias cells are still schematics. The schematic columns come from the CI run of revision 6d192c8, in which every cell was a schematic. The extracted columns come from the CI run of revision bd2de0e, with the six LNA leaves extracted, the channel bench ending after nine words and the start-up bench split into the blocks without a clock and the clocked modulator. Noise figures are estimates from .noise plus the modulator's kT/C. The lna_hd3 figures come from the lna_thd bench, which holds the trim code at 8 at every corner; at slow the trim chooses code 11, where HD3 at 2 mV is higher, because it grows with the code (LNA design notes, Distortion of the strings), and there the row fails. The rows not met and the parts not built are listed in `signoff/pending`.

| Row | Limit | schematic typ | schematic slow | schematic fast | extracted typ | extracted slow | extracted fast |
|---|---|---|---|---|---|---|---|
| lna_gain (dB) | 39 to 41 | 40.29 | 40.28 | 40.29 | 40.57 | 40.55 | 40.61 |
| lna_f_high (Hz) | 5300 or more | 7844 | 7307 | 8654 | 7118 | 6670 | 7657 |
| hp_corner (Hz, at 20 and 50 C, 1.08 and 1.32 V) | 100 to 400 | 200 to 208 (code 11) | search not finished | 164 to 284 (code 0), one point timed out | 191.2 to 211.6 (code 8) | 189.3 to 208.6 (code 11) | 203.4 to 213.0 (code 5) |
| noise (uVrms) | 6 or less | 4.33 | 4.10 | 5.25 | 4.60 | 4.37 | 4.94 |
| cmrr (dB, worst of 30 samples) | 50 or more | 55.1 | 55.3 | 50.9 | 63.14 | 62.59 | 62.71 |
| lna_hd3 (dB, project row, at trim code 8) | -55 or less at slow | | -56.45 | | | -55.23 | |
| function_typ, function (dB) | 38 to 41 | 39.64 | 39.53 | 39.85 | 39.96 | 39.79 | 40.14 |
| loop_error (mV, project row) | 3 or less | | | | 0.42 | 0.28 | 0.39 |
| power (uW) | 70 or less (typ) | 45.42 | | | 45.06 | | |
| startup (us) | 500 or less | element gates not settled | element gates not settled | integrator common modes not settled | 153.1 | 145.6 | 155.6 |
| lna_pm, lna_cm_pm (deg) | 60, 45 or more | no operating point | no operating point | 89.6, 86.6 | 91.78, 87.04 | 91.73, 87.47 | 91.82, 86.57 |
| integrator_pm, integrator_cm_pm (deg) | 60, 45 or more | 95.3, 82.0 | no figure | 96.9, 85.4 | 95.28, 82.54 | 78.90, 72.88 | 96.91, 85.80 |
| comparator_decision (ns, project row, schematic) | 0 or more at slow | | | | | 3.61 | |
| x_guard (mV, project row) | 5 or less | | | | 2.15 | 1.22 | 3.48 |
| x_leakage (project row, schematics of pseudo_res and lna_ota) | 0.1 or less | | | | 0.0012 | 0.0004 | 0.0041 |
| lna_saturation (mV, project row, also at 1.08 V and 50 C) | 0 or more at slow and fast | | | | | 21.5 | 16.3 |
| settle_pm (deg, project row) | 45 to 180 | no figure | no figure | 49.5 | 49.05 | 49.29 | 48.46 |

The channel and start-up runs stop with 'timestep too small' at clock edges, where a Newton iterate of the kit's PSP models diverges and leaves NaN behind; both benches continue from the saved state two clock periods before each stop, refuse any run whose log, replay or joined bit stream is not whole, and hold the step near 0.1 ns while the comparator regenerates, because longer steps turned or froze near-zero decisions (simulation time notes, Cause of the stops, Continuation after a stop and Decisions at a near-zero input). The channel bench's words stay within 0.42 mV of the ideal loop driven by the same run's LNA output at every corner. The layout notes give each drawn leaf's own rows, DRC and LVS results, and `make rules` runs the project's own substrate-tie and wide-metal checks on every drawn leaf. `make crossings` runs each block's shortest bench at the crossings of the ranges outside CI (crossings notes), where every row held on revision 15e4ae9.

The CI run of revision 165feeb (`.ci/run` on a clean clone with an empty HOME, 8 cores), whose benches and row figures equal those of revision bd2de0e, took 930 s of wall time, 15.5 minutes, and 3884 s of CPU time, 64.7 CPU minutes, and ended with SIGNOFF OPEN for the channel, 20 of its 27 items passed (the seven open ones are the parts not built yet), and SIGNOFF PASS for each of the six drawn leaves. The channel's whole spec check took 821 s of wall time. The CI runs of revisions bd2de0e and bd6ec0b, with the same benches, took 794 and 877 s and 58.5 and 66.4 CPU minutes, and their channel bench 600.8 to 627.8 and 671.7 to 702.4 CPU seconds, so a bench's CPU time scatters by about 20 % between runs. Every bench run ends within half of its time limit in CPU time, the heavy ones as in the table, and the others as timed at slow with `signoff sim` outside CI on revision bd6ec0b: comparator 76 s (limit 4 minutes), lna_thd 41 s (10), trim at 50 C and 1.08 V 26 s (4), stability 10 s (4), lna_margin 10 s (3), lna_leakage, noise and lna_op 5 to 6 s (5, 5 and 1), and cmrr 78 s for its 30 samples, 2.6 s a run (1).

| Bench | Limit (min) | CPU a run, typ, slow, fast (s) |
|---|---|---|
| channel (CI run of revision 165feeb) | 30 | 696.6, 728.5, 696.2 |
| startup (CI run of revision 165feeb, blocks without a clock, then the clocked modulator) | 10 | 38.9 + 72.2, 36.1 + 77.8, 58.9 + 66.5 |
| lna (signoff sim outside CI on revision bd2de0e, the whole command) | 15 | 214, 174, 217 |

The CI run of revision 890fa90, with the channel bench at 541.5 us and the start-up bench on the whole channel, took 1667 s and 154.0 CPU minutes, of which the channel bench took 1427, 1383 and 1446 CPU seconds and the start-up bench 1085 to 1187.

## Fresh machine

Two commands, each run from a clone on a machine with the tools of the `chip` kind (ngspice with d_cosim, xschem, Icarus Verilog, the IHP SG13G2 PDK under `PDK_ROOT`) and the `signoff` command:

| Command | What it does |
|---|---|
| `make demo` | builds the netlists and the decimator, runs the whole channel at the typical corner with a progress line after each ngspice run (about a quarter of an hour), and leaves the words (`build/demo/words.txt`) and a plot of them (`build/demo/words.png`) |
| `make check` | runs the project's tests and `signoff run` on every configuration in `signoff/` |

Both create a Python environment in `build/venv` with the packages that the benches and tests import. `.ci/run` installs the system packages, then runs `make check` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification on the project's benches. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failed item is listed in `signoff/pending`, which holds the rows not met yet with their best figures and every part of the specification not built yet.

## Repository

| Folder | Content |
|---|---|
| `cells/` | leaf cells as xschem schematics; `lna_caps.sch` is typed out by `lna_caps.py` |
| `layout/` | the KLayout scripts that draw the LNA-core leaves from the kit's PCells (`make layout`, pictures by `make plots`) |
| `scripts/` | the project's own rule checks on GDS, the finger merge of extracted netlists, and the plot of the channel's words |
| `spice/` | hand-written SPICE levels: lna, integrator, modulator, channel |
| `rtl/` | the decimator in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks and the scripts that measure their figures |
| `model/` | the ideal second-order loop, the sinc3 with the RTL's arithmetic and the study of the loop coefficients in Python; the model of the channel is not built yet |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings of the supply, temperature and process ranges, run by `make crossings` outside CI (crossings notes) |
| `tests/` | tests of the measurement scripts and the logic; `tests/cases/` holds their inputs |
| `doc/` | design review (`design_review.rst`) and design notes of each block (`notes/`) |
