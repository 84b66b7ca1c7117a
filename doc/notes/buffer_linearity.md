# sf_buffer linearity

The follower itself is not what limits the buffer's intercept. The current sink is.
With an ideal 2.9 mA sink in place of the mirror, the first-pass follower reaches +19.5 dBm at d (+1.0 dBm at the port) and -3.6 dB of gain at tt, and +20.0 dBm at ss, 1.08 V and -40 C.
The real sink takes this down in two ways:

- The drain junction on s is a nonlinear capacitance. An ideal sink with an unbiased 80 um NMOS hung on s loses about 2 dB of intercept at tt and at ss.
- Near saturation the sink's output current bends with vds. This costs about 2 dB at tt and more than 6 dB at ss and -40 C, where s sits at 0.28 V against a saturation voltage of 0.24 V and swings by about 0.1 V.

The sink's linear output conductance does no harm. A 1.25 kohm resistor across an ideal sink leaves the intercept at +20 dBm.
Every change below therefore trades the sink's drain capacitance against its saturation margin, or buys margin on s.

## Current design

| device | size | reason |
|---|---|---|
| XMF | 48 um, 4 fingers of 12 um, L = 0.13 um | input capacitance at d near 40 fF, lower threshold of wide fingers for headroom |
| XMS | 84 um, 42 fingers, L = 0.5 um | 2.6 mA at tt, drain capacitance against saturation margin |
| XMD | 3 um, L = 0.5 um | 1:28 mirror of the 100 uA from bias_cgm |
| XRSF, XCO | unchanged | |

The follower's source is on the inner diffusions (the device is written with s as its drain terminal), so the output carries the smaller junction.
Every MOS now has the junction areas and perimeters that the kit computes for its finger count, perimeters on the gate side included.

The bias_cgm reference stays at 100 uA, so only the mirror ratio inside sf_buffer changed.

## Results

From `make buffer-ip3`, with the port-referred figure taken over the 18.5 dB port-to-d budget:

| corner | gain d to load (dB) | IIP3 at d (dBm) | IIP3 at the port (dBm) | first pass at the port (dBm) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | -4.38 | 15.82 | -2.68 | -4.46 |
| ss, 1.08 V, -40 C | -4.44 | 13.51 | -4.99 | -6.64 |
| ff, 1.32 V, 85 C | -4.41 | 16.47 | -2.03 | -3.73 |

The input capacitance at d rises from 38.4 fF to 40.1 fF at tt (from the bench's ac run, current through the 50 ohm source over the voltage at d). The tank must take this 1.7 fF.

Both budget figures are still missed:

- the gain misses -3 dB by 1.4 dB;
- the IIP3 misses the 0 dBm share by 2.7 dB at tt and by 5.0 dB at ss and -40 C.

The supply bench gives the figures below (`signoff sim signoff/scila.toml supply --corner tt --at temp=27,85`, and `--corner ff --at temp=85` for the powered-down row). They carry the core as it stands in the tree, so the rows before and after differ by more than the buffer.

| condition | idd (mA) | ipd (uA) |
|---|---|---|
| tt, 27 C, first-pass buffer | 6.16 | 1.04 |
| tt, 85 C, first-pass buffer | 7.55 | 1.41 |
| tt, 27 C | 6.89 | 1.05 |
| tt, 85 C | 8.57 | 1.54 |
| ff, 1.32 V, 85 C | 11.47 | 3.82 |

The buffer adds about 0.7 mA at 27 C and 1.0 mA at 85 C, because the reference rises with temperature. This leaves 0.43 mA below 9 mA at 85 C.
At ff, 1.32 V and 85 C the powered-down current is 3.82 uA, of which 1.34 uA is analog. That is above the 1.0 uA analog share, though within the 5 uA row. The wider sink leaks more while its gate is held at vss, so part of the excess is the buffer's.

## Attempts

Each attempt was written into the cell and measured with `make buffer-ip3`. Gain is from d to the load, IIP3 is port-referred.

| attempt | change | tt gain (dB) | tt IIP3 (dBm) | ss IIP3 (dBm) | ff IIP3 (dBm) |
|---|---|---|---|---|---|
| first pass | 1:20 mirror, 40 um sink, 24 follower fingers | -4.74 | -4.46 | -6.64 | -3.73 |
| 1 | 1:29 mirror (2.9 mA nominal), 80 um sink, kit junction areas | -4.55 | -2.70 | -7.09 | -1.68 |
| 2 | as 1, follower in four 12 um fingers, s on the inner diffusions | -4.32 | -2.38 | -5.35 | -1.71 |
| 3 | 1:28 mirror, 84 um sink, 3 um diode | -4.38 | -2.68 | -4.99 | -2.03 |

Attempt 3 is kept. It gives up 0.3 dB at tt against attempt 2 for 0.4 dB at ss and -40 C, the worst corner, and saves about 0.1 mA at 85 C, where the supply margin is small.
In attempt 1 the extra current pulled s down by about 35 mV, so the ss corner got worse even as tt gained 1.8 dB.

## Sizing runs

These were tt and ss runs of the buffer alone in the bench of `make buffer-ip3`, with the junction estimate of the first pass. They steered the attempts.

- Current alone, with sizes held, buys about 1 dB at 2.9 mA. Near 3.6 mA the sink leaves saturation at tt and the intercept falls back.
- The sink length sweep (0.13 to 0.8 um, 20 to 160 um wide, 2 mA) peaks at L = 0.5 um and 40 um at tt. Short sinks lose gain to their output conductance, which at L = 0.13 um is nonlinear, and wide ones lose intercept to drain capacitance. At ss a wider sink helps, which is why the kept sink is wider than the tt optimum.
- The follower's finger width moves its threshold. At the same 48 um, going from 24 to 4 fingers raises s by about 40 mV and the ss intercept by about 1.7 dB, and adds 1.8 fF at d. Two fingers of 24 um raise s further but add 4.7 fF.
- A wider follower (60 um) adds 0.2 to 0.3 dB of gain and 20 to 25 mV on s, but 7 fF at d. A longer follower (0.18 to 0.25 um) adds 0.5 to 0.8 dB of intercept, but 10 to 23 fF at d.
- A 2.5 pF or larger coupling capacitor adds 0.1 to 0.3 dB of gain and costs 0.2 to 0.4 dB of intercept. A 1.6 pF one does the reverse. The 2 pF is kept.
- A 70 ohm gate resistor changes the intercept by less than 0.1 dB and brings the input conductance to zero, so the 100 ohm stays.

## Limits of this bench

- The 50 ohm source at d is not the tank. The tank's higher impedance makes the follower's nonlinear input current count for more, so the figures at d are optimistic.
- The model carries no gate resistance for the 12 um fingers, which are contacted at both ends. A rough estimate for silicided poly gives some 15 ohm for the whole device, small beside XRSF.
- cap_cmim has no bottom-plate capacitance in the kit model, so a larger coupling capacitor would look better here than in silicon.

## Open points

- A sink that stays linear over the output swing at ss and -40 C is what remains. The runs above show that neither its size nor its length gets there, because the margin on s (vdd less the follower's vgs) is too small at 1.08 V.
- With its body on its source the follower gains 0.7 dB (first pass). The kit offers no isolated p-well on our device list, so this stays out.
- By a hand estimate the -3 dB gain needs about 35 mS in the follower against the 150 fF load, which is beyond 48 um at this current.
