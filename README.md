# Scila

Scila is a 5.5 GHz low-noise amplifier hard macro for the 5 GHz ISM receiver of a wireless microcontroller, in IHP SG13G2 on sg13_lv devices. A cascode common-source stage with inductive source degeneration sets gain, noise and input match. An auxiliary NMOS MA in weak inversion has its gate AC-coupled to the main gate, so its positive gm3 cancels the main device's negative gm3. MA's drain is on the stage's output node d above the cascode, and its source returns to vss on a path of its own, so its correction reaches d without passing through x or the degeneration inductor. The first circuit had MA on M1's drain x with its source on s, where the correction came back to the gate through the gate-drain capacitance and Ls and the IIP3 moved by 0.3 dB over all codes (design note "RF stage, cancellation at the drain"). A series trap at the source node keeps M1's second harmonic off Ls. A 5-bit current DAC sets MA's bias through a diode-connected replica, and production trim picks the code. A source follower drives the mixer, and a small sequencer wakes the macro within 1 us so the radio can be duty-cycled.

```
                             vdd --+----------+-------------+
                                   Ld         Ct (tank)     |
 port -+- Lg - Cb -+- g --+- Cex -+| d -------+-- sf_buffer -- Lo -- Co -- rf_out
 pad + | (off-core)|      |       |M2A, M2B to d              (mixer, 200 ohm || 150 fF)
 ESD  -+      Rg --+     Cc       |M2C to vdd (low gain)      MA (drain on d, gate ga, source on sa -> vss)
        vb <- MB   |      |       || x
                   |      |      M1
                   |      +- ga --+-------- ga -- Cga -- switch to vss (low gain)
                   |         Ra   | s --+
                   |         |    Ls    Ltrap - Ctrap (2f trap)
 trim DAC (5 bit, reference at 4/6 in low gain) --> MR - va     bias_cgm (en) -> vb, DAC reference, buffer replica
 wake_seq (clk, en, gain_low, fuse[4:0]) -> bias_en, low_gain, trim[4:0], ready
```

A low-gain mode, selected by the pin gain_low, switches off the cascode half M2B and lets a third device M2C carry part of M1's signal current to vdd, so the gain falls by about 6 dB while M1 keeps its bias (design note "Low-gain mode").

## Results

The datasheet (doc/datasheet.md) gives the pins, operating conditions, characteristics at every corner, wake-up, trim and integration notes.

