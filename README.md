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

## Results

The whole channel runs on first-cut transistors at every corner, with the decimator co-simulated in ngspice. Every figure below comes from schematic netlists and was made by `signoff sim signoff/channel.toml BENCH --corner CORNER` before lna_caps, settle_switch, pseudo_res and hp_bias were drawn, unless a design note is named. The lna bench on their extracted netlists is given in the layout notes (Results). Noise figures are estimates from .noise plus the modulator's kT/C. The rows not met and the parts not built are listed in `signoff/pending`.

| Row | Figure | Limit | typ | slow | fast |
|---|---|---|---|---|---|
| lna_gain | lna.gain_db | 39 to 41 dB | 40.29 | 40.28 | 40.29 |
| lna_f_high | lna.f_high_hz | 5300 Hz or more | 7844 | 7307 | 8654 |
| hp_corner | trim.f_low_hz | 100 to 400 Hz | 200 to 208 (code 11) | search not finished | 164 to 284 (code 0), one point timed out |
| noise | noise.irn_uvrms | 6 uVrms or less | 4.33 | 4.10 | 5.25 |
| cmrr | cmrr.cmrr_db | 50 dB or more, 30 samples | 55.1 | 55.3 | 50.9 |
| lna_hd3 (project row) | lna_thd.at2mv_hd3_db | -55 dB or less at slow | -57.79 | -56.45 | -52.75 |
| function_typ, function | channel.gain_db | 38 to 41 dB | 39.64 | 39.53 | 39.85 |
| power | channel.power_uw | 70 uW or less (typ) | 45.42 | 38.71 | 52.71 |
| startup | startup.settle_us | 500 us or less | element gates not settled at code 0 | element gates not settled at code 0 | integrator common modes not settled |
| lna_pm, lna_cm_pm | stability.lna_*pm_deg | 60 deg, 45 deg | no operating point | no operating point | 89.6, 86.6 |
| integrator_pm, integrator_cm_pm | stability.int_*pm_deg | 60 deg, 45 deg | 95.3, 82.0 | no figure | 96.9, 85.4 |

The channel and start-up runs stop with 'timestep too small' at clock edges, where a Newton iterate of the kit's PSP models diverges and leaves NaN behind; both benches continue from the saved state two clock periods before each stop (simulation time notes, Cause of the stops and Continuation after a stop). CPU time of the heavy benches on this machine: the channel run 964, 888 and 887 CPU seconds at typical, slow and fast, the start-up run 507 to 552, the lna bench 4 to 6 minutes and the trim search up to 4 minutes a point.

The CI run of revision 6d192c8 (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 1404 s of wall time, 23 minutes, and 5672 s of CPU time, 94.5 CPU minutes, and ended with SIGNOFF OPEN: 8 of the 21 rows passed (lna_gain, lna_f_high, noise, cmrr, power, function_typ, function and the project's lna_hd3) and every other failed item is listed in `signoff/pending`. In that run the channel bench took 1011, 935 and 989 CPU seconds at typical, slow and fast and the start-up bench 553 to 589.

## Fresh machine

Two commands, each run from a clone on a machine with the tools of the `chip` kind (ngspice with d_cosim, xschem, Icarus Verilog, the IHP SG13G2 PDK under `PDK_ROOT`) and the `signoff` command:

| Command | What it does |
|---|---|
| `make demo` | builds the netlists and the decimator, runs the whole channel at the typical corner, and leaves the words (`build/demo/words.txt`) and a plot of them (`build/demo/words.png`) |
| `make check` | runs the project's tests and `signoff run` on every configuration in `signoff/` |

Both create a Python environment in `build/venv` with the packages that the benches and tests import. `.ci/run` installs the system packages, then runs `make check` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification on the project's benches. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failed item is listed in `signoff/pending`, which holds the rows not met yet with their best figures and every part of the specification not built yet.

## Repository

| Folder | Content |
|---|---|
| `cells/` | leaf cells as xschem schematics; `lna_caps.sch` is typed out by `lna_caps.py` |
| `spice/` | hand-written SPICE levels: lna, integrator, modulator, channel |
| `rtl/` | the decimator in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks and the scripts that measure their figures |
| `model/` | the study of the loop coefficients in Python; the model of the channel is not built yet |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings of the supply, temperature and process ranges, run by `make crossings` outside CI (crossings notes) |
| `tests/` | tests of the measurement scripts and the logic; `tests/cases/` holds their inputs |
| `doc/` | design review (`design_review.rst`) and design notes of each block (`notes/`) |
