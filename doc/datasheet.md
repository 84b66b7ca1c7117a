# Scila datasheet

Scila is a 5.5 GHz low-noise amplifier hard macro for the 5 GHz ISM receiver of a wireless microcontroller, in IHP SG13G2 on sg13_lv devices. A cascode common-source stage with inductive source degeneration sets gain, noise and input match. An auxiliary NMOS MA in weak inversion has its gate AC-coupled to the main gate, and its positive gm3 cancels the main device's negative gm3 at the stage's output node d. A 5-bit current DAC sets MA's bias through a diode-connected replica, and a code written to fuses at production holds the cancellation. A source follower drives the mixer, and a small sequencer wakes the macro within 1 us so the radio can be duty-cycled.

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

In low gain M2B is switched off and M2C, from x to vdd, takes part of M1's signal current away from the tank, so the gain falls by about 6 dB while M1 keeps its bias and the input its match (see Low-gain mode).

The specification places the auxiliary device on the main device's drain. In Scila MA's drain is on d, the cascode's drain, and its source returns to vss on a path of its own, because the cancellation did not act from M1's drain x. With MA's drain on x and its source on s, MA's IM3 current came back to the gate through the gate-drain capacitances and Ls, and the two-tone IIP3 moved by 0.3 dB over all 32 codes at tt. With the source on vss and the drain still on x, the front end's IIP3 at d rose 1.7 dB from the worse end code to its peak. With the drain on d the front end's IIP3 at d peaks 5.6 dB above the worse end code (code 0, MA off) at tt and 27 C on the extracted core. The runs on x are in the design note "RF stage, cancellation at the drain" (sections "Why the cancellation did nothing" and "Attempts", on the schematic core), and the sweep on d is the record "IIP3 against trim code".

The port node in the diagram is the rf_in pin, and the pad and ESD drawn there belong to the port fixture of the testbenches (see Integration notes). The drawn core (lna_core) holds M1, the cascode halves M2A and M2B, the low-gain half M2C with the cascode gate switches, MA, its replica MR, the bias replica MB and the DAC. The inductors, resistors and MIM capacitors sit beside it in the macro, and the sequencer is placed and routed in the kit's standard cells by the stock OpenROAD flow.

![lna_core layout](lna_core_layout.png)

The layout picture is made by `make layout-picture` (layout/plot.py on build/layout/lna_core.gds).

## Pins

| pin | direction | description |
|---|---|---|
| rf_in | in | 50 ohm RF port, ahead of Lg, DC-blocked inside the macro |
| rf_out | out | AC-coupled through 2 pF into the mixer, 200 ohm in parallel with 150 fF |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| en | in | enable, and the sequencer's asynchronous reset (low clears); must be low while vdd ramps |
| clk | in | 20 MHz, may run while en is low |
| gain_low | in | low-gain mode when high, asynchronous to clk, may change at any time |
| fuse[4:0] | in | trim code, fuse[4] the most significant bit, static while en is high |
| ready | out | high once the bias and the trim have settled, and held high across mode changes |

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| clk | 20 MHz |
| RF source | 50 ohm, 5.5 GHz |
| load at rf_out | 200 ohm in parallel with 150 fF |
| fuse[4:0] | the code found at production (see Trim), held |

The characteristics are simulated at three corners, each at -40 and 85 C, and at tt and 27 C where a row asks for it. Passives follow their MOS corner (ss with wcs, ff with bcs). The corners where the passives are at the other end from the transistors are recorded in the record "Corner crossings" (`make crossings`). Every row of the specification and every low-gain row holds at every crossing. The worst are a gain of 15.93 dB (ss, wcs passives, 85 C), NF of 3.98 dB and S11 of -13.3 dB (ss, bcs passives, 85 C), and an IIP3 at the trimmed code of 0.28 dBm (ff, 1.08 V, 85 C), and in low gain a step of 5.54 to 6.47 dB, S11 of -12.4 dB and an IIP3 of 1.79 dBm at the fused code (ss, wcs passives, -40 C).

## Electrical characteristics

