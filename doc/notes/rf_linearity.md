# RF stage linearity

The stage now has a 120 um cascode, a 65 fF Cex and a 500 ohm tank resistor, with Lg at 5.3 nH and Ls at 0.42 nH. M1 and MA are unchanged from the first cut. The loop capacitance is near 165 fF, which lowers the input Q, so M1's vgs falls from 42 to 33 mV per tone and MA's gate swing from 36 to 28 mV at tt and 27 C. The tank resistor wins back the gain lost at the input. The wider cascode lifts x from 0.43 to 0.51 V and takes the swing at x from 23 to 18 mV per tone.

| element | first cut | now | reason |
|---|---|---|---|
| M2 | 2 x 30 um | 2 x 60 um | x further from M1's triode edge |
| Cex | 3.5 x 3.5 um | 6.5 x 6.5 um | lower input Q, less gate swing |
| Rt | rppd 2 x 2 um | rppd 2 x 3 um | gain back at d |
| Lg | 7 nH | 5.3 nH | resonance with the larger loop |
| Ls | 0.26 nH | 0.42 nH | 50 ohm real part with the larger loop |

## Where the IM3 comes from

We probed the two-tone transient of the whole macro at each internal node and device current, and took the phasor at 2f1 - f2 over the bench's window. The findings at tt and 27 C on the first-cut netlist were:

- The IIP3 referred from d was -4.05 dBm with -40 dBm tones and -4.35 dBm with -30 dBm tones, so the IM3 is third order. MA's fifth-order term is not what flattens the trim.
- Removing the ESD diodes from the fixture moved the IIP3 at d by under 0.1 dB.
- M1 sat at Vgs = 0.98 V and Vds = 0.43 V against a Vdsat of 0.39 V. The swing at x (23 mV per tone, in antiphase with vgs) drives it toward triode every cycle. Its RF IM3 current was about twice what its DC gm3 predicts, and the DC trim sees only the latter.
- MA's IM3 current opposes M1's, but as the code rises, the IM3 fed back to M1's gate through Cc and Ls raises M1's own IM3 by most of what MA removes. The net IM3 into the cascode changed by under 1 dB from code 0 to 31.

Lowering the gate swing and the swing at x is therefore what raises the IIP3. The cancellation by MA stays a small term.

## Attempts

All two-tone figures below are at tt and 27 C with -30 dBm tones. "At d" is referred from v(xdut.d) in the same run. The scratch runs used the bench's own deck and two-tone code on netlist copies outside the tree.

| attempt | change from the first cut | gain_db | IIP3 at d, codes 0 / 16 / 31 | IIP3 at rf_out, code 16 | outcome |
|---|---|---|---|---|---|
| 0 | none | 13.8 | -4.05 (code 0, -40 dBm tones) / -4.35 (code 17) / -4.69 (code 31, -40 dBm tones) | -7.37 | first cut |
| 1 | M1 2 x 20 um, MB 1.72 um, rematched | 15.6 | -4.25 / -4.19 / -4.21 | -8.33 | M1's DC gm3 doubled to -0.18 A/V^3, the trim ran to code 31, rejected |
| 2 | as 1, with M2 2 x 90 um | 16.0 | IM3 at d 2.6 dB below attempt 1 | not run | the trim null still out of range, rejected |
| 3 | M2 2 x 60 um only | 14.1 | -3.7 (code 16) | -7.05 | kept as a part of attempt 4 |
| 4 | M2 2 x 60 um, Cex 6.5 um, Rt 2 x 3 um, Lg 5.3 nH, Ls 0.42 nH | 13.8 | -1.19 / -1.02 / -1.21 | -5.75 | in the tree |

Attempt 4 gains 3.3 dB at d and 1.6 dB at rf_out at the same gain. The IIP3 is still flat with code within 0.2 dB, so the trim does not yet matter. Its best code is near 16 and the bench trims to code 9 at tt. The buffer now sets the overall figure. Adding the intercepts as powers, it is about -4.0 dBm port-referred against -1.0 dBm for the front end.

## Results

The cells were run with `signoff sim signoff/scila.toml BENCH --corner C`, with `--at temp=27` for tt at 27 C and `--samples 0` for iip3. Gain and S11 are the worse of codes 0 and 31. These runs came before the buffer's second pass and the change of Ra to 20 kohm, so the IIP3 figures here are lower than the current ones in the README.

| corner, temperature | gain_db | s11_db | nf_db | k_min | iip3_dbm (code) | iip3_mid_dbm |
|---|---|---|---|---|---|---|
| tt, 27 C | 13.76 | -32.7 | 3.74 | 94.9 | -5.78 (9) | -5.74 |
| tt, -40 C | 13.17 | -33.9 | 3.25 | 105 | -7.54 (9) | -7.54 |
| tt, 85 C | 13.32 | -27.3 | 4.40 | 94.8 | -4.50 (9) | -4.44 |
| ss, -40 C | 10.01 | -22.7 | 4.21 | 144 | -7.26 (6) | -7.13 |
| ss, 85 C | 9.76 | -23.9 | 5.51 | 138 | -3.59 (6) | -3.13 |
| ff, -40 C | 15.00 | -23.4 | 2.82 | 81.8 | -7.01 (10) | -7.05 |
| ff, 85 C | 15.04 | -19.9 | 3.98 | 73.3 | -4.29 (10) | -4.33 |

Every IIP3 row now holds, with -7.54 dBm at tt and -40 C the worst. The trimmed codes (9 at tt, 6 at ss, 10 at ff) lie inside 4 to 27. The gain row still fails at ss, and by 0.6 to 0.7 dB more than in the first cut, because the higher tank resistance makes the cap_cmim detuning at ss cost more (the gain at d peaks near 5.14 GHz there). The noise row still fails at ss and 85 C (5.51 dB).

## Open items

The items below were taken up in the note on the RF stage, cancellation at the drain, which moved MA above the cascode.


- The trim stays flat because M1's RF IM3 is set by the swing at x, not by its DC gm3. A null that the DC search can find needs M1 clear of triode at the swing, so the RF and DC nulls meet. A wider M1 at lower density with a stronger MA (a narrower MR) is the next step to try.
- A wider M1 (attempt 1) lowers vgs at the same gain but doubles its DC gm3, which MA cannot null with the present MR ratio.
- The buffer's share, about -4.0 dBm port-referred, now limits the macro.
