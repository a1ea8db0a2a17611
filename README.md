# pumice-boost

pumice-boost is a low-noise amplifier for the 401 to 406 MHz MedRadio band, built from the 1.8 V devices of the SkyWater sky130A PDK. It is the front end of the wake-up radio in an implant sensor chip, which listens for a few hundred microseconds in each period. The LNA therefore switches off hard, to about a nanoampere, and is back at full gain within 2 us of its enable. A low-power mode, selected by the LP pin, runs it on 1.58 mW in place of 2.85 mW at tt, for 19.6 dB of gain and 5.2 dB of noise figure.

The amplifier is an inductorless common-gate stage. The common-gate device M1 matches the 50 ohm port with its own transconductance, boosted by a current-reuse CMOS inverter (M2, M3) that drives M1's gate in antiphase with the input. The effective transconductance is gm1(n + A), where A is the inverter's inverting gain at 403 MHz, so M1 runs at a quarter of the current that a plain common-gate stage would need for the same match. The inverter is AC-coupled from RFIN, self-biased at its trip point through R_F, loaded by R_OUT to hold A near 4, and fed from the mirrored source M4, which sits directly on VDD. A source follower drives the passive mixer that follows. The technique follows *A 170 uW Low Noise Amplifier Using Current Reuse Gm-boosting Technique for MedRadio Applications* (Kim and Kwon), Section II.

## Block diagram

```
 VDD ──┬── lna_power: header (gate ENB) ──── VDDI ── R_L, follower M6, lna_bias
       ├── M4 (gate VBP) ── TOP, C_TOP ── inverter M3/M2 ── VSS
       └── lna_ctrl: EN ─► ENI, ENB, PRE, PREB
 IREF ── switch ─► lna_bias ─► VBN (sink M5), VBF (sink M7), VBP (M4), VB1 (gate of M1)

 RFIN ──┬── C_IN ─► inverter (R_F, R_OUT to C_OUT) ─► C_C ─► gate of M1 (R_G from VB1)
        └── source of M1 ── sink M5 ── VSSI ── lna_power: footer (gate ENI) ── VSS
            drain of M1 ── R_L ── VDDI
            drain of M1 ─► follower M6 (sink M7) ─► RFOUT
```

| Cell | Contents |
|---|---|
| `lna_core` | M1, R_L, the inverter M2/M3 with R_F, C_IN, R_OUT and C_OUT, M4 with C_TOP, C_C with R_G and its precharge switch, sink M5, follower M6 with sink M7, VDDI decoupling |
| `lna_bias` | IREF switch, reference diode, mirror branches for VBN, VBF and VBP (eight M4 units as its diode, four over four, on VDD), VB1 replica of M1, RC filters, precharge copies that replicate each branch, power-down clamps |
| `lna_ctrl` | EN buffer, ENI = EN or DEL, slow ENB for the header, PRE one-shot from an RC delay, LP input gated by EN, a one-shot on each LP edge for PRC, and the break-before-make drive of the switched gate lines |
| `lna_power` | header pfet (52 um) from VDD to VDDI, footer nfet (24 um) from VSSI to VSS |

The leaf cells are xschem schematics in `xschem/`. lna_core is also drawn, by `layout/lna_core.tcl` (see `doc/layout.rst`), and every row simulates its extraction. The level above is `spice/pumice_boost.spice`, which carries estimated wire loads between the cells.

## Results

Every row is simulated on the extraction of lna_core with the schematics of the other three cells. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and MIM high), ff_hot (ff, 1.98 V, 85 C, resistors and MIM low), ss_hot (ss, 1.62 V, 85 C, resistors and MIM high) and ff_hot_1v62 (ff, 1.62 V, 85 C, resistors and MIM low). The mismatch rows take 30 fixed-seed samples at tt.