The figures come from one whole sign-off run on the committed netlists, that of `.ci/run` on a clean clone of 821a2a1. IIP3 is the two-tone intercept referred to available power at the 50 ohm port, from tones of -30 dBm each at 5.45 and 5.55 GHz, at the code that the trim search finds at 27 C and 1.2 V and holds at the corner's own supply and temperature. NF is taken from .noise with the 50 ohm source at 290 K. The supply row runs the whole macro with the routed sequencer as standard-cell transistors, and the wake-up rows run it with the sequencer's RTL in d_cosim.

<!-- BEGIN GENERATED CHARACTERISTICS -->
This section is generated by `make datasheet` (doc/characteristics.py) from spec/values.csv of `signoff run signoff/scila.toml` and of `signoff run signoff/lna_core.toml`. It is not edited by hand.

The corners are tt (tt transistors, 1.2 V, typical passives), ss (ss transistors, 1.08 V, wcs passives) and ff (ff transistors, 1.32 V, bcs passives). Each column is a corner at one temperature. Gain, NF and S11 are the worse of codes 0 and 31. Extracted core means lna_core drawn and extracted for capacitance by Magic inside the schematics of the other blocks, which the sign-off tables label as schematic.

| parameter | unit | limit | tt -40 C | tt 27 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C | simulated on |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| Gain, RF port to mixer load, 5.5 GHz | dB | >= 12 | 18.35 |  | 18.04 | 16.49 | 15.93 | 19.61 | 19.16 | extracted core |
| Noise figure, 5.5 GHz | dB | <= 4.5, <= 3.5 (stretch) | 2.43 | 3.00 | 3.59 | 2.69 | 3.96 | 2.30 | 3.45 | extracted core |
| IIP3 at the trimmed code | dBm | >= -8, >= -3 (stretch) | 7.13 | 3.42 | 2.47 | 2.37 | 1.87 | 1.19 | 0.396 | extracted core |
| IIP3 at the trimmed code, mismatch samples | dBm | >= -8 |  | 3.13 to 3.76 (8 samples) |  |  |  |  |  | extracted core |
| S11, 5.5 GHz | dB | <= -8 | -19.57 |  | -18.15 | -16.33 | -16.43 | -15.79 | -14.28 | extracted core |
| Stability factor K, least over 0.1 to 20 GHz |  | >= 1 | 2.68 |  | 2.92 | 3.01 | 3.30 | 2.40 | 2.62 | extracted core |
| Gain 1 us after en, distance from final | dB | <= 1 | 0.0002 |  | 0.0012 | 0.0041 | 0.0002 | 0.0002 | 0.0011 | extracted core |
| Supply current, enabled | mA | <= 10 | 6.52 | 7.88 | 8.95 |  |  |  |  | extracted core |
| Supply current, powered down | uA | <= 5 |  |  |  |  |  |  | 3.27 | extracted core |
| Start-up current ratio, bias after start-up over a forced start |  | 0.9 to 1.1 | 0.997 |  | 1.000 | 0.975 | 0.997 | 1.000 | 1 | extracted core |
| Gain after ready, whole circuit | dB | >= 12 | 18.46 | 18.66 | 18.21 | 16.44 | 15.94 | 20.01 | 19.62 | extracted core |
| Model gain, distance from the extracted core | dB | <= 0.5 | 0.0061 |  | 0.02 | 0.0105 | 0.0101 | 0.0186 | 0.0413 | model |
| Sequencer bench, failed checks |  | <= 0 |  | 0 |  |  |  |  |  | RTL in Icarus |
| Sequencer outputs unknown after reset |  | <= 0 |  | 0 |  |  |  |  |  | RTL in Icarus |
| Routed sequencer, worst setup slack | ns | >= 0 |  | 38.68 |  |  |  |  |  | routed sequencer |
| Routed sequencer, worst hold slack | ns | >= 0 |  | 0.132 |  |  |  |  |  | routed sequencer |
| Routed sequencer, routing violations |  | <= 0 |  | 0 |  |  |  |  |  | routed sequencer |
| MA current at ready, distance from final (trim steps) |  | <= 1 | 0.0093 |  | 0.0001 | 0.123 | 0.009 | 0.0001 | 0.0131 | extracted core |
| Bias loop phase margin | degrees | >= 45 | 65.19 |  | 67.24 | 68.44 | 71.62 | 61.49 | 62.24 | extracted core |
| Beta multiplier loop gain, largest |  | <= 1 | 0.649 |  | 0.632 | 0.677 | 0.625 | 0.635 | 0.632 | extracted core |
| Model IIP3 at its trimmed code, distance from the transistors | dB | <= 1 | 0.192 |  | 0.039 | 0.094 | 0.137 | 0.053 | 0.140 | model |
| Gain, lna_core configuration alone | dB | >= 12 | 18.35 |  | 18.04 | 16.49 | 15.93 | 19.61 | 19.16 | extracted core |