lna_core is drawn (layout/lna_core.py), clean in DRC and LVS, and extracted for capacitance. Every figure below comes from the extracted core inside the schematics of the other blocks, from one `signoff run signoff/scila.toml` on the committed netlist, unless it says otherwise. The model's, the logic's and the flow's rows are marked as such. Corners are tt (1.2 V), ss (1.08 V, wcs passives) and ff (1.32 V, bcs passives), each at -40 and 85 C, plus tt at 27 C where a row asks for it. Gain, NF and S11 are the worse of codes 0 and 31.

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| gain, port to mixer load | >= 12 dB | 18.35 dB (-40 C), 18.04 dB (85 C) | 15.93 dB | ss, 85 C | met |
| NF | <= 4.5 dB | 2.43 dB (-40 C), 3.59 dB (85 C), 3.00 dB (27 C) | 3.96 dB | ss, 85 C | met |
| IIP3 at the trimmed code | >= -8 dBm | 7.13 dBm (-40 C), 2.47 dBm (85 C), 3.42 dBm (27 C) at code 18 | 0.40 dBm | ff, 85 C, code 17 | met |
| IIP3 under mismatch, 8 samples | >= -8 dBm | 3.13 to 3.76 dBm at codes 17 to 23 | 3.13 dBm | tt, sample 3, code 19 | met |
| S11 | <= -8 dB | -19.6 dB (-40 C), -18.2 dB (85 C) | -14.3 dB | ff, 85 C | met |
| stability factor K, 0.1 to 20 GHz | > 1 | 2.68 (-40 C) | 2.40 | ff, -40 C | met |
| gain 1 us after en, distance from final | <= 1 dB | 0.0002 dB (-40 C) | 0.0041 dB | ss, -40 C | met |
| supply current, enabled | <= 10 mA at tt | 6.52, 7.88, 8.95 mA (-40, 27, 85 C) | 8.95 mA | tt, 85 C | met |
| supply current, powered down, routed sequencer | <= 5 uA at ff, 85 C | | 3.27 uA | ff, 85 C | met |
| start-up current ratio | 0.9 to 1.1 | 0.997 (-40 C) | 0.975 | ss, -40 C | met |
| whole circuit gain after ready, tt | >= 12 dB | 18.66 dB (27 C) | | | met |
| whole circuit gain after ready | >= 12 dB | 18.46 dB (-40 C) | 15.94 dB | ss, 85 C | met |
| gain, analog configuration (signoff/lna_core.toml) | >= 12 dB | 18.35 dB (-40 C), 18.04 dB (85 C) | 15.93 dB | ss, 85 C | met |
| low-gain step, worse of codes 0 and 31 (own row) | 5 to 7 dB | 5.71 dB (-40 C), 6.39 dB (85 C) | 5.58 and 6.39 dB | ff, -40 C and tt, 85 C | met |
| low-gain S11 (own row) | <= -8 dB | -17.8 dB (-40 C) | -12.4 dB | ss, -40 C | met |
| low-gain NF (own row) | <= 9 dB | 3.63 dB (-40 C), 5.46 dB (85 C) | 6.21 dB | ss, 85 C | met |
| low-gain IIP3 at the fused code (own row) | >= 0 dBm | 5.80 dBm (-40 C), 12.79 dBm (85 C) | 1.79 dBm | ss, -40 C, code 16 | met |
| low-gain K, 0.1 to 20 GHz (own row) | > 1 | 4.23 (-40 C) | 3.94 | ff, -40 C | met |
| gain 250 ns after a mode change, distance from settled (own row) | <= 1 dB | 0.036 dB (-40 C) | 0.19 dB | ss, 85 C | met |
| MA at ready, distance from final (own row) | <= 1 trim step | 0.009 steps (-40 C) | 0.12 steps | ss, -40 C | met |
| bias loop phase margin (own row) | >= 45 degrees | 65.2 degrees (-40 C) | 61.5 degrees | ff, -40 C | met |
| beta multiplier loop gain (own row) | <= 1 | 0.65 (-40 C) | 0.68 | ss, -40 C | met |
| model gain against the extracted core, both modes (model) | <= 0.5 dB | 0.0061 dB (-40 C), 0.0200 dB (85 C) | 0.0413 dB | ff, 85 C | met |
| model IIP3 against the transistors at the model's trimmed code (own row) | <= 1 dB | 0.19 dB (-40 C), 0.04 dB (85 C) | 0.19 dB | tt, -40 C | met |
| sequencer bench, failed checks (RTL and model in Icarus) | 0 | 0 of 559 | | | met |
| sequencer outputs unknown after reset (RTL in Icarus) | 0 | 0 of 8 | | | met |
| routed sequencer, setup slack at slow and fast, 5% derate | >= 0 ns | 38.68 ns | | | met |
| routed sequencer, hold slack at slow and fast, 5% derate | >= 0 ns | 0.132 ns | | | met |
| routed sequencer, routing violations | 0 | 0 | | | met |
| IIP3, stretch | >= -3 dBm at tt | 3.42 dBm | | | met (gates nothing) |
| NF, stretch | <= 3.5 dB at tt | 3.00 dB | | | met (gates nothing) |

`signoff run signoff/lna_core.toml` ends SIGNOFF PASS: DRC and LVS are clean, the core is extracted (4704 um2), the DAC wiring fault is caught by LVS, and its gain row holds on the extracted core. `signoff run signoff/scila.toml` ends SIGNOFF PASS. Its four planted faults are caught: the start-up gate fault by the startup row, the tank capacitor at twice its value by the gain row (11.80 dB at ss and 85 C, the one corner of six below 12 dB; 11.8 to 17.3 dB over the six, because Ct is only about 40% of the capacitance at d), M2C's gate on M2B's switched gate line by the low-gain step row (1.3 to 2.9 dB over the six), and the settle count compared against 8 by the sequencer bench. These figures are from `.ci/run` on a clean clone of 821a2a1. signoff/pending still lists three IIP3 targets that are judged outside these two configurations (the 6 dB cancellation rise, the macro within 1 dB of its best at the code held from 27 C, and at least +1 dBm at the trimmed code at every CI corner and crossing), and the parts not built yet (the drawn bias and buffer).

