# RF stage margins

The tank inductor is now 1.8 nH with a smaller tank capacitor and no resistor across it, and the input was re-centred with a larger source inductor. The study below was run with the buffer of the time (a source follower on a MOS sink, note "sf_buffer linearity"). With that buffer the worst gain over the CI corners and crossings was 14.38 dB, NF 3.98 dB and S11 -11.6 dB, against 11.22 dB, 4.77 dB and -9.9 dB before, while the gain at tt and 27 C rose by 2.4 dB, the macro's IIP3 there fell by 3.6 dB, and K fell from above 11 to above 2. The buffer was then replaced (note "sf_buffer gain"), and with the new buffer the macro's IIP3 at tt and 27 C came back above +2 dBm. On the same tank the front end's IIP3 at d at the trimmed code was 0.63 dBm with the earlier buffer and 4.21 dBm with the present one (iip3 bench at tt and 27 C, iip3_d_dbm), so the earlier buffer's load at d had set most of that loss. The section "In the tree" gives the figures of the design as it stands.

| element | before | now | reason |
|---|---|---|---|
| Ld | 1.2 nH | 1.8 nH | Ct falls from about 53% of the capacitance at d to about 40%, and Ld's own loss rises to about 630 ohm in parallel |
| Ct | cap_cmim 15.6 x 15.6 um (368 fF) | 10.25 x 10.25 um (about 160 fF) | gain peak at 5.49 GHz at tt and 27 C |
| Rt | rppd 2 x 3.6 um (500 ohm) | removed | Ld's loss alone sets the loaded Q near 6, and Rt's noise goes |
| Ls | 0.42 nH | 0.59 nH | real part back to 50 ohm against the larger swing that d feeds back to g |
| Lg | 5.8 nH | 6.08 nH | S11 minimum at 5.5 GHz at tt and 27 C with Cb at 2 pF (5.92 nH with 3.8 pF) |
| Cb | cap_cmim 36.5 x 36.5 um (2 pF) | 36.5 x 36.5 um (2 pF) | 50 x 50 um (3.8 pF) took 0.2 nH off Lg but failed the startup row (note "M1's gate at wake-up with a larger input capacitor") |
| Rg | rhigh 0.5 x 7.3 um (22 kohm) | 0.5 x 7.3 um (22 kohm) | 0.5 x 14.6 um (43 kohm) saved 0.06 dB of NF at ss and 85 C but failed the startup row |

M1's bias, Cex, Cc, Ra, the trap and the cascode bypass are unchanged.

## In the tree