In the low-gain mode the macro is judged at the same corners. The step is taken at whichever of codes 0 and 31 lies farther from 6 dB, S11 and NF are the worse of the two codes, and IIP3 is taken at the code fused in high gain at 27 C and 1.2 V.

| parameter | unit | limit | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C | simulated on |
|---|---|---|---:|---:|---:|---:|---:|---:|---|
| Gain step, high gain less low gain, 5.5 GHz | dB | 5 to 7 | 5.71 | 6.39 | 5.77 | 6.22 | 5.58 | 6.36 | extracted core |
| S11 in low gain, 5.5 GHz | dB | <= -8 | -17.79 | -18.49 | -12.45 | -12.74 | -37.74 | -33.49 | extracted core |
| Noise figure in low gain, 5.5 GHz | dB | <= 9 | 3.63 | 5.46 | 4.26 | 6.21 | 3.28 | 5.09 | extracted core |
| IIP3 in low gain at the fused code | dBm | >= 0 | 5.80 | 12.79 | 1.79 | 4.36 | 3.52 | 5.32 | extracted core |
| Stability factor K in low gain, least over 0.1 to 20 GHz |  | >= 1 | 4.23 | 5.25 | 4.63 | 5.56 | 3.94 | 5.07 | extracted core |
| Gain 250 ns after a mode change, distance from settled | dB | <= 1 | 0.0355 | 0.0435 | 0.176 | 0.191 | 0.0081 | 0.006 | extracted core |
<!-- END GENERATED CHARACTERISTICS -->

The stretch limits (IIP3 of at least -3 dBm and NF of at most 3.5 dB at tt) gate nothing.

### Frequency response

At tt and 27 C the gain, S11 and NF hold their 5.5 GHz limits from 5.15 to 5.8 GHz at both end codes in high gain (read from the 50 MHz steps of the sweep), where S11 sets the band. Code 31 has about 0.32 dB more gain at 5.5 GHz than code 0, and the gain peaks and S11 is least at 5.5 GHz at both codes. In low gain S11 stays at -8 dB or less from 4.9 to 5.85 GHz.

![Gain, S11 and NF against frequency](plot_sweep.png)

Made by `python3 doc/plots.py sweep build/plots/sweep doc/plot_sweep.png` from `signoff sim benches/plots.toml sweep --corner tt --out build/plots/sweep` (benches/sweep.sp, extracted core, tt, 1.2 V, 27 C). The dotted lines are the specification's limits at 5.5 GHz.

### IIP3 against trim code

The front end's IIP3, referred from d, and the macro's at rf_out at every code, at each CI corner and temperature at its own supply. At tt and 27 C the front end peaks at code 15 and the macro at code 20, and at the trimmed code 18 the macro is 0.7 dB below the front end. The dots mark the code found at 27 C and held. The macro in low gain is drawn dash-dotted at tt and 27 C, ss and -40 C and ff and 85 C, with a square at the fused code. Its best code lies 3 codes above the fused code at tt (1.85 dB), at code 31 or beyond at ss (3.27 dB) and 6 codes below at ff (5.88 dB).

![IIP3 against trim code](plot_iip3_code.png)

Made by `python3 doc/plots.py iip3 doc/results/iip3_sweep.md doc/plot_iip3_code.png` from the record of `make iip3-sweep` (extracted core).

## Low-gain mode

With gain_low high the macro runs in low gain. The sequencer passes gain_low through a two-stage synchroniser on clk and drives low_gain to the analog core. There M2B's gate is switched to vss and M2C's to the cascode bias, so M2C carries part of M1's signal current to vdd, a 25 fF MIM is switched from ga to vss in place of the Miller capacitance that MA loses, and two more reference diodes take the DAC's units to 4/6 of their high-gain current. M1's bias does not change between the modes. Over the CI corners the gain falls by 5.6 to 6.4 dB, the NF rises to 6.2 dB at worst and S11 stays at -12.4 dB or better, while the IIP3 at the port rises at four of the six conditions and falls by 0.6 to 1.3 dB at tt and ss at -40 C. The low-gain rows are the project's own and are judged at every corner like the specification's. Their figures are in the second table of Electrical characteristics.