The tables below are from one `signoff run signoff/pumice_boost.toml` on the final circuit (84 units in M4, 34 in M7, a stacked VBP diode, the precharge switch across R_F, precharge copies shaped like their branches, and the low-power mode), which took 31 min 13 s on 8 cores and 189 CPU-minutes. `doc/datasheet.rst` gives the same figures as a datasheet. The first table is the full mode, LP low.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_hot_1v62 |
|---|---|---|---|---|---|---|
| Gain over 401 to 406 MHz (dB) | at least 15 | 24.95 | 23.04 | 21.77 | 24.16 | 20.69 |
| S11 over 401 to 406 MHz (dB) | at most -8 | -21.30 | -20.85 | -23.61 | -27.79 | -19.05 |
| Noise figure at 403 MHz (dB) | at most 5 | 3.73 | 4.22 | 4.68 | 4.63 | 4.84 |
| IIP3 (dBm) | at least -20 | -18.22 | -17.81 | -16.77 | -18.80 | -16.72 |
| Wake-up from EN (us) | at most 2 | 0.30 | 0.25 | 0.30 | 0.37 | 0.27 |
| Gain after wake-up (dB) | at least 15 | 24.96 | 23.05 | 21.77 | 24.18 | 20.69 |
| Power-down current (nA) | at most 200 | 0.51 | 0.27 | 2.05 | 1.06 | 1.65 |
| Active power (mW) | at most 3, at tt | 2.85 | 1.69 | 3.25 | 2.48 | 2.54 |
| Loop gain margin (dB) | at least 10 | 55.1 | 56.5 | 31.8 | 31.3 | 32.0 |
| Loop phase margin (deg) | at least 45 | 62.9 | 61.5 | 67.7 | 61.3 | 69.0 |
| Start-up after a 10 us ramp (us) | at most 2 | 0 | 1.19 | 0 | 0.15 | 0 |
| Inverter current (mA) | 0.8 to 1.0, own row | 0.880 | 0.374 | 0.914 | 0.845 | 0.874 |
| Model gain error (dB) | at most 1 | 0.070 | 0.056 | 0.078 | 0.036 | 0.088 |
| Model reflection error | at most 0.03 | 0.0004 | 0.0004 | 0.0016 | 0.0003 | 0.0003 |
| Model noise-figure error (dB) | at most 0.3 | 0.001 | 0.001 | 0.014 | 0.001 | 0.014 |

The power row applies at tt only, and the active power at the other corners is printed by the same `supply` runs. The wake-up time is the slower of two power-down start states, and both gave the same figure at every corner. The three model rows between the fit's grid lines give gain errors of 0.070, 0.396 and 0.116 dB, reflection errors of 0.0010, 0.0186 and 0.0013 and noise-figure errors of 0.002, 0.194 and 0.009 dB for the tt, ss and ff cards (`doc/model.rst`).

| Mismatch row (30 samples at tt) | Limit | 94 units, two diode units | Final circuit, full mode | Final circuit, low power |
|---|---|---|---|---|
| Gain, lowest (dB) | at least 15 | 24.51 | 24.54 | |
| S11, highest (dB) | at most -8 | -17.63 | -19.55 | |
| Noise figure, highest (dB) | at most 5 | 3.77 | 3.80 | |
| Active power, highest (mW) | at most 3; 1.7 in low power | 3.106 | 2.951 | 1.637 |
| Active power, mean plus 3 sigma (mW) | design target | 3.18 (nominal plus 3 sigma) | 2.969 | 1.651 |
| Inverter current (mA) | 0.8 to 1.0 | 0.866 to 0.957 | 0.852 to 0.913 | |
| Inverter current spread (sigma/mean) | at most 0.035 | 0.027 | 0.013 | |
| Common-gate current spread (sigma/mean) | at most 0.05 | 0.038 | 0.021 | |
| Follower current spread (sigma/mean) | at most 0.05 | 0.043 | 0.023 | |

The first column is from the extracted core before design review DR21, and the other two from the `signoff run` above. The low-power mode's mismatch rows hold its power only. On an earlier design, `signoff sim` of `ac` and `noise` drew 30 samples at each of the other four corners too, and the worst noise figure of those was 4.92 dB at ff_hot_1v62; the sign-off run draws samples at tt only. The inverter current misses its own row at ss_cold, where the stack runs out of headroom (design review DR14, five attempts in `doc/failures.rst`; M2 and M3 as low-threshold devices would give 0.88 mA there, at 0.17 dB more noise figure at ff_hot_1v62 on the schematic). On the schematic, before lna_core was drawn, the same rows gave 27.09, 26.07, 23.61, 26.99 and 22.48 dB of gain and 3.50, 3.90, 4.36, 4.28 and 4.50 dB of noise figure at the five corners. The extraction costs about 1.5 to 2.5 dB of gain and up to 0.3 dB of noise figure.

### Design targets

Before the core was drawn, the schematic was held to tighter targets than the rows at the five corners and at the eight crossings of `doc/crossings.rst`. The noise figure and IIP3 targets were missed by 0.01 dB with 94 units in M4 and 36 in M7, and by 0.07 dB since those were cut for the active power under mismatch. Both are listed in `signoff/pending`. The figures below are from the present schematic (`signoff sim ... --schematic --samples 0` of `ac`, `noise` and `twotone` at the five corners and, through `runs/crossings.toml`, at the eight crossings, with `twotone` at ss_hot alone).

| Target | Worst on the schematic | Where |
|---|---|---|
| Noise figure at most 4.5 dB | 4.57 dB | crossing ss_hot_res_low |
| IIP3 at least -18.5 dBm | -18.57 dBm | ss_hot |
| S11 at most -10 dB | -12.98 dB | crossing ff_cold |
| Inverter current 0.8 to 1.0 mA | 0.39 mA | ss_cold (DR14) |
| Gate-resistance term at most 0.05 dB | 0.038 dB | ff_hot, extracted, with the contacts (DR24) |

