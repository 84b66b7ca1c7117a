# Stability of the bias loops

bias_cgm holds two feedback loops. The beta multiplier is a positive loop through the 4:1 NMOS pair, the cascode of the wide device and the PMOS mirror. The threshold reference is a negative loop of three stages (XV1, XV3 into the diode XVD, XV2 into XVR), whose dominant pole sits on vy. The bias_loop bench measures the loop gain of each at its operating point, with the bias enabled and loaded as in the macro, and signoff holds it to two rows:

| row | figure | limit |
|---|---|---|
| bias_loop | phase_margin_deg, the worse of the loops that cross unity | >= 45 degrees |
| bias_loop_beta | beta_loop_gain_max, the largest beta multiplier loop gain over frequency | at most 1 |

## Method

signoff drops a deck's own copy of a listed cell, so no probe can be placed inside bias_cgm itself. The deck (benches/bias_loop.sp) therefore holds a device-for-device copy of bias_cgm under the name bias_loop_copy, with two nets split:

- XV1's gate is on its own net (vxg), fed from vx through a probe. This breaks the threshold reference.
- XNC's drain is on its own net (ncd), feeding np through a probe. This breaks the beta multiplier, including the small inner loop through XPV and the cascode gate, which a break at XN2's gate would leave closed.

The copy is wired into a copy of the macro's top level (stage, buffer, inductors, trap and decoupling, code 16, en high), so vb drives MB, ibuf drives the buffer's mirror diode and its 2 pF, and idac drives the DAC reference. The real macro is instantiated beside it from cells/scila_lna.spice, as in the ac bench.

Each probe is a zero-volt source in series and a zero-ampere source into the driving side. Two ac runs per loop, one with each source active, give the voltage and current return ratios, and their combination (Middlebrook's, as used in Tian's method) gives the loop gain without any assumption on the impedances at the break. Both sources are zero at DC, so the operating point is the closed-loop one. The deck checks this at every run: it compares every node of the copy with the same node of the real cell and reports copy_offset_mv. If the offset exceeds 1 mV, the deck prints phase_margin_deg = 0, so a stale copy fails the row instead of passing on another circuit. In every run below the offset was under 1e-6 mV.

Two cross-checks were run on the circuit before the fix below, with the copy broken elsewhere (the decks that signoff wrote for build/work_loop/base, with the copy edited and run by `ngspice -b run.sp`):

- The threshold loop broken at XV3's gate, where the driving impedance is high and a voltage injection alone would be wrong, gave the same margin within 0.03 degrees at all six points.
- The beta multiplier broken at XN2's gate gave a largest loop gain of 0.61 to 0.64, against 0.62 to 0.68 at the cascode's drain. The difference is the inner cascode loop, which that break leaves closed.

The beta multiplier's loop gain is -0.62 to -0.68 at low frequency and falls from there, so it never reaches one. A positive loop whose gain stays below one at every frequency cannot encircle the critical point, so bias_loop_beta bounds the magnitude. The deck takes a phase margin for it only if it crosses one.

## Results

`signoff sim signoff/scila.toml bias_loop --corner tt,ss,ff --out build/work_loop/RUN -j 2`, with the compensation described below:

| corner | temp (C) | threshold loop PM (deg) | UGF (MHz) | gain margin (dB) | DC loop gain (dB) | beta multiplier, largest loop gain |
|---|---|---|---|---|---|---|
| tt, 1.2 V | -40 | 66.1 | 55.1 | 14.1 | 41.0 | 0.649 |
| tt, 1.2 V | 85 | 68.1 | 31.3 | 18.0 | 34.4 | 0.632 |
| ss, 1.08 V, wcs | -40 | 69.3 | 54.4 | 13.8 | 42.0 | 0.677 |
| ss, 1.08 V, wcs | 85 | 72.7 | 30.9 | 17.5 | 35.3 | 0.625 |
| ff, 1.32 V, bcs | -40 | 62.4 | 55.6 | 14.4 | 40.0 | 0.635 |
| ff, 1.32 V, bcs | 85 | 63.0 | 32.1 | 18.6 | 33.5 | 0.632 |

At the supply crossings, `signoff sim crossings/crossings.toml bias_loop --corner ss_cold_1v32,ff_hot_1v08 --out build/work_loop/crossings -j 2`. The rows' temperatures replace the crossings' own, so each ran at -40 and 85 C.

