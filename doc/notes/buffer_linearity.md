# sf_buffer linearity

The follower itself is not what limits the buffer's intercept. The current sink is, and at ss it is the sink's headroom.
With an ideal 3.2 mA sink in place of the mirror, the bench of `make buffer-ip3` gives +19.6 to +20.8 dBm at d at all five of its corners, with a gain from d to the load of -3.1 to -3.5 dB.
The follower's source s sits at vdd less the follower's gate-source voltage, 0.30 V at ss and -40 C and 0.32 V at ss and 85 C (forced operating point of the startup bench).
A sink of L = 0.5 um goes into triode there. At ss and 85 C with 3.1 mA its saturation voltage was 0.36 V against 0.32 V on s, and the intercept at d was 13.7 dBm.

## Current design

| device | size | reason |
|---|---|---|
| XRSF | rppd, 8 um by 0.5 um, about 25 ohm | damps the follower's negative input resistance; more costs NF |
| XMF | 48 um, 4 fingers of 12 um, L = 0.13 um | input capacitance at d near 39 fF, unchanged |
| XMS | 56 um, 28 fingers, L = 0.18 um | stays out of triode at ss with less drain capacitance than a long sink |
| XMD | 2 um, L = 0.18 um | 1:28 mirror of ibuf |
| XCB | cap_cmim, 36.5 um square, 2 pF | holds the sink's gate at 5.5 GHz |
| XCO | cap_cmim, 36.5 um square, 2 pF | unchanged |

The reference ibuf now comes from five constant-gm fingers and a threshold reference in bias_cgm (constant-gm bias reference, Threshold reference for the buffer). It is 111 to 155 uA over the five corners of the bench, against 67 to 203 uA from the constant-gm mirror alone, so the sink carries 2.6 to 3.3 mA at ss and tt and 3.6 mA at tt and 85 C.

Three choices came out of the runs below.
- The sink's current has an optimum at ss. With the sink held, the intercept at ss and -40 C peaks near 2.2 to 2.8 mA and falls by 1 dB at 3.3 mA, because more current pulls s down. The reference mix puts ss near that optimum and gives tt and the hot corners more.
- A bypass on ib raised the gain by 0.4 to 0.55 dB on the committed sizes (5 pF), and 2 pF does as well with the new sink. Without it the swing on s reaches the sink's gate through its gate-drain capacitance, and the sink loads s like a resistor.
- XRSF is now about 25 ohm (8 um by 0.5 um), halved again once the core was extracted, because NF at ss and 85 C was 4.58 dB there with 50 ohm and 4.44 dB with 25 ohm, with K still 8.8 or more (RF stage on the extracted core). The figures of this note were taken at 50 ohm.
- XRSF was 2 um by 0.8 um, 138 ohm in the kit model at tt (its comment said 100 ohm). At 50 ohm the NF at ss and 85 C falls by 0.36 dB and the intercept rises by 0.2 dB. The input conductance of the buffer alone then reaches -0.26 mS between 1 and 40 GHz (ac run of the buffer bench), small beside the 4 mS or so of Rt and Ld's loss at d. K of the macro is 54 or more, against 64 before at ff and 85 C.

## Results

From `make buffer-ip3` (sf_buffer two-tone IIP3), with the port-referred figure taken over the 18.5 dB port-to-d budget:

| corner | gain d to load (dB) | IIP3 at d (dBm) | IIP3 at the port (dBm) | committed design on its real reference, port (dBm) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | -3.88 | 17.66 | -0.84 | -1.81 |
| ss, 1.08 V, -40 C | -3.98 | 14.36 | -4.14 | -6.35 |
| ss, 1.08 V, 85 C | -4.41 | 14.72 | -3.78 | -4.82 |
| ff, 1.32 V, -40 C | -3.61 | 19.16 | 0.66 | -1.54 |
| ff, 1.32 V, 85 C | -3.82 | 19.38 | 0.88 | -0.99 |

The last column is the committed sf_buffer and bias_cgm in the same bench. Its gain was -4.02 to -5.06 dB.
The same deck at tt gives -1.03 dBm at -40 C and -0.85 dBm at 85 C at the port, with the buffer drawing 3.05 and 3.56 mA and bias_cgm 0.34 and 0.51 mA.

The +18.5 dBm at d that the 0 dBm share needs is met at ff only. It is missed by 0.8 dB at tt and by 4.1 and 3.8 dB at ss.
The gain from d to the load holds -4.2 dB or better at every corner but ss and 85 C, where it is -4.41 dB (-5.06 dB before).

The supply bench on the whole macro (`signoff sim signoff/scila.toml supply -j 2 --corner tt --at temp=-40,27,85`, and `--corner ff --at temp=85`) gives the figures below, with the front end as it stood in the tree.