The three follower currents tried against the noise figure and IIP3, and the five attempts on the active power under mismatch, are in `doc/failures.rst`. The 3 mW row leaves no room for more current.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and RF ground |
| RFIN | input | source of M1, from the 50 ohm port through an off-chip 100 pF DC block |
| RFOUT | output | follower output, AC-coupled inside the mixer |
| EN | input | 1.8 V CMOS, high enables |
| IREF | input | 10 uA pushed in from VDD by the chip's reference, which is off in power-down. The reference must deliver its 10 uA by the time EN rises. The wake-up figures are for a reference switched on with EN, and one that comes up 600 ns after EN fails the 2 us wake-up at ss_cold. The pin sits at 0.68 to 0.76 V over the five corners and the crossings, so the reference's output must hold 10 uA down to 0.86 V below a 1.62 V supply |
| LP | input | 1.8 V CMOS, high selects the low-power mode. It acts only while EN is high, and while EN is high a weak pull-down of a few microamperes holds a floating pin in the full mode. With EN low the pin draws no current at any level |

The IREF range is from `iref_v` of the `ac` testbench on the schematic, fed by the pfet mirror of `benches/environment.spice`.

## Running

You need the sky130A PDK under `$PDK_ROOT`, ngspice, xschem, Magic, OpenVAF, Python 3 (with numpy, scipy, scikit-rf, matplotlib and pytest from `requirements.txt`, which the Makefile installs into `.venv`) and the sign-off command `signoff`, which is installed on the design machines and is not part of this project. `signoff` builds nothing. It simulates the testbenches of `signoff/pumice_boost.toml` at every corner and holds each figure to the specification, checks the layout of lna_core in `signoff/lna_core.toml` (DRC, LVS and extraction), and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

The main job builds the netlists and runs every testbench once at the typical corner:

```
make typical
```

The tests build everything, run the Python tests, print the noise budget at tt and ff_hot, run `signoff run` on each configuration in `signoff/`, and print `signoff/pending`:

```
make check
```

