# RF stage, cancellation at the drain

MA now sits above the cascode. Its drain is on d and its source on vss (through the sa pin, tied in lna_stage), so neither its IM3 current nor its return passes through x, s or Ls. A series trap from s to vss, resonant near 11 GHz, takes M1's second-harmonic current off Ls. The input loop and the tank are centred for typical capacitors at 5.5 GHz, and the tank resistor is a little larger for gain and noise at ss and 85 C. M1, M2, MB and the DAC are unchanged.

The figures in this note come from the schematic core, before the core was drawn. On the extracted core the tank and the input were centred again and the buffer's gate resistor was halved (RF stage on the extracted core), and the sign-off figures after that are in the README.

| element | before | now | reason |
|---|---|---|---|
| MA | 64 um, 32 x 2 um, drain x, source s | 32 um, 16 x 2 um, drain d, source vss | IM3 correction reaches d without passing x or Ls; half the gate capacitance at g |
| MR | 34 um, 17 x 2 um | 24 um, 12 x 2 um | MA = 1.33 x MR in width, peak near code 5 at tt |
| Ltrap, Ctrap (new, s to vss) | | 0.5 nH (Q 10), cap_cmim 16.6 x 16.6 um (about 420 fF) | second-harmonic trap at s |
| Lg | 5.0 nH | 5.65 nH (5.8 nH on the extracted core) | input resonance at 5.5 GHz with typical capacitors |
| Ct | 18.5 x 18.5 um | 17.7 x 17.7 um (15.6 x 15.6 um on the extracted core) | tank at 5.5 GHz with typical capacitors and MA's drain on d |
| Rt | rppd 2 x 3 um | rppd 2 x 3.6 um | gain at ss with bcs capacitors and NF at ss, both at 85 C |

Final sizes of the core devices:

| device | size | note |
|---|---|---|
| M1 | 2 x 10 um, 8 fingers of 1.25 um each half, L 0.13 um | 3.81 mA at tt, 27 C |
| M2 | 2 x 60 um, 30 fingers of 2 um each half, L 0.13 um | gates vcas_a, vcas_b |
| MA | 32 um, 16 fingers of 2 um, L 0.13 um | 4 to 51 uA at tt, 27 C (codes 0 and 31) |
| MR | 24 um, 12 fingers of 2 um, L 0.13 um | same finger as MA |
| MB | 0.86 um, one finger, L 0.13 um | |
| DAC unit | PMOS 1 um by 2 um, topology unchanged | |

At d MA's drain runs near 1.18 V against MR's 0.3 V, so DIBL makes its current 3 to 4 times MR's at tt rather than 1.33 times. MA's DC gm3 peaks at 3.7 to 4.7 uA/um over the corners and temperature ends at Vds = 1.2 V (a DC sweep of one 64 um device), and at 3.7 uA/um at ff and 85 C. Code 31 gives 1.6 uA/um at tt and 3.0 uA/um at ff and 85 C, so it stays below the peak. MA's gate capacitance at g through Cc is half what it was.

## Why the cancellation did nothing