One fused code serves both modes. The reference scale of 4/6 was set from low-gain sweeps of the macro at tt and 27 C, ss and -40 C and ff and 85 C (design note "Low-gain mode", Reference scale), and `make iip3-sweep` records the low-gain IIP3 at every code at those corners with the fused code marked (record "IIP3 against trim code").

### Mode change

| clk edge after gain_low changes | event |
|---|---|
| 1 | gain_low is sampled by the synchroniser's first register |
| 2 | low_gain follows, and the cascode gates, the ga capacitor and the DAC reference switch |

gain_low is asynchronous, so the first edge can fall up to one clock period after the change, and low_gain follows 50 to 100 ns after it at 20 MHz, or one clock later where the first register resolves late. ready stays high across a change, and fuse[4:0] is not read again. In the whole-circuit bench the gain 250 ns after gain_low changes is within 0.19 dB of the new mode's settled value at worst (ss, 85 C), in both directions (row mode_settle). While en is low low_gain is held low. After en rises it follows gain_low through its own synchroniser, so a macro woken with gain_low high is in low gain from the second clock edge after en, well before ready.

![Gain and S11 against frequency in both modes](plot_modes.png)

Made by `python3 doc/plots.py modes build/plots/sweep doc/plot_modes.png` from `signoff sim benches/plots.toml sweep --corner tt --out build/plots/sweep` (benches/sweep.sp, extracted core, tt, 1.2 V, 27 C, codes 0 and 31 in each mode).

## Power-up and wake-up

en is the sequencer's reset, and there is no power-on reset, because an always-on block would spend the powered-down budget. en must therefore be held low while vdd ramps, and raised only once vdd is within its range. The MCU's peripheral enables are held low by its own reset, which meets this rule. With en high during the ramp, the registers start at random, ready can rise at once and the trim register never loads the fuses. While vdd is below the threshold of the output buffers, ready can read a few hundred millivolts (0.21 V at a vdd of 0.30 V in the whole-circuit bench), so the receiver of ready should ignore it until vdd is up.

While en is low the macro is powered down. Every current source is off. M1's gate is pulled to vss, the buffer's follower takes its gate bias from a replica diode that bias_cgm no longer feeds, the DAC units are switched off and the cascode gates stay at vdd. MA's gate is not pulled down and rests at the voltage that MR takes from the units' leakage, 0.16 V at tt and 27 C in the whole-circuit bench, well below MA's threshold. At ff and 85 C it rests at 72 mV, and MA drew about 0.39 uA of the 2.65 uA powered-down current with the earlier buffer (note "MA while powered down"). With the present buffer and MR at 128 um the whole figure is 2.30 uA, and MA's share was not measured again. The clock gate stops every register after the synchroniser, so clk can keep running. en low clears every register at once, and ready falls without waiting for clk.

| clk edge after en rises | event |
|---|---|
| 1 and 2 | en passes the two-stage synchroniser |
| 3 | bias_en rises, and the bias and the DAC start |
| 4 to 19 | settling count of 16 clocks, during which the trim register loads fuse[4:0] on every clock |
| 19 | the trim register holds and ready rises |

At 20 MHz ready rises 0.91 us after en in the whole-circuit bench. The gain 1 us after en and MA's current when ready rises are rows of the characteristics above. fuse[4:0] must be static while en is high, because the trim register samples it on every clock of the count.

![Power-up and wake-up](plot_wake.png)

Made by `python3 doc/plots.py wake build/plots/top doc/plot_wake.png` from `signoff sim signoff/scila.toml top --corner tt --at temp=27 --out build/plots/top` (benches/top.sp, whole circuit with the extracted core and the sequencer in d_cosim, fuses at code 16). en is drawn from the bench's source, because the bench does not save it. The small tone is gated on for the 40 ns before each reading, 1 us and 3 us after en, and for 25 ns before the three mode readings, 250 ns and 1 us after gain_low rises at 4 us and 250 ns after it falls at 5 us. Between the readings the output shows only the bias settling and, on the second clock edge after each change of gain_low, a spike at rf_out as the cascode gates switch (23 mV at most in this run, gone within 2 ns).