`make check` is what CI runs, through `.ci/run`. The layout is drawn first by `make layout`, and the model is compiled by `make model`. The extracted core has one transistor per finger, so the `wake` testbench is the longest. It runs to 4 us after EN, and its two start states run as two ngspice processes at once. At tt one corner took 7 min 44 s on two cores and 14.8 CPU-minutes, against 10 min 35 s and 21.0 CPU-minutes when the run went on to 6 us after EN, with the same wake-up time and a settled gain 0.001 dB lower (`/usr/bin/time signoff sim signoff/pumice_boost.toml wake --corner tt`). On the final circuit, on 8 cores, `signoff run signoff/pumice_boost.toml` took 31 min 13 s and 189 CPU-minutes, `make test` 70 s and 2.2 CPU-minutes, `make budget` 32 s and 0.8 CPU-minutes and `signoff run signoff/lna_core.toml` 19 s, so `make check` needed about 195 CPU-minutes. The supply testbench then took its currents from the operating point in place of two 2 us transients, with the same figures within 0.03 %, and its 62 runs at tt, the 60 mismatch samples included, now take 4.2 CPU-minutes (`signoff sim signoff/pumice_boost.toml supply --corner tt --samples 30 -j 4`), against an estimated 25 to 30 before (from the file times of the earlier run's folders), so `make check` should need about 170 CPU-minutes on a machine of the same speed. A `.ci/run` on a clean clone after that change took 46 min 46 s and 292 CPU-minutes on the same machine, which was loaded then: one mode-switch run took 18 CPU-minutes against about 10 earlier, and the supply testbench took about 7 process-minutes against 57 in the run before the change. The wake-up rows (five corners in the full mode, two in the low-power mode), the two-tone runs and the three mode-switch runs take most of it. The CPU time of the same work varies with the machine's load: a `.ci/run` on a clean clone of the commit before that change took 47 min 29 s and 298 CPU-minutes, against the 189 CPU-minutes of the same `signoff run` two hours earlier, and every testbench ran about 1.5 times slower.

The recorded runs (supply ramps of 1 us and 100 us, EN low pulses of 5, 20 and 100 ns after a wake-up, and EN low intervals of 10 us and 1 ms), the crossings of the corners, the model's fit and the datasheet's runs are not part of CI. You make them with the commands below. Their figures are kept in `doc/recorded_runs.rst`, `doc/crossings.rst`, `doc/model.rst` and `doc/datasheet.rst`:

```
make recorded
make crossings
make model-fit
make touchstone
make datasheet
```

`make model-fit` reruns the fit on the present design and rewrites `model/pumice_boost_parameters.spice`, which you then commit. `make touchstone` writes one Touchstone file per corner under `build/touchstone`, and `make datasheet` runs the datasheet's testbenches under `build/datasheet` and draws its plots into `doc/`. `make signoff` and `make check` compile the model first, and `.ci/run` stops if `openvaf` is missing.

| Testbench | Figures |
|---|---|
| `benches/ac.sp` | lowest gain and highest S11 over 401 to 406 MHz, branch currents |
| `benches/noise.sp` | noise figure at 403 MHz from `.noise`, with the port resistor taken at 290 K |
| `pumice/budget_deck.py` | the noise testbench again, then every core device alone at its operating point, for `make budget` |
| `benches/twotone.sp` | IIP3 from tones at 402 and 404 MHz, at -40 and -35 dBm, by `pumice.twotone` |
| `benches/wake.sp`, run by `pumice/wake_deck.py` | wake-up time and settled gain of a -50 dBm tone after EN rises, from two held power-down states (lna_core discharged, VDDI at VSS or at VDD) run side by side, by `pumice.wake`; the slower wake-up and the lower gain are printed, and nothing if the two gains differ by more than 0.1 dB |
| `benches/supply.sp` | active power with the reference on, and power-down current with it off, each from the operating point, since every source is DC |
| `pumice/loop_deck.py` | gain and phase margins of the gm-boost loop, by `pumice.loop` |
| `benches/startup.sp` | settling of the supply current after a 10 us supply ramp with EN following it, against a normal EN wake-up at the same corner, by `pumice.startup` |
| `benches/wake_pulse.sp` | recovery of the gain after an EN low pulse, with PRE and the bias lines, by `pumice.wake_pulse` (recorded runs only) |
| `benches/wake_hold.sp` and `benches/wake_return.sp`, run by `pumice/wake_hold_deck.py` | an EN low interval as its own coarse transient with the tone off, then the recovery from its node voltages, by `pumice.wake_hold` (recorded runs only) |
| `pumice/model_bench.py` | the extracted core and the model side by side at 403 MHz, ac and noise only: gain, reflection and noise-figure errors |
| `pumice/sparameter_deck.py` | two-port S-parameters with noise parameters from ngspice's `sp`, written as Touchstone through scikit-rf (`make touchstone` only) |
| `benches/datasheet/` | gain, S11 and noise figure from 300 to 500 MHz, two-tone levels of -45, -30 and -25 dBm, and the input 1 dB compression point from a single tone at -40 to -10 dBm by `pumice.compression`, for the datasheet (`make datasheet` only) |
| `pumice/model_deck.py` | a plain testbench with the model in place of the IP, for the model's two-tone, compression, EN pulse and supply ramp comparisons (`make datasheet` and `make recorded` only) |
| `benches/cells/` | block testbenches of lna_bias, lna_ctrl and lna_power, run by `make cells` |

Every testbench drives RFIN from a 50 ohm port through a 100 pF DC block with 0.2 pF of pad, feeds VDD through 1 ohm and EN through 500 ohm with 1 ns edges, and pushes the 10 uA reference from VDD with 10 Mohm and 1 pF across it. RFOUT drives a 2 pF cap_mim_m3_1, then two nfet_01v8 switches (10/0.15 um, gates at VDD) in parallel into a 1 kohm baseband load to ground. Gain is taken from RFIN to that load. These are in `benches/environment.spice`.

## Power

The active power is 2.85 mW at tt and 1.8 V on the extracted core in the full mode, against the 3 mW limit of the specification, and 1.58 mW in the low-power mode, near the aim of about 1.5 mW of the specification's introduction. At tt the current splits as follows (`signoff sim signoff/pumice_boost.toml supply --corner tt` and `ac --corner tt`, each without and with `--at lp=1`):

| Branch | Full mode (mA) | Full mode (mW) | Low power (mA) | Low power (mW) | What it buys |
|---|---|---|---|---|---|
| Inverter M2, M3 from M4 | 0.88 | 1.58 | 0.423 | 0.76 | the boost Gm of about 28 mS, the largest noise term, 0.9 of F - 1 at ff_hot |
| Common-gate M1 and sink M5 | 0.30 | 0.54 | 0.243 | 0.44 | the 50 ohm match with the boost, and the gain |
| Follower M6 and sink M7 | 0.34 | 0.61 | 0.153 | 0.27 | IIP3 with the mixer's load, -18.80 dBm at ss_hot in the full mode |
| Bias, reference and control | 0.06 | 0.11 | 0.060 | 0.11 | the four bias lines and their precharge |

Every branch mirrors the 10 uA reference, so the branches move together under mismatch. In 30 mismatch samples at tt the active power lies between 2.762 and 2.951 mW in the full mode, with a mean of 2.854 mW and a sigma of 0.038 mW, so the mean plus three sigma is 2.97 mW (`signoff run signoff/pumice_boost.toml`, final circuit). Before the R_F switch was added the same samples gave a sigma of 0.050 mW and 2.98 mW. The row `power_mismatch` holds every sample to the 3 mW limit. The spread is kept down by the VBP diode, which is a stack of eight M4 units (four in parallel over four) at 20 uA, and by the pfet mirror outputs MPBN, MPF and MPB1, which are stacks of two units over two from the same gate. The stack needs the V_SG of a single unit at about 10.4 uA, so each of the 84 units of M4 carries that current, while the stacked outputs carry half the diode's 20 uA. The remaining spread comes from the testbench's reference (0.97 %), from MREF against MSNK (0.68 %) and from the follower's diode MFD against M7 (2.64 %), read from 30 samples of `ac` before the R_F switch was added.

Each part is held by a row at its worst corner. The inverter at 0.55 mA gave 6.3 dB of noise figure at ff_hot, and the follower at 0.23 mA gave -19.1 dBm at tt (`doc/failures.rst`). The noise figure at ff_hot_1v62 and IIP3 at ss_hot are within 0.16 and 1.20 dB of their rows on the extracted core. Cutting the follower further costs IIP3 at ss_hot quickly (30 units of M7 gave -19.07 dBm on the schematic), and cutting the inverter costs noise figure at ff_hot_1v62, so the full mode takes no more current out for the aim, and the low-power mode below answers it at tt.

## Low-power mode

LP high, while EN is high, selects the low-power mode. It turns off 44 of the 84 source units of M4, 6 of the 31 sink units of M5 and 19 of the 34 sink units of M7 at their gates: their gate lines VBPS, VBNS and VBFS are pulled to their rails instead of joined to VBP, VBN and VBF. Nothing is switched in series with a stack, so the headroom at ss_cold is the same in both modes. The units of each group are interleaved with those that stay on (`doc/layout.rst`). LP is gated by EN in lna_ctrl, so EN low powers everything down at any LP level, and the pin draws no current then. Each LP edge while EN is high fires PRC, a precharge of VBP, VBN, VBF and VB1 of 151 to 206 ns that also shorts R_G, and the switched lines break before they make (`ctrl_mode`, 0.7 to 1.8 ns between JOIN and PULL).

The mode's rows are project rows with `at = {lp = 1}` in `signoff/pumice_boost.toml`. They hold gain and S11 to the specification's limits at every corner, the power-down current to 200 nA at every corner, the noise figure to 5 dB and IIP3 to -22 dBm at tt, the active power to 1.6 mW at tt and 1.8 V and to 1.7 mW in each of 30 mismatch samples, the wake-up to 2 us at tt and ss_hot, and the supply current of that wake-up run to 1.0 mA, which a run in the full mode exceeds. A switch of LP while EN is high must bring the gain back within 1 dB of the new mode's final gain within 2 us in both directions (`mode_switch`, at tt, ss_hot and ss_cold). The noise figure row is out of reach: 5.18 dB at 1.58 mW, because the 5 dB point lies about 0.04 mW above the power row on the extraction. Its three records are in `doc/attempts/`, and it stays in `signoff/pending`.

The figures of the mode, from the same `signoff run` as the results above, on the extracted core with LP high:

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_hot_1v62 |
|---|---|---|---|---|---|---|
| Gain over 401 to 406 MHz (dB) | at least 15 | 19.61 | 19.50 | 16.51 | 18.02 | 15.53 |
| S11 over 401 to 406 MHz (dB) | at most -8 | -15.01 | -12.79 | -10.75 | -11.23 | -9.83 |
| Noise figure at 403 MHz (dB) | at most 5, at tt | 5.18 (unmet) | 5.05 | 6.56 | 6.48 | 6.82 |
| IIP3 (dBm) | at least -22, at tt | -21.14 | -21.57 | -19.00 | -20.92 | -18.82 |
| Active power (mW) | at most 1.6, at tt | 1.581 | 1.151 | 1.787 | 1.391 | 1.403 |
| Power-down current (nA) | at most 200 | 0.51 | 0.27 | 2.09 | 1.06 | 1.68 |
| Wake-up from EN (us) | at most 2, at tt and ss_hot | 0.30 | 0.27 | 0.30 | 0.40 | 0.30 |
| Supply current after wake-up (mA) | at most 1.0, at tt and ss_hot | 0.878 | 0.711 | 0.903 | 0.859 | 0.866 |
| Mode switch, LP rising / falling (us) | at most 2, at tt, ss_hot and ss_cold | 0.10 / 0.30 | 0.27 / 0.45 | | 0.12 / 0.40 | |
| Model gain error (dB) | at most 1 | 0.099 | 0.108 | 0.131 | 0.178 | 0.195 |

With the mixer's two switches in series with the 1 kohm load, one on each side of it, the low-power gain at ff_hot_1v62 fails 15 dB. The figures of the corners where no row holds them are printed by the same run, except IIP3, the wake-up and its supply current at those corners, which are from the low-power runs of `make model-fit` on the same circuit. In 30 mismatch samples at tt the active power lies between 1.525 and 1.637 mW, with a mean of 1.585 mW and a sigma of 0.022 mW, against 1.7 mW for every sample. With EN low and LP at half the supply the power-down current is 0.27 to 2.07 nA (`doc/recorded_runs.rst`). The mode is made for the typical corner: at the hot corners its noise figure is 6.5 to 6.8 dB, which the printed stretch row `nf_lp_corners` shows and `signoff/pending` lists.

### Average current in the wake-up radio

The specification's wake-up radio listens for 280 us every 1.14 s, the example of *Design Trends of CMOS Ultra-Low-Power Radio Circuits for Wireless Sensor Nodes*, Section II, equation (1). The LNA's share of the average current is its active current times the duty cycle of 2.46e-4 plus its power-down current for the rest of the period. The wake-up of about 0.3 us adds 0.1 % to the listening time and is left out.

| Mode | Active current at tt, 1.8 V (mA) | Power-down current (nA) | Average current (nA) |
|---|---|---|---|
| Full | 1.582 | 0.51 | 389 |
| Low power | 0.878 | 0.51 | 216 |

The low-power mode cuts the LNA's share by 173 nA, or 44 %. The currents are from `signoff sim signoff/pumice_boost.toml supply --corner tt` on the final design, with and without `--at lp=1`.

## Logic

pumice-boost has no clocked or synthesisable logic. `lna_ctrl` is a handful of transistor-level gates with an RC delay, and it is simulated as part of every testbench. The sign-off checks that need logic (a self-checking bench around the model, a reset test in Icarus, the OpenROAD flow with its slack at slow and fast corners, and a planted logic fault) therefore have nothing to judge.

## Noise budget

`make budget` runs the `budget` testbench at tt and ff_hot and prints each term of the noise factor beside the grouped `.noise` contributions of the same run. The terms follow equation (3) of the reference's Section II, extended by R_OUT, the sink, the follower and the bias, and every device enters with its own noise from the kit's model at its operating point.

The testbench is a command bench on the lna_core netlist that signoff supplies, so the models, corner and temperature are signoff's. `pumice.budget_deck` first runs the deck of the noise testbench unchanged, whose `show` tables give the operating point of every device. It then runs one deck in which a copy of each core device (its own netlist line, so W, L, nf and the junction areas are kept) sits alone between ideal sources at the vgs, vds and vbs of its device. The drain currents of all copies are summed into one output, so a single `.noise` analysis gives each device's drain current noise density S_id, and its channel noise factor is gamma = S_id/(4kT gm). Devices whose lines differ only in their name share one copy. Note that `show` reports the voltages inside the series resistances and gives a pfet's voltages with an nfet's sign, so each copy's sources are moved in six fixed steps until its own `show` matches, and the copies' currents must then agree with the circuit's within 1%. The resistors R_L, R_F, R_G and R_OUT are copied the same way at zero bias.

The devices are found by connectivity in lna_core, so the extracted netlist, with the layout's own device names, is read the same way. ngspice's `show` cuts names to 21 characters, and a cut name that could belong to devices on different nets is an error.

| Group | Found as |
|---|---|
| M1 | nfet, gate on G1, a diffusion on D1 |
| M2, M3 | nfet and pfet, gate on XIN, a diffusion on XOUT |
| M4 | pfets, gate on VBP, a diffusion on TOP |
| M5 | nfets, gate on VBN, a diffusion on RFIN |
| M6 | nfet, gate on D1, a diffusion on RFOUT |
| M7 | nfets, gate on VBF, a diffusion on RFOUT |
| R_L, R_F, R_G, R_OUT | resistors between D1 and VDDI, XIN and XOUT, G1 and VB1, XR and XOUT |
| precharge | transistors between G1 and VB1 |
| C_TOP, C_C | MIM capacitors between TOP and VSS, and between G1 and XOUT |

Each noise is carried to the output through a small-signal model of the input. M1 is a boosted common-gate device whose channel current is -(gm1 (1 + A) + gmb1) v(RFIN) + gds1 (v(D1) - v(RFIN)), where A is the boost taken from the ac analysis, and the remaining admittances at RFIN and D1 are found from the signal there. The two nodal equations then give the output for a current at RFIN (the sink, R_F), at D1 (R_L) and across M1. A noise current at XOUT reaches the gate of M1 through the inverter's output impedance |v(XOUT)/v(XIN)|/(gm2 + gm3) and the C_C divider. Any missing table, unreadable row or missing device stops the budget with an error.

The gate resistance is in no model (rgatemod = 0), so the budget adds it from the drawn geometry. A finger of width W/nf and length L is R_sq W/(nf L) end to end, and a distributed gate fed from both ends acts as a twelfth of that (a third of each half in parallel). Each finger end is fed through one poly contact (licon) and one via to metal 1 (mcon), so each end adds R_c = 152 + 9.3 ohm, and the two ends in parallel add R_c/2 in series. The nf fingers are in parallel, so R_g = (R_sq (W/nf)/(12 L) + R_c/2)/nf, with R_sq = 48.2 ohm/sq. The sheet and contact figures are the typical values of the extraction section of the PDK's Magic technology file (sky130A.tech); its high-end figures are 252 and 23 ohm for the two contacts. Its noise 4kTR_g is carried like a gate voltage of M1, M2, M3 and M6.

The follower's output is taken as a source gm6 Z_F v(D1) behind Z_F, driving the loop Z_L of the mixer's MIM, the two switches and the 1 kohm baseband load. Z_L is R_BB divided by the ac gain from RFOUT to BB, and the loaded follower gain gm6 (Z_F || Z_L) gives Z_F. The channel noise of M6 and M7 is a gate voltage i/gm6. The switches, held on at zero drain-source voltage, are a series noise of 4kT/gds with gds from the operating point, and R_BB's own noise reaches BB through (Z_F + Z_L - R_BB)/R_BB; both are referred to the gate through gm6 Z_F.

`make budget` fails when a main term (at least 10% of F - 1 in `.noise`) lies more than 25% from its `.noise` contribution, when the budget's total is more than 0.3 dB from `.noise`, or when the gate-resistance term exceeds 0.05 dB. A miss that is known can be listed in `signoff/pending` under a key such as `budget_m1_ff_hot` (the term in lower case and the corner), and `make budget` then prints it as a listed miss without failing. A listed key under which nothing misses fails. None is listed now. The figures below are from `make budget` on the extracted core of the final circuit.

| Term (F - 1) | tt budget | tt `.noise` | ff_hot budget | ff_hot `.noise` |
|---|---|---|---|---|
| M1 | 0.169 | 0.194 | 0.322 | 0.344 |
| inverter M2, M3 | 0.687 | 0.776 | 0.876 | 0.975 |
| R_OUT | 0.038 | 0.043 | 0.061 | 0.067 |
| load R_L | 0.101 | 0.096 | 0.184 | 0.171 |
| sink M5 | 0.143 | 0.136 | 0.154 | 0.145 |
| R_F and R_G | 0.005 | 0.008 | 0.007 | 0.012 |
| follower, mixer, load | 0.086 | 0.093 | 0.190 | 0.203 |
| bias lines | 0.006 | 0.015 | 0.008 | 0.023 |
| gate resistance | 0.020 | | 0.026 | |
| NF (dB), without R_g | 3.49 | 3.73 | 4.47 | 4.68 |
| NF (dB), with R_g | 3.53 | | 4.51 | |

Every main term lies within 13% of `.noise` at both corners, and the totals without R_g are 0.24 and 0.21 dB low. The gate resistance is 5.1, 2.1, 1.6 and 6.3 ohm for M1, M2, M3 and M6, most of it the contacts, and adds 0.037 dB at tt and 0.038 dB at ff_hot (0.030 to 0.038 dB at the five corners). Without the contacts it was 2.9, 1.2, 0.9 and 3.6 ohm and 0.021 and 0.022 dB (design review DR24). The R_F and bias terms are below the main share and read a third to a half of `.noise`, because they leave out the correlated parts of R_F's noise and the bias lines beyond M4.

| Device | gamma at tt | gamma at ff_hot |
|---|---|---|
| M1 | 1.28 | 1.20 |
| M2 | 1.38 | 1.36 |
| M3 | 1.03 | 1.15 |
| M4 unit | 0.97 | 0.99 |
| M5 unit | 2.12 | 2.18 |
| M6 | 1.53 | 1.62 |
| M7 unit | 2.12 | 2.21 |

The factors include the kit's flicker noise at 403 MHz, which is about a tenth of an nfet's channel noise. The poly resistors make 1.00 of 4kT/R at tt and 0.97 at ff_hot.

## Stability

The gm-boost loop is measured by the `loop` testbench, which breaks it at the gate of M1 and injects there by Middlebrook's method. `pumice.loop_deck` takes the lna_core netlist that signoff supplies, moves the gate of every nfet whose gate is on G1 and whose drain or source is on D1 to a node of its own, and places a series voltage source and a shunt current source between that node and G1. M1 is found by its connections, so an extracted netlist with renamed devices is broken the same way, and the count of devices found may not exceed the fingers of M1 in the schematic. The other cells come from their schematics, and the environment is that of every testbench. Both injections are swept from 1 kHz to 20 GHz at 100 points per decade with the 50 ohm port, and again with 16.7 ohm and 150 ohm sources.

`pumice.loop` forms the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), which is positive at mid-band for this negative-feedback loop. At every unity crossing the phase margin is the angle between T and -1 (180 + arg T where T lags, and the same angle on the leading side below the high-pass corners). At every crossing of the negative real axis the gain margin is the distance of |T| below 0 dB. The figures are the smallest over every crossing and every source. Where |T| never reaches 0 dB, the phase margin is 180 deg only if |T| at 403 MHz lies within 20 dB of unity, and the run fails otherwise. Where T has no phase crossing, the gain margin is taken at each end of the sweep whose phase lies within 90 deg of -180 deg and at every point within 10 deg of it. A run that cannot be measured prints no figure.

