# Trim on the model

`make trim` runs the model bench at tt, ss and ff at -40, 27 and 85 C and writes the record "Model trim at each corner". Every run of the bench searches the code in Icarus on its own parameter file (benches/trim_search.sv). The search is the production search of the architecture (Trim), the same as the iip3 bench's. Each of the five steps applies a trial code to the model and reads that code's weighted net DC gm3 (net_gm3 in the parameter file). A bit is kept while the net is below the iip3 bench's fixed offset TRIM_OFFSET (0.08 A/V^3 since MR is 128 um, 0.10 A/V^3 before), which the bench passes to the search as +offset.

The model bench takes net_gm3 at 1.2 V and 27 C, because fuses are written at nominal supply and room temperature. A deck of operating points and a second set of DC sweeps at those conditions run at every corner and temperature, so the runs of one corner share their code and make trim checks that they do. At that code the bench runs the iip3 bench's two-tone transient on the transistors and simulates the model for the same tones (note "Real-number model", Bench).

## What it gives

| corner | iip3 bench code (sign-off run before its sweeps became dc analyses) | model code | net_gm3 of the trials on the model, A/V^3 |
|---|---:|---:|---|
| tt | 5 | 5 | 0.155 (16), 0.129 (8), 0.079 (4), 0.109 (6), 0.095 (5) |
| ss | 8 | 4 | 0.194 (16), 0.155 (8), 0.098 (4), 0.130 (6), 0.115 (5) |
| ff | 5 | 5 | 0.128 (16), 0.125 (8), 0.084 (4), 0.109 (6), 0.098 (5) |

At tt the model's net_gm3 is within 0.5% of the iip3 bench's figures at every trial (for example 0.0950 against 0.0953 A/V^3 at code 5), so both land on code 5. At ff code 5 is kept with 2% to spare on both.

At ss the two differ because the iip3 bench's code 8 comes from a DC point that did not converge. In the sign-off run's ss -40 C folder of the iip3 bench, MA's five supply currents at code 8 step by 1.52, 1.74 and 1.99 uA and then by only 1.25 uA, so its gm3 reads -3.86 A/V^3 against +0.24 at the neighbouring codes, and bit 3 is kept. Repeating the last operating point of that deck in a scratch copy moved the current by 1.0 uA onto the trend (a step of 2.27 uA). With that point the net at code 8 is about 0.155 A/V^3, bit 3 is cleared, and the search goes on as it does on the model to code 4, where the net (0.098 A/V^3) is 2.4% under the offset. The model's sweeps are single DC sweeps and showed no such step. The transistors' sweep at ss and -40 C reads -3.03 dBm at code 4 and -2.49 dBm at code 8 (record "IIP3 against trim code"), so the unconverged point happened to help the row. The iip3 bench now takes each of its sweeps as one dc analysis, and at ss it lands on code 4 as the model does (`signoff sim signoff/scila.toml iip3 --corner ss --at temp=-40`: code 4, -3.03 dBm, and -3.41 dBm at worst over the 8 mismatch samples).

## Model IIP3 against the transistors

Before MR grew to 192 um, the record "Model trim at each corner" set the model's IIP3 at the sign-off run's code beside the transistors'. At code 16 the model is within 0.28 dB of the transistors' worse sideband everywhere, because its residual is fitted there. At the trimmed code it is lower at tt and ff:

| corner | code | -40 C | 27 C | 85 C |
|---|---:|---:|---:|---:|
| tt | 5 | -0.94 dB | -0.84 dB | -1.20 dB |
| ss | 4 | -0.14 dB | not in the sign-off run | -0.36 dB |
| ff | 5 | -0.92 dB | not in the sign-off run | -0.90 dB |

The sign-off run after the iip3 bench's fix trims ss to code 4 as well, so its row is at the model's code.