| condition | idd (mA) | ipd (uA) |
|---|---|---|
| tt, -40 C | 6.15 | 1.02 |
| tt, 27 C | 7.53 | 1.10 |
| tt, 85 C | 8.61 | 1.40 |
| ff, 1.32 V, 85 C | 11.16 | 2.49 |

The buffer and bias_cgm together draw 4.07 mA at tt and 85 C in the buffer bench, against about 4.7 mA before. They draw 0.9 mA more at tt and -40 C, where the supply row has margin.

In the whole macro (`signoff sim signoff/scila.toml ac noise sparam -j 2 --corner tt,ss,ff`, against the same front end with the committed buffer and bias):

| row | committed | now | where |
|---|---|---|---|
| gain (dB) | 12.52 | 13.60 | ss, 85 C |
| gain (dB) | 13.30 | 14.40 | ss, -40 C |
| NF (dB) | 5.03 | 4.69 | ss, 85 C |
| NF (dB) | 4.38 | 4.09 | tt, 85 C |
| NF at tt, 27 C (dB) | 3.67 | 3.38 | stretch row |
| K, least | 64 | 54 | ff, 85 C |

## Attempts

Each attempt was written into the cells and measured with the bench of `make buffer-ip3` and the noise bench at ss and 85 C (`signoff sim signoff/scila.toml noise --corner ss --at temp=85`). IIP3 is port-referred, in dBm.

| attempt | change | tt IIP3 | ss -40 C IIP3 | ss 85 C IIP3 | tt gain (dB) | NF ss 85 C (dB) |
|---|---|---|---|---|---|---|
| committed | 1:28 mirror of 12 constant-gm fingers, 84 um sink at L = 0.5 um | -1.81 | -6.35 | -4.82 | -4.17 | 5.03 |
| 1 | 2 constant-gm fingers and 12 threshold units, 40 um sink at L = 0.13 um, 2 pF on ib | -1.35 | -4.63 | -3.70 | -3.90 | 5.07 |
| 2 | 5 fingers and 10 units, 56 um sink at L = 0.18 um | -1.09 | -4.36 | -3.97 | -3.85 | 5.05 |
| 3 | as 2, XRSF 50 ohm | -0.84 | -4.14 | -3.78 | -3.88 | 4.69 |

Attempt 3 is kept. Attempt 1 drew 2.6 mA at ss and 85 C against 3.1 mA before, and its NF there was 0.04 dB worse than the committed design's.

## Runs that steered the design

These ran in the bench of `make buffer-ip3` with a fixed 115 uA reference in place of bias_cgm, unless stated otherwise.

- With the committed sizes on the real reference, a sink whose source sits 0.3 V below vss (a test source, not a circuit) gives 18.5 dBm at d at tt and 18.6 dBm at ss and 85 C. Headroom on s is what the ss corners lack.
- L = 0.5 um sinks of 84 to 168 um gave 12.4 to 13.9 dBm at ss. At L = 0.13 um, 40 um gave 13.7 and 14.7 dBm at ss and -40 and 85 C, 80 um and wider lost gain and the tt intercept.
- A 150 ohm resistor as the sink (on the real reference) costs 1 dB of gain or more, and a 300 ohm one beside an ideal 1.6 mA sink costs about 1 dB against an ideal 3.2 mA sink.
- A 96 um follower gains 1.3 to 1.7 dB at ss but adds 26 fF at d.
- The follower's body on its source raised the gain by 0.7 dB and lowered the intercept by up to 0.9 dB. The kit does have an isolbox device (diodes.lib) and its LVS deck extracts one, but with a 16 by 8 um isolbox on s the intercept fell by a further 0.9 to 2.2 dB, from the well junction on s. The body stays on vss.
- A flipped voltage follower with an ideal 3 mA source gave 4 to 10 dBm at d with peaking in its gain.
- A 50 ohm drain resistor on the follower, fed to the sink's gate through 200 fF, raised the gain by 0.9 dB and lowered the intercept by up to 1.7 dB (100 ohm: by 4 to 8 dB).
- A resistor from vdd as the buffer reference (on bias_cgm's switch) falls to 0.64 to 0.69 of its tt value at ss.

## Limits of this bench

- The 50 ohm source at d is not the tank. The tank's higher impedance makes the follower's nonlinear input current count for more, so the figures at d are optimistic.
- The model carries no gate resistance for the 12 um fingers, which are contacted at both ends. A rough estimate for silicided poly gives some 15 ohm for the whole device.
- cap_cmim has no bottom-plate capacitance in the kit model, so XCB and XCO look better here than in silicon.

## Open points

- The 0 dBm share needs a sink that stays linear with about 0.3 V on s at 1.08 V. Neither a MOS sink's size nor its length gets there, and neither does the reference current.
- The input capacitance at d is 38.7 to 39.2 fF, against 39.5 to 41.0 fF before, so the tank sees about 1 fF less.