The signoff command labels these runs "schematic" in its tables because three of the four leaf cells are schematics. The netlist of every RF run begins with "lna_core, extracted by Magic" (build/signoff/scila/spec/ac/*/cells.spice).

MA's current at ready is taken from its gate voltage with a weak-inversion slope factor of 1.2, at the low end of the usual range so that the figure errs high (the kit's own value was not extracted), because the extracted core's devices cannot be probed by name. The iip3 bench reads M1's and MA's DC currents from the supply current with every other gate forced, for the same reason.

### The cancellation

`make iip3-sweep` (doc/results/iip3_sweep.md) records the two-tone IIP3 at all 32 codes, at rf_out and referred from d, at tt and 27 C and at every CI corner at -40 and 85 C with the code held from 27 C, ss and ff again at 1.2 V, the low-gain macro and front end at tt and 27 C, ss and -40 C and ff and 85 C with the fused code marked, and the trimmed code of 16 mismatch samples at tt and 27 C. No DAC unit is always on, so code 0 leaves MA off, and MR is 128 um, which puts the drawn core's front-end null at code 15 at tt and 27 C (note "Trim range re-centred"). Over the CI corners the front end peaks at codes 6 (ff) to 24 (ss, 85 C). At tt and 27 C its IIP3 at d peaks 5.40 dB above the worse of codes 0 and 31, against the 6 dB aimed for, which stands in signoff/pending. The trim search, with its offset of 0.08 A/V^3 measured on this core, lands on code 18 at tt (3.42 dBm, 0.07 dB below the sweep's best at code 20), 16 at ss and 17 at ff, on codes 17 to 23 in the mismatch samples and on 14 to 19 at the crossings. With the code held, the macro loses 0.77 dB or less at tt, but 1.26 to 6.07 dB at ss and ff at their own supplies, of which the supply's share is 0.95 to 4.62 dB (signoff/pending, iip3-held-code). In low gain the fused code lies 3 codes below the best at tt and 27 C (1.85 dB), at least 15 below at ss and -40 C (3.27 dB) and 6 above at ff and 85 C (5.88 dB), and the IIP3 there is 7.43, 1.79 and 5.32 dBm.

### Model and sequencer

model/scila_lna_model.sv is a real-number model, rf_out = a1 rf_in + a3 rf_in^3 at each trim code and in each gain mode, with the bias's settling after bias_en, the supply current and power-down. The model bench (benches/model.py, a short driver around the plain decks benches/model_*.sp) builds a1 from three block runs at the run's corner (the short-circuit transadmittance from rf_in to d, the impedance at d, and the buffer's gain into the mixer load) and a3 from DC sweeps of M1 and MA plus a residual fitted to two-tone runs, at codes 0, 16 and 31 in high gain and at code 16 in low gain, then runs the model in Icarus. Both modes come from the same block decks, run with the chain's low_gain pin low and high. Its gain is within 0.042 dB of the extracted chain at codes 0, 16 and 31 in both modes at every corner. The bench runs the production search on the model, which finds the transistors' code at every CI corner (18 at tt, 16 at ss, 17 at ff), runs the transistors' two-tone at that code and prints both IIP3 figures. They agree within 0.19 dB (tt, -40 C), and the difference is the row model_iip3. `make trim` records the same at -40, 27 and 85 C, with the model's low-gain IIP3 at the fused code beside it (doc/results/trim.md, note "Trim on the model").

The sequencer's testbench (benches/logic_tb.sv) runs wake_seq with the model through its wake-ups, some of them cut short by en, and checks the synchroniser, the 16-clock count, the trim register, the clear and the model's gain at ready. It also checks the gain-mode synchroniser: low_gain follows gain_low on the second clock edge, stays low while en is low, follows a change during the settle count, and ready stays high across changes. The reset test starts every register unknown and reads every output, low_gain included. flow/run.py takes wake_seq through the stock OpenROAD flow at the slow and fast corners with a 5% derate. The flow's default clock tree put buffers on the free-running clk, which drew 8.1 uA with en low. The tree is now built on the gated clock alone, and the supply bench runs the routed netlist (note "wake_seq through the stock OpenROAD flow"). The gain-mode synchroniser's two registers run on the free-running clock, so a change of mode does not wait for the gated clock, and with en low they are held cleared. The powered-down current at ff and 85 C rose from 2.30 to 3.27 uA with them, against the 5 uA limit.

### Margins and crossings

The margins aimed for at every CI corner and every crossing are gain >= 13 dB, NF <= 4.0 dB and S11 <= -10 dB at the worse of codes 0 and 31, IIP3 at the trimmed code >= -6 dBm, the buffer's own IIP3 share >= 0 dBm port-referred, the macro's IIP3 >= +2 dBm at tt and 27 C, and the enabled current <= 9.5 mA at tt and 85 C. `make crossings` (doc/results/crossings.md) ran each block's benches at ss, 1.32 V and -40 C, at ff, 1.08 V and 85 C, and at every MOS corner with bcs and wcs passives at -40 and 85 C, and no row was missed at any of them. The ac, noise and sparam benches were also run at both temperature ends of every crossing (`signoff sim crossings/crossings.toml ac noise sparam --corner NAME`, note "RF stage margins", In the tree).

| figure | aimed for | worst CI corner | worst crossing | before |
|---|---|---|---|---|
| gain, port to mixer load | >= 13 dB | 15.93 dB (ss, 85 C) | 15.93 dB (ss, wcs, 85 C) | 11.22 dB (crossing), 12.67 dB (CI) |
| NF | <= 4.0 dB | 3.96 dB (ss, 85 C) | 3.98 dB (ss, bcs, 85 C) | 4.77 dB (crossing), 4.44 dB (CI) |
| S11 | <= -10 dB | -14.3 dB (ff, 85 C) | -13.3 dB (ss, bcs, 85 C) | -9.9 dB (crossing) |
| IIP3 at the trimmed code, code held from 27 C | >= -6 dBm | 0.40 dBm (ff, 85 C) | 0.28 dBm (ff, 1.08 V, 85 C) | -0.09 dBm (crossing) |
| the same, aimed higher when the range was re-centred | >= +1 dBm | 0.40 dBm (ff, 85 C) | 0.28 dBm (ff, 1.08 V, 85 C) | missed, in signoff/pending |
| buffer's own IIP3 share, port-referred | >= 0 dBm | 5.05 dBm (ff, -40 C) | not run | -4.15 dBm (ss, -40 C) |
| macro IIP3 at the trimmed code, tt and 27 C | >= +3 dBm, within 0.3 dB of the sweep's best | 3.42 dBm at code 18 (record "IIP3 against trim code" for the distance) | | 3.08 dBm |
| enabled current, tt and 85 C, typical passives | <= 9.5 mA | 8.95 mA | | 8.98 mA |
| K, 0.1 to 20 GHz | > 1 | 2.40 (ff, -40 C) | 2.4 (bcs passives, -40 C) | 2.34 (CI) |
| low-gain step | 5 to 7 dB | 5.58 to 6.39 dB | 5.54 to 6.47 dB | new |
| low-gain S11 | <= -8 dB | -12.4 dB (ss, -40 C) | -12.4 dB (ss, wcs, -40 C) | new |
| low-gain NF | <= 9 dB | 6.21 dB (ss, 85 C) | 6.21 dB (ss, wcs, 85 C) | new |
| low-gain IIP3 at the fused code | >= 0 dBm | 1.79 dBm (ss, -40 C) | 1.79 dBm (ss, wcs, -40 C) | new |
| gain 250 ns after a mode change | <= 1 dB from settled | 0.19 dB (ss, 85 C) | 0.19 dB (ss, wcs, 85 C) | new |

Every target but the +1 dBm IIP3 is met where its bench runs, and no row, low-gain rows included, is missed at any crossing. NF at ss with bcs passives and 85 C meets its aim by 0.02 dB only. The crossings record was taken again with the low-gain mode (`make crossings` on 821a2a1), and the CI figures in this table are from `.ci/run` on a clean clone of the same commit. The tank is now Ld 1.8 nH with no resistor across it, so the tank capacitor is only about 40% of the capacitance at d and the capacitor corners move the tank less (note "RF stage margins"). The buffer's gate is AC-coupled from d and its source returns to vss through an inductor, so it loses 2.1 to 2.4 dB from d to the mixer load where it lost 3.9 to 4.5 dB (note "sf_buffer gain", doc/results/buffer_ip3.md, port-referred from the ac bench's measured gain to d at each corner). The buffer's two-tone record covers the five CI temperature corners, not the crossings. K fell from 8.8 to 2.34 because the tank is no longer damped by a resistor. A 3.8 pF Cb with a 43 kohm Rg, tried for NF, failed the startup row and was taken back (note "M1's gate at wake-up with a larger input capacitor"). The enabled current with bcs resistors at tt and 85 C is 9.74 mA, printed as information because the row and the 9.5 mA aim are set at typical passives.

## Using it

Two commands cover the normal work. Both build what they need from source first.

| command | what it does |
|---|---|
| `make tables` | runs every bench at tt in one `signoff sim` call on 8 jobs and prints its figures, with the gain and S11 at tt and 27 C from a second call |
| `make check` | what CI runs: the tests, the own layout rule check, then `signoff run` on every configuration in signoff/ |

`signoff` is a tool the project needs, installed on the machine (`signoff help`). It judges the benches against the locked limits in signoff/scila.limits.toml and signoff/lna_core.limits.toml and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every figure not yet met and every part not yet built.

| record, outside CI | writes |
|---|---|
| `make iip3-sweep` | doc/results/iip3_sweep.md, two-tone IIP3 at every code at three corners |
| `make crossings` | doc/results/crossings.md, each block's benches at the corner crossings (crossings/crossings.toml) |
| `make buffer-ip3` | doc/results/buffer_ip3.md, sf_buffer alone at five corners |
| `make layout-picture` | doc/lna_core_layout.png |
| `make trim` | doc/results/trim.md, the five-step search on the model at tt, ss and ff, held from 27 C to -40 and 85 C |
| `make model-params` | model/scila_lna_tt.params, the model's parameters at tt and 27 C, which the sequencer bench loads |
| `make plots` | doc/plot_sweep.png, doc/plot_modes.png, doc/plot_iip3_code.png and doc/plot_wake.png (doc/plots.py) |
| `make datasheet` | the characteristics table of doc/datasheet.md, from the last `make signoff` |
| `make flow`, `make logic` | the stock OpenROAD flow on wake_seq in build/flow, and the sequencer's Icarus benches |

`make layout` builds build/layout/lna_core.gds from layout/lna_core.py, and `make layout-rules` measures LU.b and the spacing beside wide metal on it with layout/rules.py.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| layout/ | the core's drawing script, the own rule check and the picture script |
| rtl/ | the wake-up sequencer, and the writer of its routed netlist as a SPICE subcircuit |
| model/ | the real-number model and its parameters at tt and 27 C |
| flow/ | the script and settings that take wake_seq through the stock OpenROAD flow |
| benches/ | ngspice decks and the command benches that drive them |
| measure/ | IIP3 from the FFT, gm3 by finite differences, NF from .noise, small-tone gain |
| crossings/ | the configuration and corners of the crossings, and the script that runs them |
| signoff/ | the two configurations, the locked limits copies, the pending list |
| doc/ | datasheet, design review, design notes, results, plots and their scripts |
| tests/ | pytest, with tests/cases/ for own inputs and tests/faults/ for the planted faults |

## Tools

ngspice 45 with the kit's OSDI models, Icarus Verilog 13 for d_cosim, the stock OpenROAD flow in $FLOW_HOME (with Yosys and read_slang) for the sequencer, KLayout with the kit's PCells for the drawing, Python 3 with NumPy, pytest, matplotlib and the klayout module, and signoff, which runs the kit's KLayout DRC deck, Magic and Netgen itself. `make packages` installs the Python packages from requirements.txt, and every target that runs Python depends on it, so `make tables` and `make check` work on a fresh machine. `.ci/run` installs make and patch from Debian and then calls the same target.

## Run time

`make tables` took 9.8 minutes (590 s of wall time, 63 CPU-minutes) on a fresh clone of e2b5f3e with an empty HOME on 8 cores, the flow, the sequencer's netlists and the layout included; the Python packages were already on the machine, so `make packages` only checked them. It took 1011 s before its benches ran in one call. At tt and 27 C it prints a gain of 18.42 dB and S11 of -19.22 dB.

`.ci/run` took 23.1 minutes (1385 s) on a clean clone of 821a2a1 on 8 otherwise idle cores, with an empty HOME, both configurations whole and both ending SIGNOFF PASS; the spec check of signoff/scila.toml took 1236 s of that and its faults 56 s. On a clean clone of 1f5ca1d (the same circuit and benches with the records and notes) it took 1257 s, 1133 s in the spec check, both configurations again SIGNOFF PASS. It is within the 30 minutes allowed. Before the low-gain mode it took 1205 s (clean clone of 7a39b96, spec check 1062 s). The low-gain mode adds a second pass of the ac, noise and sparam decks, one low-gain two-tone in each corner run of the iip3 bench, the low-gain block decks, sweeps and one two-tone of the model bench, and three mode readings of the top bench. A first whole sign-off run with the low-gain residual fitted at three codes, the mid-code two-tone in every mismatch sample and 40 ns tone windows for the mode readings took 1654 s in its spec check, so the model bench now fits its low-gain residual at code 16 alone, the mismatch samples run the trim and its two-tone only, and the mode readings have 25 ns windows (design review row 53). The top bench's mode readings with 25 ns windows agree with those of 40 ns windows within 0.02 dB at tt and 27 C (low-gain gain 12.565 against 12.543 dB, mode settling 0.025 and 0.042 dB against 0.025 and 0.040 dB). One top run at tt and 27 C then took 354 s of CPU time and one model run 402 s, both measured with `/usr/bin/time signoff sim signoff/scila.toml BENCH --corner tt --at temp=27 -j 1` while two other runs shared the machine. The other per-bench times below were measured before the low-gain mode and were not measured again. The CPU time of one run of each bench was measured at tt and 27 C with `/usr/bin/time signoff sim signoff/scila.toml BENCH --corner tt --at temp=27 -j 1`, or taken from a three-temperature run divided by three, and includes about a second of loading the kit.

| bench | CPU per run | runs in a whole sign-off | plan |
|---|---|---|---|
| ac | 4 s | 6, and 12 more for the two faults that it catches | seconds |
| noise | 5 s | 7 | seconds |
| sparam | 5 s | 6 | seconds |
| bias_loop | 9 s | 6 | |
| startup | 22 s | 6, and 6 more for the fault | < 1 min |
| supply | 5.2 min | 4 | < 1 min |
| iip3 | 2.7 min | 15 | <= 2 min |
| top | 5.9 min with the mode readings, 2.4 min before | 7 | <= 1.5 min |
| model | 6.7 min with both modes, 59 s before the residual was fitted at three codes | 6 | <= 2 min |
| logic | 1.4 s | 1, and 1 more for the fault | < 1 min |
| flow | 54 s (68 s of wall time) | 1 | <= 10 min |

The top bench takes about four times the plan's time with its mode readings, the iip3 bench 1.3 times and the supply bench five times, because they carry the extracted core, and the top and supply benches also carry the sequencer through microseconds of the 20 MHz clock. CI's own wall time is printed at the end of `.ci/run`.

The top bench now limits its step to 1 ns between its two tone windows, where it held 50 ps before, and each window closes with its reading (design note "Run time of the transient benches", which compares the readings of both decks on a known tone). One run of each transient bench at tt and 27 C, measured as above on the same machine before and after that change:

| bench | before | after |
|---|---|---|
| top | 369 s | 141 s |
| supply | 314 s | 314 s, unchanged |
| iip3 | 160 s | 160 s, unchanged |

At ss and -40 C the top bench went from 460 s to 137 s. From these times the spec check of signoff/scila.toml needs about 107 CPU-minutes in place of 134, about 12.5 minutes on 8 cores, so `.ci/run` was estimated at about 19 minutes. It took 14.0 minutes (above), below the estimate; the per-bench times in the tables were not measured again on the present circuit, so where the difference comes from was not taken apart. The iip3 and supply benches gave no saving within their tolerances (same note).

`make crossings` runs each bench at each crossing as a job of its own, up to 8 at once, longest first. At the times above it needs about 90 CPU-minutes (about 5.6 minutes a crossing for the six RF benches, and two supply runs), about 12 minutes on 8 otherwise idle cores. Before, each crossing ran its six benches one after another, and the two supply runs waited for every crossing to finish, which made at least 24 minutes at the same times.