At tt and 27 C the model reads -2.96, -0.34, -0.05 and -1.54 dBm at codes 0, 5, 16 and 31 against the transistors' -1.96, 0.50, -0.24 and -2.09 dBm (record "IIP3 against trim code"). Its best code is 10 (0.33 dBm) against the transistors' 7 (0.69 dBm). The model still varies more with code than the transistors below code 16 and less above it. The residual of the worse sideband, taken from scratch copies of the bench's two-tone deck at codes 0, 5 and 31, is 180, 208, 232 and 245 1/V^2 at codes 0, 5, 16 and 31 with the bench's present weights, all within 4 degrees of -81 degrees. Only its size changes with code, and the model holds the code-16 value. The one difference above 1 dB (-1.20 dB at tt and 85 C) comes from this.

Three checks were run at tt and 27 C on scratch copies of the bench's decks to find what changes the residual's size:

- Second-order products do not explain it. The two-tone runs also saved v(ga) and v(d). Their components at 2f1 (0.05 to 0.11 mV at ga, 0.23 to 0.39 mV at d) and at f2-f1, mixed with MA's gm2 and d2I/dvg dvd from the sweeps, give an IM3 term of 0.7 to 13 1/V^2 at the output. It differs from its code-16 value by 5 to 7 1/V^2 at the other codes, where the residual differs by 16 to 54 1/V^2.
- MA's charge does not explain it either. MA's transadmittance into a forced d was run at 5.5 GHz and at 1 MHz across the ga sweep. Its second derivative in the gate level matches the DC gm3 within 1% at both frequencies, with a phase of -1 degree at 5.5 GHz.
- The swing at d rises with MA's gm. If the residual were wholly the IM3 of the cascode and the buffer input, it would scale with V abs(V)^2 of d's swing, 0.83 at code 0 and 1.11 at code 31 against code 16. The residual falls by 22% from code 16 to code 0 and rises by 6% to code 31, so part of it follows the swing at d and part does not.

## Attempts

Each attempt was measured on the tt and 27 C run at codes 0, 5, 16 and 31, against the transistors' worse side of -1.96, 0.50, -0.24 and -2.09 dBm.

| step | what changed | codes 0, 5, 16, 31 | model's best code |
|---|---|---|---:|
| first cut | DC gm3 weighted at 5.5 GHz, residual at 2f1-f2 | -4.31, -1.08, 1.44, -0.32 dBm | |
| 1 | MA's drain terms added | -3.21, 0.12, 1.44, -0.72 dBm | |
| 2 | residual fitted on the worse sideband | -4.50, -1.95, -0.05, -2.26 dBm | 14 |
| 3 | weights at each sideband, MA's gate term from its DC curve at the test tones | -2.96, -0.34, -0.05, -1.54 dBm | 10 |

The first cut's figures were simulated by its bench. Step 1 was computed with the model's equation (IIP3 from abs(a1/a3) and the port ratio) from the a1, a3 and port ratio of a tt and 27 C run of the bench with the drain terms (`signoff sim signoff/scila.toml model --corner tt --at temp=27`). Steps 2 and 3 are the model simulated in Icarus, step 2 in the first `make trim` run with those weights and step 3 in the present record "Model trim at each corner".

**Search on the sign of a3.** The first cut kept a bit while the model's a3, read from its output, was compressive. It landed on code 31 at tt and ss and on 7 at ff, because MA's DC gm3 peaks near code 15 and a3 never turned expansive at tt and ss. It was replaced by the search on net_gm3 above.

**MA's drain terms.** From code 16 to code 5 the model at 2f1-f2 then lost 1.32 dB instead of 2.56 dB, while the transistors' 2f1-f2 side gains 0.48 dB (1.38 to 1.86 dBm). An earlier scratch attempt weighted the drain terms like gm3 and gave -2.55, 0.82, 1.44 and -1.26 dBm. The weights now used are exact for a memoryless expansion and are tested against a two-tone run of it.