The figures below are the smallest over the three sources. The extracted ones come from the `signoff run` of the results table, in the full mode, and the schematic ones from `make crossings`, before the core was drawn.

| Corner | Gain margin (dB) | Phase margin (deg) | Netlist |
|---|---|---|---|
| tt | 55.1 | 62.9 | extracted |
| ss_cold | 56.5 | 61.5 | extracted |
| ff_hot | 31.8 | 67.7 | extracted |
| ss_hot | 31.3 | 61.3 | extracted |
| ff_hot_1v62 | 32.0 | 69.0 | extracted |
| worst of the eight crossings | 27.6 (ff_cold) | 61.1 (ff_cold) | schematic |

The loop gain rises above 0 dB below the band, because below the corner of R_OUT and C_OUT the inverter is no longer loaded by R_OUT, and the lowest phase margin is at that lower unity crossing. The extracted loop crosses -180 deg at about 5 kHz at tt, where |T| is about -55 dB. With the 150 ohm source |T| at 403 MHz reaches up to 5.4 dB (ff_cold), and the margins still hold.

## Start-up

The `startup` testbench ramps VDD and EN together over 10 us and measures how long the supply current takes to settle within 2 % of the current after a normal wake-up at the same corner. The slowest corner is ss_cold, with 1.19 us on the extracted core of the final circuit (`signoff run signoff/pumice_boost.toml`), against 2 us. Runs with 1 us and 100 us ramps and with EN low pulses are in `doc/recorded_runs.rst`.