| corner | temp (C) | threshold loop PM (deg) | UGF (MHz) | gain margin (dB) | beta multiplier, largest loop gain |
|---|---|---|---|---|---|
| ss_cold_1v32 (ss, 1.32 V) | -40 | 65.3 | 62.4 | 13.3 | 0.662 |
| ss_cold_1v32 (ss, 1.32 V) | 85 | 68.7 | 35.9 | 17.0 | 0.643 |
| ff_hot_1v08 (ff, 1.08 V) | -40 | 66.2 | 49.0 | 14.8 | 0.638 |
| ff_hot_1v08 (ff, 1.08 V) | 85 | 67.0 | 27.2 | 19.1 | 0.618 |

The real cell was also checked in the time domain. A 20 nA step into vy of bias_cgm in the macro (a current source on xdut.xbias.vy added to the RUN deck, whose ac runs were replaced by a 1.2 us transient, run by `ngspice -b run.sp` in build/work_loop/step) moves vx by 0.31 mV at ff and -40 C with 6.7% overshoot, and by 0.34 mV at tt and 85 C with 5.2% overshoot. This agrees with a margin near 62 to 68 degrees.

The worst margin is 62.4 degrees at ff and -40 C. With 20 fF added at vx and pg and 10 fF at vy as a wiring estimate, the copy gave 55.5 degrees there (same hand-run decks). The schematic carries no wire load in the bias, so this margin should be checked again once the bias is drawn.

## Failure met: threshold loop margin near 20 degrees

With XVC alone (0.5 pF on vy), the threshold loop had a phase margin of 19 to 30 degrees, the worst at ff and -40 C, with a unity-gain frequency of 21 to 36 MHz (`signoff sim signoff/scila.toml bias_loop --corner tt,ss,ff --out build/work_loop/base -j 2`).

| corner | -40 C PM (deg) | 85 C PM (deg) |
|---|---|---|
| tt | 23.1 | 26.6 |
| ss | 27.6 | 29.9 |
| ff | 19.2 | 23.6 |

The dominant pole on vy is near 0.5 MHz (tt, -40 C) and the DC loop gain 34 to 42 dB, so the loop crosses unity above 20 MHz, where the poles at vx (XVR with the drain of XV2 and the gate of XV1) and at pg (the diode XVD with the gates of XV2 and XV4) add 60 to 70 degrees. Adding capacitance at the nodes showed that vx sets most of it (50 fF there cost 8 degrees, 200 fF at pg cost 2 degrees).

Attempts, each on the deck's copy at the six points unless stated:

| change | worst PM (deg) | what else it did |
|---|---|---|
| XVC 2.4 pF (40 um square) | 52.0 | With it in bias_cgm, the startup bench's en step at ss and -40 C gave a current ratio of 0.25 (`signoff sim signoff/scila.toml startup --corner tt,ss,ff -j 2 --out build/work_loop/startup_c2p4`), because XV0's 1.5 to 2.8 uA must charge XVC before XV3 conducts. |
| XVC 3 pF (45 um square) | 57.2 | slower still at start-up, not run in the cell |
| XV3 degenerated by 20 to 40 kohm of rppd, XVC 0.5 to 0.75 pF | 41.9 to 56.4 | vy rises by up to 0.40 V, leaving XV0 0.21 V at ss and -40 C, and ibuf's node (XMD's gate) falls by 1.7 to 4.7 mV through XV0's drain voltage |
| XV3 degenerated by 10 or 20 kohm of rhigh, XVC 0.5 or 1 pF | 40.3 to 46.5 | the same shifts, and rhigh's tempco weakens the degeneration hot |
| 16 kohm of rppd in series with XVC (0.5 pF) | 62.4 | no change to the operating point or to the start-up |

The series resistor was kept. XVZ (rppd, 0.5 um by 30 um, about 16 kohm at tt) puts a zero near 20 MHz. Above it, the loop gain flattens at gm of XV1 times XVZ times the gain of the two later stages, which still lies above one, so the crossing moves up to 27 to 62 MHz. There the phase lag is about 43 degrees less than at the old crossing, and the gain margin is 13 to 19 dB. Larger resistors move the crossing higher still, towards the poles at vx and pg (about 29 kohm gave 45.8 degrees at ss and -40 C), and smaller ones give less lead (about 8 kohm gave 47.8 degrees at ff and 85 C).

The fix leaves the operating point as it was, so no other figure moves at DC. The start-up and supply rows were run again with it:

| check | command | result | limit |
|---|---|---|---|
| start-up current ratio | `signoff sim signoff/scila.toml startup --corner tt,ss,ff -j 2 --out build/work_loop/startup` | 0.974 (ss, -40 C, en step) to 1.000 | 0.9 to 1.1 |
| enabled supply current, tt, 85 C | `signoff sim signoff/scila.toml supply --corner tt --at temp=85 --out build/work_loop/supply` | 8.63 mA | <= 9.5 mA |