**Residual on the worse sideband.** The chain's 2f2-f1 side is the worse one at every corner and temperature, 1.0 to 2.7 dB below 2f1-f2 at code 16. Fitting the residual there moved the model at code 16 from within 0.21 dB of the 2f1-f2 side to within 0.28 dB of the worse side, which the iip3 row reads. Every other code moved down with it, and at the trimmed code the model fell 2.45 to 3.40 dB below the transistors at tt. With weights at 5.5 GHz, the residual needed at codes 0, 5, 16 and 31 turned by 17 degrees between codes, so a constant could not fit.

**Weights at the sideband, and MA's gate term at the test level.** Two changes were made together, because each alone left the residual's phase or size moving with code. The drives are taken at the two tones and the transfers to rf_out at the sideband's own frequency, where they are turned by about 10 degrees from their value at 5.5 GHz. MA's gate swings 37 mV per tone at -30 dBm, so its gate term is taken from its DC curve for the test tones (note "Real-number model", Bench), 1.12 times the gm3 figure at code 0 and 0.85 at code 16. With the weights alone the model's equation gave -4.06, -1.49, -0.04 and -1.99 dBm, and with both -2.96, -0.34, -0.05 and -1.54 dBm. CPU time is unchanged (59 s at tt and 27 C).

**Residual at codes 0, 16 and 31.** With step 2's weights and the worse-side residuals of the scratch runs interpolated linearly in code, the model's equation gave 1.28 dBm at code 5 but 2.23 dBm at code 9, 1.6 dB above the transistors, because linear interpolation of a complex residual deepens the cancellation between the fitted codes. It was left out of the bench then. The bench now fits the residual at these three codes and interpolates its size and phase separately, which does not deepen the cancellation (section "With MR of 192 um and no always-on DAC units").

## With the tank of Ld 1.8 nH and the AC-coupled buffer

After the tank and buffer changes (notes "RF stage margins" and "sf_buffer gain"), `make trim` on the sign-off run of that tree lands on code 1 at every corner, as the iip3 bench does (record "Model trim at each corner"). At code 16 the model is within 0.18 dB of the transistors' worse sideband everywhere. At the trimmed code it reads 0.90 dB (ff, -40 C) to 4.49 dB (tt, -40 C) below the transistors. The null now sits at code 1, where the transistors' IIP3 is steepest against code (record "IIP3 against trim code": at tt and 27 C the front end at d moves 1.25 dB from code 1 to 2), and a likely cause, not tested, is that the residual fitted at code 16 sets a larger part of the model's a3 there than it did at code 5 before. No fix was tried. The model's error near the null stands as an open item of this note, and no row reads the model's IIP3.

## With MR of 192 um and no always-on DAC units

MR grew from 24 to 192 um and the two always-on DAC units were removed, so code 0 leaves MA off and the null moved to mid-range. The layout has not been redrawn yet, so every run below is on the schematic core (`signoff sim signoff/scila.toml model --corner tt,ss,ff --schematic -j 2 --out /tmp/model_decks/six1`, at -40 and 85 C as the model row runs). The search lands on code 27 at tt, 23 at ss and 26 at ff.