## Layout

lna_core is drawn by `layout/lna_core.tcl` with the kit's device generators. It is 255.7 x 329.6 um (84,285 um2), about twice the 0.04 mm2 of the plan, because the 43 MIM units of 30 x 30 um take 44,900 um2 and the transistors are placed beside them, not under them. `signoff run signoff/lna_core.toml` passes DRC, LVS and extraction, and catches the layout fault (C_C's plates swapped). `doc/layout.rst` gives the floorplan and the checks, and `doc/lna_core_layout.png` shows the core.

## Model

`model/pumice_boost.va` is a Verilog-A model of the whole IP, compiled by `make model` with OpenVAF into `build/model/pumice_boost.osdi`. It has an input admittance, a gain with one pole and a bounded third-order term (a tanh) behind the follower's output impedance, white input noise, a wake-up from EN that rises with its time constant and falls within nanoseconds, a supply factor that turns it off below about 1.35 V, and the supply current. Its parameters are in `model/pumice_boost_parameters.spice`, one `.model` card for each process corner (`pumice_boost_tt`, `pumice_boost_ss` with high passives, `pumice_boost_ff` with low) with the parameters of both modes, and follow the supply and the temperature, which the module reads itself, and the LP pin. In a plain ngspice deck you load it with `pre_osdi build/model/pumice_boost.osdi` inside `.control`, include the cards and place `ndut VDD VSS RFIN RFOUT EN IREF LP pumice_boost_tt`. The committed cards were fitted by `make model-fit` on the final circuit in both modes. In signoff, `[spice] osdi` loads it.

`make model-fit` fits the cards from runs of the extracted core, outside CI, and the `model` testbench compares the model with the extracted core at every corner without refitting. The largest gain error at the five corners is 0.088 dB in the full mode and 0.195 dB in the low-power mode (both at ff_hot_1v62), against 1 dB, and at the one point between the fit's grid lines that is held for each card it is 0.40 dB (the ss card at 1.7 V and 0 C), from `signoff run signoff/pumice_boost.toml` on the final circuit. `doc/model.rst` gives the equations, the parameters, the fit and the comparison.

## Status

Open items are listed in `signoff/pending`, which CI prints. The inverter current at ss_cold (DR14) and the low-power mode's noise figure at tt (5.18 dB against 5 dB) are out of reach and are printed as unmet with their best figures, the low-power noise figure at the other corners is printed by a stretch row, and the two design targets above are still open. The datasheet is `doc/datasheet.rst`. The findings of the design review and their coverage are in `doc/design_review.rst`, and the design failures met so far are in `doc/failures.rst`.