The stage as it stands: Ld 1.8 nH, Ct cap_cmim 10.25 um square, no Rt, Ls 0.59 nH, Lg 6.08 nH, Cb 2 pF, Rg 22 kohm, with the AC-coupled follower of note "sf_buffer gain". Gain, NF and S11 are the worse of codes 0 and 31, from `signoff sim signoff/scila.toml ac noise sparam --corner C` at the CI corners and `signoff sim crossings/crossings.toml ac noise sparam --corner NAME` at the fourteen crossings, each at -40 and 85 C (the crossing rows run at both ends in place of their own temperature, so a crossing's cold and hot names give one row).

| corner | gain_db (-40 / 85 C) | nf_db (-40 / 85 C) | s11_db (-40 / 85 C) | k_min |
|---|---|---|---|---|
| tt (CI) | 18.45 / 18.13 | 2.41 / 3.57 | -17.4 / -15.9 | 2.63 |
| ss (CI), and ss with wcs passives | 16.49 / 15.95 | 2.67 / 3.93 | -15.1 / -14.7 | 2.95 |
| ff (CI), and ff with bcs passives | 19.84 / 19.32 | 2.30 / 3.44 | -14.8 / -13.2 | 2.34 |
| ss, 1.32 V | 18.54 / 18.04 | 2.44 / 3.68 | -17.8 / -15.7 | 2.55 |
| ff, 1.08 V | 18.22 / 17.80 | 2.42 / 3.58 | -16.2 / -15.2 | 2.64 |
| tt, bcs | 19.25 / 18.41 | 2.40 / 3.63 | -14.3 / -12.8 | 2.39 |
| tt, wcs | 17.23 / 17.22 | 2.50 / 3.61 | -15.2 / -14.9 | 2.90 |
| ss, bcs | 18.20 / 16.94 | 2.59 / 3.94 | -13.6 / -12.5 | 2.40 |
| ff, wcs | 17.77 / 17.96 | 2.40 / 3.42 | -15.3 / -15.1 | 2.80 |

| figure | worst | where | aim |
|---|---|---|---|
| gain_db | 15.95 | ss (CI, wcs passives), 85 C | >= 13, met by 2.95 dB |
| nf_db | 3.94 | ss, bcs, 85 C | <= 4.0, met by 0.06 dB |
| s11_db | -12.5 | ss, bcs, 85 C | <= -10, met |
| k_min | 2.34 | ff, -40 C | > 1, met |

The IIP3 at the trimmed code (code held from 1.2 V and 27 C) is 3.08 dBm at tt and 27 C, 2.24 and 1.74 dBm at ss and -40 and 85 C, and 0.90 and 0.59 dBm at ff and -40 and 85 C (`signoff sim signoff/scila.toml iip3 --corner C --samples 0`), all at code 1. Over the crossings the least is -0.09 dBm at ss, 1.32 V and -40 C (`make crossings`, doc/results/crossings.md), against -6 dBm aimed for. At tt and 27 C the trimmed code is 0.07 dB below the sweep's best macro IIP3 (code 2), and the front end's IIP3 at d peaks 4.38 dB above the worse end code (`make iip3-sweep`, doc/results/iip3_sweep.md). The buffer's own share is 5.05 dBm port-referred or more (`make buffer-ip3`). The enabled current at tt and 85 C is 8.98 mA (`signoff sim signoff/scila.toml supply --corner tt --at temp=85`), against 9.5 mA aimed for.

## How the tank and the input interact

The capacitance at d besides Ld is 378 fF at tt and 27 C, taken from the impedance at d with an ac current source there and the port terminated, less Ld's own admittance. About 160 fF of it is Ct, and the rest is the core, the buffer's input and the wire estimate. A new buffer moves the tank by about 2.3 MHz for each fF it adds at d, and the S11 minimum by about 2.1 MHz, so Ct is re-centred by the buffer's change in capacitance.

Three findings shaped the choice.
- The gain peak and the S11 minimum move together. Ct and Lg each shift both by nearly the same amount, so neither can be placed alone. The impedance at d alone peaks near 6.2 GHz at tt, and the gain peak sits lower because the input's transfer falls above its own resonance.
- The match follows the impedance at d. MA's drain is on d and its gate is coupled to g through Cc, so a higher tank impedance feeds more of the swing at d back to g. With Rt removed at Ls = 0.42 nH (Ld 2.1 nH) the gain at tt rose by 4.8 dB and S11 at ss, bcs and 85 C was -5.9 dB. A larger Ls takes the real part back to 50 ohm and gives some of the gain back.
- M1's current does not help at 85 C. Two more XPB fingers (+0.3 mA at tt) moved NF at ss, bcs and 85 C from 4.41 to 4.42 dB and the gain by 0.01 dB, because XPB is in triode there at 1.08 V (note on the RF stage at the slow corner). XPB stays at 19 fingers.

## Candidates

Scratch ac and noise runs of the benches' circuits on netlist copies, with the extracted core, reproduce the benches' figures to 0.01 dB on the tree's netlist. Gain, NF and S11 are the worse of codes 0 and 31.

| candidate | change from the committed design before this note | gain tt 27 C | gain, NF, S11 at ss, bcs, 85 C | gain, NF at ss, 85 C | outcome |
|---|---|---|---|---|---|
| 0 | none | 15.10 | 11.22, 4.77, -9.9 | 12.67, 4.44 | starting point |
| 1 | Ld 1.5 nH, Ct 12 um | 15.70 | 11.95, 4.63, -9.6 | 13.12, 4.38 | rejected, S11 |
| 2 | Ld 2.1 nH, Ct 5.44 um | 16.20 | 12.75, 4.50, -9.0 | 13.11, 4.36 | rejected, S11 |
| 3 | Ld 2.1 nH, Ct 5.44 um, no Rt | 19.87 | 15.25, 4.03, -5.9 | 15.95, 3.93 | rejected, S11 and IIP3 |
| 4 | Ld 1.8 nH, Ct 10 um, Lg 5.82 nH, Rt 2 x 7 um | 19.11 | 15.76, 4.19, -8.3 | 15.77, 4.00 | rejected, S11 |
| 5 | as 4 with Rt 2 x 7 um, Cex 9.5 um, Lg 4.16 nH | 15.74 | 13.52, 4.60, -9.0 | 12.35, 4.74 | rejected, NF |
| 6 | Ld 1.8 nH, Ct 9.9 um, Rt 2 x 5 um, Ls 0.5 nH, Lg 5.6 nH, Cb 50 um | 16.29 | 13.35, 4.35, -10.7 | 13.70, 4.21 | NF short |
| 7 | as 6 with XPB 21 fingers (Cb 36.5 um, Lg 5.8 nH) | 16.20 | 13.16, 4.42, -10.7 | 13.52, 4.26 | rejected |
| 8 | Ld 1.8 nH, Ct 10.3 um, no Rt, Ls 0.6 nH, Lg 5.95 nH, Cb 50 um | 17.15 | 14.95, 4.03, -12.8 | 14.11, 4.06 | NF short |
| 9 | as 8 with Ls 0.59 nH, Lg 5.92 nH, Ct 10.25 um, Rg 43 kohm | 17.50 | 15.40, 3.93, -11.6 | 14.38, 3.98 | taken; Cb and Rg later went back for the startup row |

Candidates 4, 6 and 8 are the three recorded attempts at the NF aim with S11 held, and 9 reaches it by 0.02 dB. Candidate 6 was run through the benches as well (commit "Tank and input: Ld 1.8 nH with a smaller Ct and larger Rt"). Its IIP3 at the trimmed code was -0.91 dBm at tt and 27 C (code 3) and -3.60 dBm at ss and -40 C (code 2), K was 5.84 or more, and the enabled current at tt and 85 C 8.60 mA.

## Results with the earlier buffer

The CI corners are from `signoff sim signoff/scila.toml ac noise sparam --corner tt,ss,ff` (and `--at temp=27` for tt at 27 C), the crossings from `signoff sim crossings/crossings.toml ac noise sparam --corner NAME` over the fourteen crossing corners, each at -40 and 85 C.

| corner, temperature | gain_db | nf_db | s11_db | k_min |
|---|---|---|---|---|
| tt, 27 C | 17.50 | 2.97 | -14.7 | |
| tt, -40 C | 17.34 | 2.41 | -15.3 | 2.54 |
| tt, 85 C | 16.99 | 3.55 | -13.9 | 2.79 |
| ss, -40 C | 15.06 | 2.71 | -14.0 | 3.03 |
| ss, 85 C | 14.38 | 3.98 | -13.4 | 3.41 |
| ff, -40 C | 19.07 | 2.26 | -13.4 | 2.16 |
| ff, 85 C | 18.58 | 3.37 | -11.8 | 2.34 |

| crossing | gain_db (-40 / 85 C) | nf_db (-40 / 85 C) | s11_db (-40 / 85 C) | k_min |
|---|---|---|---|---|
| ss, 1.32 V | 17.47 / 16.96 | 2.43 / 3.66 | -15.7 / -13.8 | 2.43 |
| ff, 1.08 V | 17.08 / 16.60 | 2.42 / 3.57 | -14.3 / -13.3 | 2.59 |
| tt, bcs | 18.29 / 17.42 | 2.37 / 3.57 | -13.1 / -11.7 | 2.26 |
| tt, wcs | 16.05 / 16.02 | 2.52 / 3.61 | -14.1 / -13.5 | 2.86 |
| ss, bcs | 16.87 / 15.40 | 2.58 / 3.93 | -12.6 / -11.6 | 2.43 |
| ss, wcs | 15.05 / 14.38 | 2.71 / 3.98 | -14.0 / -13.4 | 3.03 |
| ff, bcs | 19.07 / 18.58 | 2.26 / 3.37 | -13.4 / -11.8 | 2.16 |
| ff, wcs | 16.75 / 16.95 | 2.41 / 3.40 | -14.0 / -13.6 | 2.71 |

The crossing rows at -40 and 85 C run in place of each crossing's own temperature, so its cold and hot names give the same figures and one row stands for both.

| figure | worst | where | aim |
|---|---|---|---|
| gain_db | 14.38 | ss, wcs, 85 C (and CI ss, 85 C) | >= 13, met |
| nf_db | 3.98 | ss, wcs, 85 C (and CI ss, 85 C) | <= 4.0, met by 0.02 dB |
| s11_db | -11.6 | ss, bcs, 85 C | <= -10, met |
| k_min | 2.16 | ff, bcs, -40 C (and CI ff, -40 C) | > 1, met |

With the larger Ld the bcs and wcs capacitors move the gain less, so the worst gain is now at wcs rather than bcs.

The IIP3 at the trimmed code is from `signoff sim signoff/scila.toml iip3 --corner C --samples 0` (`--at temp=27` for tt at 27 C). The code is trimmed at 1.2 V and 27 C and held at the corner's own supply and temperature.

| corner, temperature | code | iip3_dbm | iip3_mid_dbm (code 16) | iip3_d_dbm | before (code) |
|---|---|---|---|---|---|
| tt, 27 C | 1 | -3.06 | -3.38 | 0.63 | 0.50 (5) |
| ss, -40 C | 1 | -5.08 | -4.31 | 0.77 | -3.03 (4) |
| ss, 85 C | 1 | -4.67 | -4.08 | 0.05 | |
| ff, -40 C | 1 | -0.61 | -2.99 | -1.55 | |
| ff, 85 C | 1 | -1.55 | -3.50 | -1.68 | |

The worst IIP3, -5.08 dBm at ss and -40 C, is 2.9 dB above the row and 0.9 dB above the -6 dBm aimed for. The IIP3 fell by more than the gain rose. At tt and 27 C the gain rose by 2.4 dB and the IIP3 fell by 3.6 dB, and the front end's own IIP3 at d fell with it, from 3.38 dBm with candidate 6 to 0.63 dBm. The note on the RF stage, cancellation at the drain, found the same when the tank resistance was raised. The search now lands on code 1 at every corner, against 5 and 4 before.

At tt and 27 C the trim misses its landing. Two-tone runs at single codes on the bench's own netlist (the bench's `two_tone` at each code, outside the tree) give the macro's IIP3 below. The front end peaks at code 0, the bottom of the DAC's range, while the macro is best at codes 4 to 6, so the trimmed code 1 is 0.62 dB below the macro's best against 0.5 dB aimed for.

