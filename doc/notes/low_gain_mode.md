# Low-gain mode

In low gain the cascode's half M2B is switched off and a third device M2C, from x to vdd, takes part of M1's signal current away from the tank. M1's bias does not change, so the input match and the noise of the input stage stay close to those of high gain. The DAC's reference current is scaled to two thirds in low gain, so the code fused in high gain also serves low gain.

| element | value | reason |
|---|---|---|
| M2C | 22 um, 11 fingers of 2 um at 0.13 um, drain on vdd, drawn in M2B's diffusion | sets the step near 6 dB over the corners |
| XSBP, XSBN | 2/1 um PMOS from vcas, 2/0.13 um NMOS to vss | switch M2B's gate |
| XSCP, XSCN | the same | switch M2C's gate |
| XCCASB, XCCASC | cap_cmim 36.5 um square (2 pF) each | bypass each switched gate, 14 ohm at 5.5 GHz |
| XCGH, XSG | cap_cmim 4 um square (about 25 fF) from ga, 4 um NMOS switch to vss | hold ga's capacitance in low gain |
| XPRL0, XPRL1 | two more reference diodes, switched in by XRP, XRN, XRH | every DAC unit falls to 4/6 of its current |
| Lg | 6.08 nH to 6.00 nH | re-centres the input on the added capacitance at g and ga |

The switches only set the DC level of each gate. The gate's own capacitor holds it at AC ground in both modes, and vcas keeps its capacitor whichever gate it feeds.

## Failure: M2C the size of M2B

With M2C at 60 um, the size of M2B, the step was 8.65 dB at tt and 27 C, not 6 dB. Runs: the ac bench's deck (benches/ac.sp) on the previous drawn core, extracted, with M2C and the switches added beside it as schematic devices, a scratch copy outside the tree.

Two effects add up.

- M2A's drain swings with the tank, and its output conductance raises the impedance looking into its source to about (1 + gds ZL) / gm. M2C's drain is quiet, so M2C takes more than its share of the signal current at x. In low gain the ratio of d to x fell to 0.64 to 0.68 of its high-gain value over the corners, against 0.5 for an even split of the current.
- MA's gate-drain capacitance feeds d back to g through Cc. The swing at d halves in low gain, so the input's voltage gain from the port to g falls by 0.8 dB at ss and -40 C, 1.8 dB at tt and 85 C and 2.6 dB at ff and 85 C (M2C at 32 um).

The second effect follows the high-gain gain, so the step spread from 4.81 dB (ss, -40 C) to 7.25 dB (ff, 85 C) at 32 um, wider than the 5 to 7 dB window.

| M2C width | 60 um | 48 um | 40 um | 32 um | 24 um |
|---|---:|---:|---:|---:|---:|
| step, tt and 27 C | 8.65 dB | 7.67 dB | 6.93 dB | 6.09 dB | 5.08 dB |
| high gain, code 0 | 18.24 dB | 18.28 dB | 18.31 dB | 18.34 dB | 18.37 dB |

## Fix

**M2C is set by the step, not by M2B's width.** The width trades the step's centre, and a narrower M2C also puts less capacitance on x, which is where the high-gain NF has least room.

**ga keeps its capacitance in low gain.** A capacitor switched from ga to vss in low gain stands in for the Miller capacitance that MA's gate-drain capacitance loses (design review L3). With an ideal 25 fF in low gain and M2C at 24 um, the step spread narrowed to 5.65 to 6.48 dB over the six CI conditions, and the low-gain S11 stayed at -12 dB or better. A capacitor from d to ga, switched in low gain to restore the feedback itself, was tried as well. It pulled the step in at ff and 85 C but detuned the input at ss and -40 C (S11 -11 dB at 10 fF, -8 dB at 15 fF), so it was not kept.