## Trim

fuse[4:0] is the 5-bit binary trim code. The DAC gives the replica MR a current of code x Iu, and the voltage that MR sets at va biases MA's gate through Ra, so MA's current rises monotonically with the code from zero at code 0. No DAC unit is always on, so code 0 leaves MA off. The currents below are DC operating points of the lna_core schematic inside the macro at tt, 27 C and 1.2 V, with bias_cgm driving the DAC (ngspice op of benches/iip3_chain.spice with lna_core's schematic at each code, a run outside the tree).

| fuse | DAC units | current into MR |
|---|---|---|
| fuse[0] | 1 | 0.51 uA |
| fuse[1] | 2 | 1.03 uA |
| fuse[2] | 4 | 2.05 uA |
| fuse[3] | 8 | 4.10 uA |
| fuse[4] | 16 | 8.19 uA |

| code | current into MR | MA's current |
|---:|---:|---:|
| 0 | 0.0001 uA | 0.001 uA |
| 16 | 8.19 uA | 5.67 uA |
| 31 | 15.85 uA | 10.47 uA |

MR is 128 um against MA's 32 um at the same finger and length, but MA's drain sits near vdd and MR's near 0.3 V, so the kit's DIBL lifts MA to about 0.7 of MR's current. The unit current follows the constant-gm reference, about +0.5%/K. At 1.2 V this keeps the macro at the code found at 27 C within 0.31 dB of its best at 85 C, but at -40 C the null sits lower and the macro is 0.77 (tt), 1.44 (ss) and 1.00 dB (ff) below its best (design notes "Trim DAC" and "Trim range re-centred").

The code is found once at production, at 27 C and 1.2 V, and held at every temperature and supply because fuses are written once. The search is five steps of successive approximation from fuse[4] down. At each step M1's and MA's DC gm3 are taken by finite differences, and each is weighted by its own drive cubed and the transfer of its drain current to d at 5.5 GHz, with phase (architecture, Trim). A bit is kept while the weighted net gm3 is still below a fixed offset of 0.08 A/V^3, which places the DC null on the macro's RF one. The offset is the mean of the weighted net gm3 at the macro's two-tone best on the drawn core at 27 C and 1.2 V: 0.086 A/V^3 at tt (best near code 18.4), 0.083 at ss (16.3) and 0.068 at ff (15.1), from `signoff sim signoff/scila.toml iip3 --corner tt,ss,ff --at temp=27 --at vdd=1.2 --samples 0` and two-tone and DC gm3 runs of the same bench at codes 10 to 24 on those run folders (design note "Trim range re-centred", The search's offset).

On transistors the search gives code 18 at tt, 16 at ss and 17 at ff (iip3 bench of the sign-off run), and codes 17 to 23 in 16 mismatch samples at tt and 27 C and 14 to 19 at the crossings. At tt and 27 C the macro's IIP3 at code 18 is 3.42 dBm, 0.07 dB below the best over all 32 codes (3.50 dBm at code 20), and the front end at d peaks at code 15 (record "IIP3 against trim code", from `make iip3-sweep`).

Because the code is held, the macro at the corners' own supplies sits below each condition's own best:

| corner | temperature | supply | held code | best code | below the best | below the best at 1.2 V |
|---|---:|---:|---:|---:|---:|---:|
| tt | -40 C | 1.2 V | 18 | 16 | 0.77 dB | 0.77 dB |
| tt | 85 C | 1.2 V | 18 | 17 | 0.02 dB | 0.02 dB |
| ss | -40 C | 1.08 V | 16 | 29 | 6.07 dB | 1.44 dB |
| ss | 85 C | 1.08 V | 16 | 31 | 2.08 dB | 0.00 dB |
| ff | -40 C | 1.32 V | 17 | 8 | 5.41 dB | 1.00 dB |
| ff | 85 C | 1.32 V | 17 | 8 | 1.26 dB | 0.31 dB |

Most of the loss is the supply's: the cascode gates follow vdd, and MA's drain at vdd moves its current through DIBL, while MR's does not. The macro stays above the specification's -8 dBm everywhere, with 0.40 dBm at ff and 85 C the least in CI (design note "Trim range re-centred").

`make trim` runs the same search on the real-number model at tt, ss and ff and records the code and the model's IIP3 at -40, 27 and 85 C beside the transistors' (record "Model trim at each corner"). The model bench itself runs the transistors' two-tone at the code that it finds, and their difference is the row model_iip3 (at most 1 dB), 0.19 dB at worst (tt, -40 C) in the sign-off run (note "Trim on the model").

## Real-number model

model/scila_lna_model.sv stands in for the analog macro in SystemVerilog simulations of the receiver. At each trim code it is the memoryless cubic rf_out = a1 rf_in + a3 rf_in^3, where rf_in is the voltage at the RF port. a1 is the product of three block figures at 5.5 GHz: the short-circuit transadmittance from rf_in to d, the impedance at d with the cascode and the buffer attached, and the buffer's gain into the mixer load. a3 comes from DC sweeps of M1 and MA at each code (gm3, and MA's terms in its drain voltage), each weighted by its drive and its transfer to the output, plus one term for the other contributors, fitted to two-tone runs at codes 0, 16 and 31 in high gain and at code 16 in low gain. After bias_en rises the gain follows the bias's settling time constant, and with bias_en low rf_out is zero and the supply current is the leakage.

| port | direction | type | description |
|---|---|---|---|
| bias_en | in | logic | from the sequencer |
| trim | in | logic [4:0] | from the sequencer's trim register |
| low_gain | in | logic | from the sequencer's mode synchroniser, high gain when left unconnected |
| rf_in | in | real | port voltage, V |
| rf_out | out | real | voltage into the mixer load, V |
| gain_db | out | real | present small-signal gain, dB |
| idd | out | real | supply current, A |

The model reads its parameters from the file named by +scila_params. model/scila_lna_tt.params holds those of tt at 27 C, written by `make model-params`, and the model bench writes a file for each corner and temperature of the sign-off run. The model carries a1, a3 and idd for each code in each mode, and low_gain selects the mode's tables. Its gain is within 0.042 dB of the extracted core's at codes 0, 16 and 31 in both modes at every corner (row "Model gain, distance from the extracted core" above).

## Integration notes

### Input match and port

The inductors are lumped models with a Q of 10 at 5.5 GHz, kept off the drawn core. The characteristics hold only with these values and that Q.

| inductor | value | between |
|---|---|---|
| Lg | 6.00 nH | rf_in and Cb (input match) |
| Ls | 0.59 nH | M1's source and vss |
| Ltrap | 0.5 nH | M1's source and Ctrap (second-harmonic trap near 11 GHz) |
| Ld | 1.8 nH | vdd and d (tank) |
| Ls,buf | 6 nH | the follower's source and vss (its DC path), inside sf_buffer |
| Lo | 1.5 nH | the follower's source and Co (output coupling), inside sf_buffer |

Every RF figure was simulated with a port fixture at rf_in: the kit's ESD diodes (diodevdd_2kv and diodevss_2kv) and a bond pad estimated as 80 fF to the substrate through 30 ohm. These are estimates, because the kit's bond-pad model is empty. A larger pad or other ESD devices will move S11 and NF, and Lg must then be re-centred. rf_in has no DC path inside the macro except the ESD diodes, so the source must not drive a DC voltage outside the rails.

### Output load

rf_out is AC-coupled through 1.5 nH in series with 2 pF, and was simulated into 200 ohm in parallel with 150 fF. The series inductor is sized for that load. No other load was simulated.

### Supply decoupling

The macro holds four cap_cmim capacitors of 40 um by 40 um between vdd and vss, about 9.6 pF from the kit's 1.5 fF/um2. Every figure was simulated with an ideal supply at the vdd pin, so the supply impedance of the package and bond wires was not simulated and must be kept low at 5.5 GHz by the integration.

### Clock and noise

clk keeps clocking the sequencer's registers after ready, which then hold their values, and the two registers of the gain-mode synchroniser are clocked even while en is low. The NF rows come from .noise with bias_en, low_gain and the trim bits held by static sources, and ngspice devices are silent in transient, so neither the sequencer's noise nor the coupling of clk into the RF path through the supply and substrate was simulated.
