# Trim range re-centred

## Failure

With MR at 24 um and two DAC units always on, code 0 already put about 1 uA into MR, and MA's current at code 0 sat at or past the null. On the drawn core the front end peaked at code 1 at tt and 27 C, at code 2 at ss and -40 C and at code 0 at ff and 85 C, codes 8 to 31 lay on a flat over-cancelled plateau, and the weighted net gm3 was positive at every trial of the search. With the code held from 27 C the macro lost 3.65 dB at ss and -40 C, and the crossings landed on codes 0 and 1 (record "IIP3 against trim code" and record "Corner crossings" of that tree).

## Fix

**Code 0 leaves MA off.** The two always-on units are gone (their places in the DAC's grid hold dummies), so the current into MR is code x 0.5 uA at tt and 27 C, and code 0 leaves MA without current.

**The span is set in MR's width, not MA's.** A narrower MA would take capacitance out of the input loop and need more Lg (architecture, Trim, and design review T3). MR is a diode-connected replica behind Ra and moves no RF node, so the ratio is scaled in it. MR was first set to 192 um from a code sweep on the schematic core, which put the front end's null at code 15 and the macro's at code 18 at tt and 27 C. On the drawn core the same MR put them at codes 21 and 28, and since the schematic sweep put the macro's null at ss, 1.08 V and -40 C at 1.75 times the code of its 27 C null, that corner would have needed a code above 31 (an estimate, not simulated). The drawn core's nulls are the ones that are signed off, so MR is 128 um (64 fingers of 2 um at 0.13 um), two thirds of 192 um, and the drawing was redone (note "lna_core layout"). RF wiring capacitance moved by less than 0.02 fF on every RF net, so Ct and Lg stay.

Two-tone runs of the iip3 bench's transient on the drawn core at 27 C and 1.2 V, IIP3 in dBm, rf_out for the macro and d for the front end. Runs: `signoff sim signoff/scila.toml iip3 --corner tt,ss,ff --at temp=27 --at vdd=1.2 --samples 0 -j 3`, then the bench's own two_tone and device_gm3 at each code on those run folders, from a scratch script outside the tree.

| corner | code 10 | 12 | 14 | 16 | 18 | 20 | 22 | 24 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt, macro | 1.67 | 2.32 | 2.85 | 3.20 | 3.35 | 3.29 | 3.10 | 2.84 |
| tt, front end | 3.59 | 4.25 | 4.45 | 4.21 | 3.74 | 3.20 | 2.70 | 2.25 |
| ss, macro | 2.84 | 3.67 | 4.30 | 4.55 | 4.41 | 4.02 | 3.55 | 3.06 |
| ss, front end | 4.90 | 5.33 | 5.00 | 4.28 | 3.52 | 2.86 | 2.30 | 1.82 |
| ff, macro | 1.84 | 2.35 | 2.62 | 2.63 | 2.45 | 2.18 | 1.88 | 1.57 |
| ff, front end | 3.63 | 3.81 | 3.49 | 2.96 | 2.40 | 1.89 | 1.46 | 1.08 |

With MR at 192 um the same runs at codes 8 to 31 put the macro's best at code 28 (tt, 3.35 dBm), 24 (ss, 4.55 dBm) and 22 (ff, 2.65 dBm), and the front end's near codes 21, 18 and 17.

**MA and MR keep the kit's shortest length.** Design review T2 asks for MA and MR lengthened together against DIBL. With MA's drain near vdd and MR's near 0.3 V, the kit's DIBL sets MA's current ratio: at tt and 27 C and 1 uA in weak inversion, the current at 1.2 V over that at 0.3 V of drain is 2.88 at 0.13 um, 2.32 at 0.2 um, 2.07 at 0.3 um, 1.92 at 0.5 um and 1.83 at 1 um, and its slope near 1.2 V is 0.74, 0.57 (0.3 um), 0.51 (0.5 um) and 0.43 %/10 mV (1 um). Lengthening MA (MR at 88 um, schematic core, tt and 27 C) took the cancellation away. The peak IIP3 of the front end and the macro fell from 6.35 and 5.34 dBm at 0.13 um to 4.12 and 3.17 dBm at 0.16 um and 1.72 and 0.90 dBm at 0.2 um, and at 0.3 um no peak remained (the IIP3 fell from -0.54 dBm at rf_out with MA off). MA's channel charge lags its gate in weak inversion, and omega tau at 5.5 GHz rises from about 0.56 at 0.13 um to about 3 at 0.3 um, so MA's correction turns towards quadrature with M1's IM3. Cc and the coupling ratio stay as they were, because MA's length did not change (|v(ga)/v(g)| is 0.903 with Cc of 18 um at 0.13 um and would have been 0.887 at 0.3 um).

**Temperature law.** The DAC's reference follows the constant-gm bias, 1.365, 1.994 and 2.693 uA at -40, 27 and 85 C at tt (0.685, 1 and 1.35 of its 27 C value). It was kept: at 1.2 V the macro at the code held from 27 C is within 0.75 dB of its own best at every corner and temperature in the schematic sweep below, so on the schematic the temperature law put the held code near each temperature's null. It was kept on that evidence, and on the drawn core it falls short at -40 C (Results).

**The supply's share.** At the corners' own supplies the held code loses more (schematic core, MR at 192 um, code step 2, macro at rf_out):

| condition | best code | held code | loss at own supply | best code at 1.2 V | loss at 1.2 V |
|---|---:|---:|---:|---:|---:|
| tt, -40 C | 16 | 18 | 0.50 dB | | |
| tt, 85 C | 16 | 18 | 0.26 dB | | |
| ss, -40 C, 1.08 V | 28 | 16 | 3.0 dB | 14 | 0.24 dB |
| ss, 85 C, 1.08 V | 26 | 16 | 2.07 dB | 14 | 0.26 dB |
| ff, -40 C, 1.32 V | 8 | 16 | 6.1 dB | 14 | 0.68 dB |
| ff, 85 C, 1.32 V | 8 | 16 | 2.6 dB | 12 | 0.73 dB |

About half of the supply's share comes from the cascode gates, which sit at vdd through their resistors, so x and M1's drain follow the supply. With the cascode gates held at 1.2 V in a scratch copy and MA's current forced by an ideal source, the null's current at ss, -40 C and 1.08 V fell from 1.75 to 1.25 times its value at 1.2 V, and at ff, 85 C and 1.32 V it rose from 0.67 to 0.78 times. The rest is MA's DIBL (above) and the supply dependence of the DAC's reference. The fix that remains is a supply-independent cascode gate from bias_cgm and a reference current with a supply coefficient that follows the null; it belongs with the drawn bias (architecture, Drawn bias and buffer) and is not built.

**The search's offset.** The search keeps a bit while the weighted net gm3 is below a fixed offset, because a search on the sign alone stops far short of the null (design review T1). The offset was measured on the drawn core with MR at 128 um as the weighted net gm3 at the macro's two-tone best at 27 C and 1.2 V, the best taken from a parabola through the three highest codes of the table above and the net gm3 interpolated in code. Weights are each corner's iip3 bench at code 16.

| corner | weight, phase | best code | IIP3 there | weighted net gm3 there |
|---|---|---:|---:|---:|
| tt | 1.902, 35.5 deg | 18.4 | 3.36 dBm | 0.086 A/V^3 |
| ss | 1.788, 30.7 deg | 16.3 | 4.56 dBm | 0.083 A/V^3 |
| ff | 1.918, 39.9 deg | 15.1 | 2.64 dBm | 0.068 A/V^3 |

TRIM_OFFSET in benches/iip3.py is their mean, 0.08 A/V^3 (0.10 before). With the old offset the search on this core landed on codes 20, 18 and 19, past the macro's best by 1.6 to 3.9 codes, and with 0.08 it lands on 17, 15 and 16 (sign-off run below).

## Results

On the drawn core with MR at 128 um, from `make iip3-sweep` (record "IIP3 against trim code"), `make crossings` (record "Corner crossings") and `make signoff` on the same tree. Targets are the ones aimed for when the range was re-centred.

| figure | before | now | aimed for | |
|---|---|---|---|---|
| front end's peak code, tt and 27 C | 1 | 14 | 12 to 19 | met |
| front end's peak code, every CI corner and temperature | 0 to 2 | 5 (ff, -40 C) to 22 (ss) | 3 to 28 | met |
| trimmed code, crossings and 16 mismatch samples at tt and 27 C | 0 to 1 at the crossings | 13 to 18 at the crossings, 16 to 20 in the samples | 3 to 28 | met |
| macro at the code held from 27 C, below the corner's own best | 3.65 dB (ss, -40 C) | 6.06 dB (ff, 1.32 V, -40 C), 4.09 dB (ss, 1.08 V, -40 C), 0.99 dB (tt, -40 C) | <= 1 dB | missed |
| the same at 1.2 V, the supply's share taken out | | 2.29 dB (ss, -40 C), 1.17 dB (ff, -40 C) | | |
| macro at the trimmed code, tt and 27 C | 3.08 dBm, 0.07 dB below the best | 3.30 dBm at code 17, 0.05 dB below the best (code 18) | >= +3 dBm, within 0.3 dB | met |
| macro at the trimmed code, every CI corner and crossing | -0.09 dBm | 0.57 dBm in CI (ff, 85 C), 0.18 dBm at the crossings (ff, 1.08 V, 85 C) | >= +1 dBm | missed |
| model against the transistors at the trimmed code | 0.90 to 4.49 dB | 0.001 to 0.53 dB (tt, -40 C) | within 1 dB | met, now row model_iip3 |
| front end's rise above the worse end code, tt and 27 C | 4.38 dB | 5.56 dB against code 0 with MA off | 6 dB | missed |

The held code misses at the corners' own supplies. At 1.2 V the loss is 0.33 dB or less at 85 C but 2.29 dB at ss and -40 C and 1.17 dB at ff and -40 C, so on the drawn core the constant-gm law leaves the cold null further from the 27 C code than on the schematic (at -40 C and 1.2 V the best code is 14 at tt and 12 at ss and ff, against held codes of 17, 15 and 16, about 0.8 of the held current; a reference at about 0.55 of its 27 C value at -40 C, where it has 0.685, would follow it, an estimate not built), and the supply moves it further still: at ss and 1.08 V the null lies near code 28 and at ff and 1.32 V near code 7, against held codes of 15 and 16. Both misses stand in signoff/pending with their figures. The fix that remains is the supply-independent cascode gate and reference named above.

Every high-gain margin held at every CI corner and crossing: gain 15.87 dB or more (ss, 85 C), NF 3.97 dB or less (ss, bcs passives, 85 C), S11 -13.0 dB or less (ss, bcs passives, 85 C), and the enabled current 8.95 mA at tt and 85 C. The startup, ma_settle and powered-down rows stay met (`make signoff`, SIGNOFF PASS in both configurations). The tank fault is still caught by the gain row, at ss and 85 C alone (11.84 dB), as before the range was re-centred (design review E3).

## Further attempts at the held code and the +1 dBm floor

Both were run after the results above, on the same tree, with the bench's own two_tone on the run folders of `make iip3-sweep` and `make crossings` (scratch scripts outside the tree), or with the iip3 bench in a scratch copy of the tree. Neither changed the design.

**The cascode gates from a fixed 1.2 V.** In a scratch copy of lna_stage, XRCAS was fed from an ideal 1.2 V source in place of vdd, so x no longer follows the supply, and the code held from 27 C is unchanged because vcas is 1.2 V at trim either way. Macro at rf_out, dBm:

| condition | held code | cascode gates at vdd | cascode gates at 1.2 V | best with gates at 1.2 V (codes run) |
|---|---:|---:|---:|---|
| ss, -40 C, 1.08 V | 15 | 1.99 | 7.00 | 7.17 at 18 (12, 15, 18, 21, 24, 28) |
| ss, 85 C, 1.08 V | 15 | 1.59 | 2.45 | 2.93 at 21 (12, 15, 18, 21) |
| ff, -40 C, 1.32 V | 16 | 0.77 | 2.99 | 6.30 at 9 (5, 7, 9, 12, 16, 20) |
| ff, 85 C, 1.32 V | 16 | 0.57 | 1.50 | 3.82 at 8 (8, 12, 16) |
| crossing ff, 1.08 V, 85 C | 17 | 0.18 | -1.70 | not run |

A supply-independent cascode gate takes nearly all of the held-code loss away at ss and -40 C (4.09 dB to about 0.2 dB) and lifts the macro at the held code at ff, but at ff the loss stays 2.3 dB or more, because the peak rises as well, and at the ff, 1.08 V, 85 C crossing the macro falls to -1.70 dBm. The null's supply dependence therefore has parts other than x (MA's DIBL, the DAC reference and M1's bias), and a fixed cascode gate alone meets neither target. It was not taken.

**A lower search offset.** With TRIM_OFFSET at 0.06 A/V^3 in a scratch copy, the iip3 bench at 27 C and 1.2 V (`signoff sim signoff/scila.toml iip3 --corner tt,ss,ff --at temp=27 --at vdd=1.2 --samples 0`) lands on codes 15 (tt, 3.06 dBm), 13 (ss) and 14 (ff). Read from the record "IIP3 against trim code" at those codes, the macro is 6.74 and 2.52 dBm at tt and -40 and 85 C, 1.22 and 1.09 dBm at ss, and 1.49 and 0.98 dBm at ff. The floor in CI rises from 0.57 to 0.98 dBm, still below +1 dBm; the macro at tt and 27 C is 0.29 dB below its best, at the edge of the 0.3 dB aimed for; and the held-code loss at ss rises to 4.86 dB (-40 C) and 2.39 dB (85 C) while at ff it falls to 5.34 and 1.05 dB. The crossings were not run with it. The offset stays at its measured value, 0.08 A/V^3.

With these, each of the two missed targets has three recorded attempts: for the held code, MA and MR lengthened, the range re-centred, and the fixed cascode gate; for the floor, the range re-centred, the fixed cascode gate and the lower offset. Both stand in signoff/pending with their best figures.

## Runs

The drawn-core figures come from the commands named beside them. The schematic figures (DIBL against length, MA lengthened, the held-code table with MR at 192 um, the cascode gates held at 1.2 V with MA's current forced) and the DAC currents in the datasheet come from scratch copies of the benches and cells run outside the tree with ngspice and the kit's models, and are not reproduced by any target.