The two-tone IIP3 moved by 0.3 dB over all 32 codes at tt. We probed the two-tone transient of the whole macro with ammeters in series with M1, MA and M2 and took the phasors at 2f1 - f2 (scratch runs of the bench's deck on netlist copies outside the tree, with bias_cgm and sf_buffer as committed before their rework). With MA's source moved to vss and its drain still on x, the findings at tt and 27 C were:

- The IM3 current into the cascode fell by 8 dB from code 0 to code 12, but the IM3 at d fell by only 2.4 dB.
- MA's IM3 current raised the IM3 voltage at x from 17 to 32 uV. Through MA's and M1's gate-drain capacitance it came back to g (11 to 38 uV of IM3 from code 0 to 31), and M1's own IM3 current turned by 23 degrees with code. With MA's gate driven by an ideal copy of v(ga) (a diagnostic only), the IIP3 at d rose by 6.1 dB from code 0 to its peak.
- M1's second-order current at 2f flows through Ls (29 ohm at 11 GHz), and the second harmonic at s mixes back to IM3 that MA cannot reach. A trap at s raised the rise from code 0 to the peak from 3.9 to 4.9 dB with MA on d.
- The swing at d carries IM3 of its own, mostly from the buffer's input. Replacing sf_buffer by 40 fF turned MA's correction from 30 to 10 degrees off the vector it must cancel, at the same gain.

Moving MA's drain to d removes the path through x, and the trap removes most of the term fed back through Ls. What is left is the phase error from the swing at d, which a lower tank resistance reduces at the cost of gain (attempts below).

## Trim weighting

The search weights each device's DC gm3 by its IM3 transfer to d at 5.5 GHz, taken from one ac run at the corner's process, 1.2 V and 27 C. For each device the weight is the cube of its drive (v(g) - v(s) for M1, v(ga) for MA, per volt at the port) with the drive's phase, times the voltage at d per ampere of an ac current across its own drain and source. The DC gm3 of M1 comes from its drain current with g moved by D and ga held, and MA's from its own with ga moved by D and g held. Each trial code compares

    gm3(M1) + w cos(phi) gm3(MA)

with a fixed offset of +0.10 A/V^3, where w is the ratio of MA's weight to M1's and phi the angle between them. The bench prints w as `weight` and phi as `phase_deg` (1.21 and 34.2 degrees at tt).

The offset is not zero because the RF null is not where the weighted DC gm3 cancels. At tt the weighted sum crosses zero between codes 0 and 1, while the IIP3 at d peaks at code 5, where MA's weighted gm3 is about twice M1's. M1's IM3 at 5.5 GHz is larger than its DC gm3 predicts (the swing at x), and the IM3 of the buffer's input at d adds to it. With the offset the search lands on code 5 at tt, the peak of the front end, and at codes 4 and 5 at ss and ff.

## Results

Sweep figures are from `make iip3-sweep` (doc/results/iip3_sweep.md). The rows are from `signoff sim signoff/scila.toml ac noise sparam --corner tt,ss,ff -j 4`, with `--at temp=27` for tt at 27 C, and from `signoff sim signoff/scila.toml iip3 --corner tt,ss,ff --samples 0 -j 4`. Gain, S11 and NF are the worse of codes 0 and 31.

| corner, temperature | gain_db | s11_db | nf_db | k_min |
|---|---|---|---|---|
| tt, 27 C | 15.67 | -24.7 | 3.31 | 12.6 |
| tt, -40 C | 15.68 | -26.4 | 2.69 | 12.4 |
| tt, 85 C | 15.16 | -21.3 | 3.98 | 13.2 |
| ss, -40 C | 13.48 | -21.9 | 3.01 | 14.6 |
| ss, 85 C | 12.79 | -26.4 | 4.44 | 15.9 |
| ff, -40 C | 16.56 | -14.5 | 2.55 | 11.0 |
| ff, 85 C | 15.77 | -12.9 | 3.84 | 11.6 |

Every row holds at the CI corners. The gain is 0.2 dB short of the 13 dB aimed for at ss and 85 C, and the NF is 0.44 dB over the 4.0 dB aimed for there. The gain from the port to d is 19.6 dB at tt and 27 C and 17.2 dB at ss and 85 C (scratch ac runs of the committed cells).

| corner, temperature | code | iip3_dbm | iip3_mid_dbm | iip3_d_dbm | weight | phase_deg | m1_gm3 (A/V^3) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 5 | -2.76 | -3.21 | 3.05 | 1.206 | 34.2 | -0.0966 |
| tt, -40 C | 5 | -2.69 | -3.25 | 3.12 | 1.206 | 34.2 | -0.114 |
| tt, 85 C | 5 | -2.09 | -2.72 | 3.29 | 1.206 | 34.2 | -0.0633 |
| ss, -40 C | 4 | -4.80 | -4.75 | 1.72 | 1.184 | 31.7 | -0.128 |
| ss, 85 C | 4 | -3.78 | -3.81 | 3.43 | 1.184 | 31.7 | -0.0712 |
| ff, -40 C | 5 | -1.03 | -2.52 | 1.43 | 1.220 | 36.4 | -0.111 |
| ff, 85 C | 5 | -0.18 | -1.75 | 1.39 | 1.220 | 36.4 | -0.0588 |

Under mismatch (8 samples at tt, each trimmed on its own, `signoff sim signoff/scila.toml iip3 --corner tt -j 4`) the trimmed code ran from 4 to 8 and the IIP3 from -2.91 to -2.71 dBm. The worst IIP3 at the trimmed code, -4.80 dBm at ss and -40 C, is 3.2 dB above the row and 1.2 dB above the -6 dBm aimed for. The IIP3 stretch row (-3 dBm at tt) is met at -40, 27 and 85 C.

The loaded Q of the tank is 4.6 at tt and 27 C, 4.8 at ss and -40 C and 4.2 at ff and 85 C (scratch ac runs of the committed cells with an ac current source at d).

The IIP3 sweep at tt and 27 C:

| figure | value | aim |
|---|---|---|
| front-end IIP3 at d, peak (code 5) | 3.05 dBm | |
| peak above the worse of codes 0 and 31 | 3.23 dB | 6 dB, missed |
| trimmed code | 5 | on the peak |
| macro IIP3 at rf_out, trimmed code against the sweep's best (code 7) | 0.03 dB below | within 0.5 dB |

With the code held from 27 C, the front end peaks at code 9 at ss and -40 C (held code 4, 0.18 dB below the macro's best) and at code 0 at ff and 85 C (held code 5, 0.12 dB below the macro's best). At ff and 85 C MA's current is already past the null at code 0, so the DAC range does not reach the null there.

## Crossings

From `signoff sim crossings/crossings.toml ac noise sparam -j 4 --corner ...` over all fourteen crossing corners, each at -40 and 85 C. The worst of each figure is below.

| figure | worst | where | row | aim |
|---|---|---|---|---|
| gain_db | 12.30 | ss, bcs, 85 C | >= 12, met | 13, short by 0.7 dB |
| s11_db | -9.89 | ss, bcs, 85 C | <= -8, met | -10, short by 0.1 dB |
| nf_db | 4.73 | ss, bcs, 85 C | <= 4.5, missed | 4.0 |
| k_min | 11.0 | ff, bcs, -40 C | > 1, met | |

The gain from the port to d is 17.0 dB at ss with bcs passives and 85 C, 0.5 dB under the 17.5 dB aimed for (scratch ac run). The bcs capacitors at ss move both resonances up by about 5%. Centring at typical mended the case of finding C3 in the design review (ss transistors against bcs capacitors), which now loses 0.5 dB of gain against ss with wcs capacitors. The noise there follows the gain and still misses the row.

## Attempts

All two-tone figures are at tt and 27 C with -30 dBm tones, IIP3 referred from d. The scratch runs used the bench's deck on netlist copies outside the tree. "Rise" is the peak above the worse of codes 0 and 31.

| attempt | change | codes 0 / peak / 31 (dBm) | rise | outcome |
|---|---|---|---|---|
| 1 | MA's source on vss, drain on x | -1.59 / +0.10 (12) / -0.25 | 1.7 dB | rejected |
| 2 | as 1, MA 32 or 16 um (MR scaled) | -1.01 / +0.35 (8) / +0.24 | 1.4 dB | rejected |
| 3 | MA's drain on d, source on vss | +2.41 / +6.35 (8) / +3.29 | 3.9 dB | kept as a part |
| 4 | as 3, 2f trap at s | +3.76 / +8.70 (8) / +5.32 | 4.9 dB | kept as a part |
| 5 | as 4, MA 32 um, MR 24 um, input high (5.68 GHz) | +1.74 / +6.82 (7) / +1.78 | 5.1 dB | input not centred, rejected |
| 6 | as 5, Lg 5.65 nH, Ct 17.7 um, reworked buffer | +1.48 / +4.28 (5) / +0.48 | 3.8 dB | NF 4.55 dB and gain 12.25 dB at ss, 85 C, gain 11.61 dB at ss, bcs, 85 C, replaced by 9 |
| 7 | as 6, Rt rppd 2 x 2.2 um, Cc 16 um | +2.05 / +6.57 (6) / +1.55 | 5.0 dB | gain 11.98 dB at ss, -40 C, rejected |
| 8 | as 6, Rt rppd 2 x 1.8 um, Cc 16 um | +2.59 / +8.91 (5) / +2.42 | 6.5 dB | gain 12.77 dB at tt and 10.47 dB at ss, 85 C, rejected |
| 9 | as 6, Rt rppd 2 x 3.6 um | +0.93 / +3.05 (5) / -0.18 | 3.2 dB | in the tree |

Attempts 1 to 5 ran with bias_cgm and sf_buffer as committed before their rework, attempts 6 to 9 with the reworked ones. The figures of attempts 6 and 9 are those of `make iip3-sweep` on each netlist. Attempts 7 and 8, with attempt 6, are the three recorded attempts at the 6 dB rise with the input centred. Lowering the tank resistance lowers the swing at d, so MA's correction lines up with what it must cancel, but the gain rows then fail. Raising Cc to 24 um or the trap's impedance moved the phase error by 6 degrees or less. Attempt 9 gives up 0.6 dB of the rise for the gain and noise rows at ss and 85 C.

## Noise attempts

NF is the worse of codes 0 and 31 from scratch .noise runs of the noise bench's circuit on netlist copies (they reproduce the bench's figures on the tree's netlist to 0.01 dB). Gain is the ac bench's figure, port to mixer load.

| attempt | change from attempt 6 above | NF ss, 85 C | NF ss, bcs, 85 C | gain ss, 85 C | outcome |
|---|---|---|---|---|---|
| A | none (Rt 2 x 3 um) | 4.55 | 4.85 | 12.25 | replaced |
| B | Lg 5.2 nH, Cex 7.3 um (larger loop) | 4.68 | 4.91 | 11.90 | rejected |
| C | Lg 4.8 nH, Cex 8 um, Ls 0.5 nH | 5.06 | 5.18 | 10.51 | rejected |
| D | Cc 14 um (less of MA at g) | 4.54 | 4.86 | 12.36 | rejected |
| E | Lg 6.1 nH, Cex 6 um | 4.50 | 4.78 | 12.17 | rejected |
| F | Rt 2 x 3.6 um | 4.44 | 4.73 | 12.79 | in the tree |

A larger loop capacitance with less Lg makes the noise worse here, not better. It lowers the gain ahead of the buffer, and the buffer's share of the noise grows by more than Lg's loss falls. At ss and 85 C the noise follows the gain at d, so the larger tank resistor is what helps.

## Open items

- The rise of the front-end IIP3 from the end codes to the peak is 3.2 dB at tt, against 6 dB. The IM3 of the buffer's input at d is the term MA cannot reach at the present gain. A buffer with less IM3 at its input, or gain taken after d, would let the tank resistance fall.
- The NF row now holds at ss and 85 C (4.44 dB, was 5.03 dB), but misses at ss with bcs passives and 85 C (4.73 dB), a crossing outside CI.
- At ff and 85 C the null lies below code 0 with the code held from 27 C.