**Lg re-centred.** The drawn M2C, the switch and the off capacitance of XSG put the gain peak and the S11 minimum at 5.47 GHz at tt and 27 C. Lg at 6.00 nH puts both at 5.50 GHz (ac sweep from 5 to 6 GHz in 10 MHz steps of the ac bench's deck on the drawn core, scratch copy outside the tree). Ct stays, because moving it alone lowered the gain without centring the peak.

## Reference scale

MA's drain is on d, so in low gain MA cancels against less of M1's IM3 and the code found in high gain over-cancels (design review L2). The scale was set from low-gain two-tone sweeps of the macro on the drawn core with four extra reference diodes (scale 1/2). Runs: `signoff sim` of the iip3 bench at each corner, then the bench's two_tone with low_gain set at each code on those run folders, a scratch script outside the tree. IIP3 at rf_out in dBm, the fused code in brackets.

| code | 0 | 4 | 8 | 12 | 14 | 16 | 20 | 24 | 28 | 31 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt, 27 C, 1.2 V (18) | -0.42 | 0.54 | 1.52 | 2.63 | 3.25 | 3.93 | 5.58 | 7.84 | 9.12 | 8.29 |
| ss, -40 C, 1.08 V (16) | -2.04 | -1.32 | -0.64 | 0.07 | 0.44 | 0.82 | 1.61 | 2.44 | 3.29 | 3.92 |
| ff, 85 C, 1.32 V (17) | 1.16 | 2.95 | 5.30 | 9.07 | 11.26 | 10.15 | 6.47 | 4.70 | 3.49 | 2.83 |
| ff, -40 C, 1.32 V (17) | | | | 6.30 | | 5.85 | 4.17 | 2.99 | | |
| ss, 85 C, 1.08 V (16) | | | | 2.03 | | 2.99 | 4.10 | 5.46 | | |

The best ratio of low-gain to high-gain current is therefore about 0.41 at ff and 85 C (best near code 14 against 17 fused), 0.75 at tt and 27 C (near 27 against 18) and 1 or more at ss and -40 C, where the sweep still rises at code 31. Their geometric mean is 0.68, and two thirds is the nearest tap of the 1 x 2 um diodes (4 of 6). It raises the worst figure, ss at -40 C, from 0.82 dBm to about 1.9 dBm and leaves about 5 dBm at ff and 85 C, read off the table above at the effective code (fused code x 4/3). ss at -40 C wants more current in both modes, because the reference's temperature law and MA's DIBL leave the held code under-cancelled there (design note "Trim range re-centred").

With the scale at 4/6, `make iip3-sweep` (record "IIP3 against trim code", Low gain at the fused code) puts the low-gain best code 3 codes above the fused code at tt and 27 C (9.28 dBm at 21 against 7.43 dBm), at code 31 at ss and -40 C (5.06 against 1.79 dBm) and 6 codes below at ff and 85 C (11.20 dBm at 11 against 5.32 dBm). The fused code costs 1.85, 3.27 and 5.88 dB there, and the worst figure, at ss and -40 C, is the one that the row judges closest to its limit.

## Failure: the planted fault simulated nothing

The fault m2c_gate was first a patch to cells/lna_core.spice (M2C's switches on M2B's control line). signoff/scila.toml simulates lna_core from its drawing, so the patched schematic never reached a simulation, the step stayed at 5.58 to 6.39 dB and the fault was not caught (`signoff run signoff/scila.toml`, faults). The patch now wires M2C's gate pin to vcas_b in lna_stage, a schematic that every run simulates, and low_gain_step catches it at 1.3 to 2.9 dB.

## Results

From `.ci/run` on a clean clone of 821a2a1 (both configurations SIGNOFF PASS), drawn and extracted core, codes 0 and 31 for the small-signal rows and the fused code for the two-tone. The six corners are tt, ss (1.08 V, wcs passives) and ff (1.32 V, bcs passives), each at -40 and 85 C.

| row | limit | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---:|---:|---:|---:|---:|---:|
| low_gain_step | 5 to 7 dB | 5.71 | 6.39 | 5.77 | 6.22 | 5.58 | 6.36 |
| low_gain_s11 | <= -8 dB | -17.8 | -18.5 | -12.4 | -12.7 | -37.7 | -33.5 |
| low_gain_nf | <= 9 dB | 3.63 | 5.46 | 4.26 | 6.21 | 3.28 | 5.09 |
| low_gain_iip3 | >= 0 dBm | 5.80 | 12.79 | 1.79 | 4.36 | 3.52 | 5.32 |
| low_gain_k | > 1 | 4.23 | 5.25 | 4.63 | 5.56 | 3.94 | 5.07 |
| mode_settle | <= 1 dB | 0.036 | 0.044 | 0.176 | 0.191 | 0.008 | 0.006 |

The fused codes are 18 (tt), 16 (ss) and 17 (ff). At the fourteen crossings (`make crossings`, record "Corner crossings") no low-gain row is missed. The step lies between 5.54 dB (tt with bcs and ff with wcs passives, -40 C) and 6.47 dB (ff, 1.08 V, 85 C). S11 (-12.4 dB), NF (6.21 dB), the IIP3 at the fused code (1.79 dBm) and the mode settling (0.19 dB) are worst at ss with wcs passives, the CI corner ss. The low-gain NF stays well inside the 9 dB that design review L1 budgets for the split cascode, 6.21 dB at worst against 7.5 to 8.5 dB estimated there. That estimate was not taken apart here.

The high-gain rows held with the margins reached before (worst of the same run, against the margins aimed for):

| figure | aimed for | before the low-gain mode | with it |
|---|---|---|---|
| gain | >= 13 dB | 15.87 dB (ss, 85 C) | 15.93 dB (ss, 85 C) |
| NF | <= 4.0 dB | 3.95 dB (ss, 85 C) | 3.96 dB (ss, 85 C) |
| S11 | <= -10 dB | -14.0 dB (ff, 85 C) | -14.3 dB (ff, 85 C) |
| K | > 1 | 2.35 (ff, -40 C) | 2.40 (ff, -40 C) |

Before Lg was re-centred the drawn M2C and the ga switch cost 0.03 dB of NF at ss and 85 C (3.984 dB, `signoff sim signoff/scila.toml ac noise sparam --corner ss`). With Lg at 6.00 nH the figure is 3.963 dB. The drawing added 4.8 fF at x and 2.6 fF at d (note "lna_core layout").

In the whole-circuit bench low_gain follows gain_low on the second clock edge of the sequencer's synchroniser, and 250 ns after gain_low changes the gain is within 0.19 dB of the new mode's settled value at worst (ss, 85 C), in both directions. The cascode gate that turns on charges its 2 pF from vcas through a 1 um long PMOS.