With the residual fitted at code 16 alone, as before, the model read 2.25 dB above the transistors at ss and -40 C and 1.11 dB above at ss and 85 C (runs /tmp/model_decks/ss_m40 and ss_85). The residual grows with code. At ss and -40 C it is 75, 116, 129 and 140 1/V^2 at codes 0, 16, 23 and 31, all within 5 degrees of -34 degrees (code 23 from a scratch two-tone run with the bench's deck). Held at its code-16 value it leaves the model's a3 at code 23 about 40% smaller than the transistors', because the DC part and the residual nearly cancel there.

The residual is now fitted at codes 0, 16 and 31, and its size and phase are each interpolated linearly in code. That brings the model within 0.4 dB of the transistors at the trimmed code at all six corners:

| corner | temperature | code | transistors | model | difference | with the residual of code 16 alone |
|---|---:|---:|---:|---:|---:|---:|
| tt | -40 C | 27 | 2.36 dBm | 2.26 dBm | 0.09 dB | 0.17 dB |
| tt | 85 C | 27 | 2.29 dBm | 2.05 dBm | 0.25 dB | 0.03 dB |
| ss | -40 C | 23 | 3.46 dBm | 3.83 dBm | 0.37 dB | 2.25 dB |
| ss | 85 C | 23 | 4.17 dBm | 4.20 dBm | 0.03 dB | 1.11 dB |
| ff | -40 C | 26 | -0.41 dBm | -0.68 dBm | 0.27 dB | 0.31 dB |
| ff | 85 C | 26 | 0.15 dBm | -0.24 dBm | 0.39 dB | 0.28 dB |

Part of what is left comes from the two transients. The residual is fitted on the bench's 3 ps trapezoidal run, and the transistors' figure is the iip3 bench's 1 ps gear run. At ss, -40 C and code 23 the first reads 3.76 dBm and the second 3.46 dBm.

In the tt and -40 C run the two further transients took 38 s, the transistors' two-tone at the trimmed code 76 s and the decks at 1.2 V and 27 C 13 s, out of 206 s in all (wall time, two runs at once on the shared machine). The gain error stays below 0.035 dB.

Note that the trimmed code is not the best code at every corner. At ff the transistors read 2.16 dBm (-40 C) and 2.27 dBm (85 C) at code 16 against -0.41 and 0.15 dBm at code 26, and at tt 6.76 and 4.69 dBm at code 16 against 2.36 and 2.29 dBm at code 27. The offset of 0.10 A/V^3 was set for the earlier null and now stops the search several codes past the peak.

## On the drawn core with MR of 128 um

MR is now 128 um on the drawn core and the offset 0.08 A/V^3 (note "Trim range re-centred"). `make trim` on that tree (record "Model trim at each corner") lands on code 17 at tt, 15 at ss and 16 at ff, the iip3 bench's codes in the sign-off run at every CI corner. At that code the model is within 0.52 dB of the transistors at all nine corners and temperatures: from +0.52 dB (tt, -40 C) to -0.14 dB (ff, 85 C). The sign-off run gives the same at its six corners (0.001 to 0.53 dB), so the difference is now the project's row model_iip3, at most 1 dB, at every CI corner at -40 and 85 C. The model's own best code lies far from the trimmed one at ss and ff at their own supplies (27 to 30 at ss, 7 to 9 at ff), as the transistors' does in the record "IIP3 against trim code"; that is the supply's share of the held-code loss, not a model error.

## Low gain at the fused code

The model now carries a1, a3 and idd for both gain modes (note "Real-number model", Both gain modes), and the code fused in high gain also serves low gain. `make trim` therefore records, beside each high-gain row, the model's low-gain IIP3 at the same code, the model's best low-gain code from a sweep of all 32 codes in low gain, and the low-gain gain error. Where the sign-off run given to make trim has the iip3 bench's low-gain two-tone at the same code, that transistor figure is set beside the model's.

`make trim` was run on the drawn core with the values of `.ci/run` on a clean clone of 821a2a1 (`make trim VALUES=...`, record "Model trim at each corner"). In low gain at the fused code the model is within 0.3 dB of the transistors at five of the six CI conditions, and 3.5 dB high at tt and 85 C, where the fused code lies near the low-gain null (16.34 against 12.79 dBm). The model's best low-gain code lies above the fused code at tt (20 to 23 against 18) and ss (28 to 31 against 16) and below it at ff (9 to 12 against 17), which matches the transistors' low-gain sweeps that set the reference scale at 4/6 (design note "Low-gain mode", Reference scale). The low-gain residual is fitted at code 16 alone and takes its dependence on the code from the high-gain residual, so the model's best low-gain codes away from 16 carry that assumption.

## Next steps

- Find what sets the residual's size against code. The three checks above rule out MA's second-order products and its charge, and the swing at d explains only part of it.