| code | 0 | 1 (trimmed) | 2 | 3 | 4 | 6 | 8 | 16 |
|---|---|---|---|---|---|---|---|---|
| rf_out (dBm) | -3.54 | -3.06 | -2.73 | -2.54 | -2.44 | -2.45 | -2.58 | -3.38 |
| d (dBm) | 1.12 | 0.63 | -0.11 | -0.72 | -1.19 | -1.80 | -2.14 | |

The larger Ls lowers M1's gate-source swing against MA's gate swing, which Cc takes from g, so the bench's weight of MA against M1 rose from 1.21 to 1.95 and the null moved down in code. A smaller Cc takes the weight back, but the macro's IIP3 fell with it (iip3 bench at tt and 27 C on netlist copies, Lg re-centred each time).

| Cc | Lg | weight | code | iip3_dbm | NF ss, 85 C |
|---|---|---|---|---|---|
| 18 x 18 um | 5.92 nH | 1.95 | 1 | -3.06 | 3.98 |
| 14 x 14 um | 6.03 nH | 1.50 | 3 | -3.20 | 3.99 |
| 12 x 12 um | 6.12 nH | 1.18 | 5 | -3.52 | 4.01 |

Cc stays at 18 um.

The enabled current at tt and 85 C is 8.55 mA (`signoff sim signoff/scila.toml supply --corner tt --at temp=85`), against 8.63 mA before, since M1's bias is unchanged. The planted tank fault now doubles a 10.25 um capacitor. In a scratch ac run with the doubled area the gain at ss and 85 C is 9.90 dB, so the gain row still catches it.

## Open items

- NF at ss with bcs passives and 85 C meets 4.0 dB by 0.06 dB only. Rg at 43 kohm would give back 0.06 dB but fails the startup row (note "M1's gate at wake-up with a larger input capacitor").
- The trimmed code is 1 at every CI corner and 0 or 1 at every crossing, so the DAC has one code below the null at tt, and at ff and 85 C the front end peaks at code 0, the bottom of the range. With the code held from 27 C the macro is 3.65 dB below its best at ss and -40 C (code 1 against 3) and 1.06 dB at ff and 85 C (doc/results/iip3_sweep.md). The range has since been re-centred (note "Trim range re-centred"): the trimmed code is 15 to 17 in CI and 13 to 18 at the crossings.
- K is 2.34 or more, against 11 or more before, because the tank is no longer damped by Rt.
