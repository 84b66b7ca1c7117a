# RF stage, first cut

The stage is a cascode with inductive source degeneration. M1 is 20 um (two halves of eight 1.25 um fingers) and carries 3.8 mA, about 190 uA/um at tt. The zero crossing of M1's gm3 lies at 41 to 48 uA/um over the three corners (DC sweeps at Vds = 0.6 V, L = 0.13 um), so M1 sits at about four times it at tt. The cascode is 60 um, wide enough to hold x near 0.4 V at 1.2 V.

MA (64 um, 2 um fingers) has its source on s and its gate on ga, coupled from g through Cc. MR is 34 um, so MA carries about 1.9 times the DAC current less the drop across Ls. MA's gate capacitance, with its large gate-to-bulk share in weak inversion, fills most of the input loop, so Cex is only about 20 fF and the loop is near 130 fF. Lg is then 7 nH, and its series loss is the largest noise source.

| element | value | reason |
|---|---|---|
| Lg | 7 nH | series resonance with the loop and Cb |
| Ls | 0.26 nH | 50 ohm real part with the pad and ESD in place |
| Ld, Ct | 1.2 nH, 20 x 20 um | tank at 5.5 GHz |
| Rt | rppd 2 x 2 um | loaded tank Q near 3.8, port to d near 18.5 dB |
| Cc | 18 x 18 um | k near 0.86 |
| Cex | 3.5 x 3.5 um | trims the loop |

The port fixture (pad estimate of 80 fF through 30 ohm, and the kit's 2 kV ESD diodes) sits at the RF port node, which is rf_in.

## Results

Run through `signoff sim signoff/scila.toml BENCH --corner C`, with `--at temp=27` for tt at 27 C. Gain and S11 are the worse of codes 0 and 31.

| corner, temperature | gain_db | s11_db | nf_db | k_min |
|---|---|---|---|---|
| tt, 27 C | 13.8 | -24.4 | 3.87 | 111 |
| tt, -40 C | 13.1 | -19.9 | 3.30 | 121 |
| tt, 85 C | 13.2 | -31.4 | 4.63 | 115 |
| ss, -40 C | 10.7 | -21.3 | 3.99 | 163 |
| ss, 85 C | 10.3 | -31.5 | 5.46 | 165 |
| ff, -40 C | 14.4 | -20.6 | 2.99 | 97 |
| ff, 85 C | 14.3 | -26.9 | 4.33 | 91 |

At tt and 27 C the gain from the port to d is 18.5 dB (a plain ngspice ac run of the same netlist) and the buffer gives -4.7 dB into the mixer load, so the 15.5 dB target is missed by the buffer's share. The loaded tank Q is 3.8.

The gain row fails at ss, because the bias gives M1 only 1.96 mA at ss and -40 C, and the cap_cmim corner moves the tank to 5.27 GHz. The noise row fails at 85 C at tt and ss. Lg's loss is about a third of the added noise at tt, the buffer's gate resistor and follower about a sixth, and M1 about a seventh.

## Trim null

The null was found with a DC sweep of lna_core alone (with bias_cgm feeding vb and idac, d and the cascode gates at vdd, and Ls's series resistance on s). The gate g is moved by D from vb, and ga by k x D from va, over +-20 mV in 1 mV steps. The drain current is fitted with a sixth-order polynomial, and six times its cubic coefficient is the weighted gm3. k comes from an ac run of the whole macro at the same corner.

| corner, temperature | k | M1 current | null code |
|---|---|---|---|
| tt, 27 C | 0.859 | 3.70 mA | 15.8 |
| ss, -40 C | 0.872 | 1.96 mA | 25.9 |
| ff, 85 C | 0.846 | 6.02 mA | 3.8 |

The weighted gm3 rises with code at every step at all three corners. At tt it runs from -0.090 to +0.030 A/V^3.

## Failures met

- **M1 carried 16 x I(vb), not 20 x.** MB is diode-connected near 0.9 V while M1's drain sits near 0.4 V, and the short-channel output conductance made up the difference. MB was narrowed to 0.86 um, which gives 3.7 mA with bias_cgm at tt (ac bench at tt, 27 C).
- **No null with a 48 um MA.** At up to 0.6 uA/um MA was past its gm3 peak, so the weighted gm3 flattened near -0.09 A/V^3 and never crossed zero against a 28 um M1 (DC sweep at tt). A wider MA in weak inversion (160 um) cancelled, but its gate capacitance of about 200 fF pushed Zin to 80 + j73 ohm. M1 was narrowed to 20 um, which halves its gm3 magnitude, and MA became 64 um.
- **A large Cex cost gain and noise.** In tuning runs with a 28 um M1, a 48 um MA and a stand-in follower, each matched to 50 ohm, a Cex of 150 fF gave 16.7 dB from the port to d and a noise figure of 4.3 dB, against 20.2 dB and 3.4 dB with 55 fF, because the real part then needs a larger Ls. The small loop trades that for Lg's loss.

## Second pass on linearity

The IIP3 at the trimmed code was -7.37 dBm at tt and 27 C and -9.02 dBm at -40 C, flat within 0.1 dB over the codes. The cause was M1 sitting at the edge of triode under the swing at x, together with the gate swing of a Q near 2 input loop, not MA's higher-order terms. The cascode was widened to 120 um, Cex raised to about 65 fF, Lg and Ls moved to 5.3 and 0.42 nH, and the tank resistor raised to about 500 ohm. The IIP3 is now -5.78 dBm at tt and 27 C and -7.54 dBm at -40 C (`signoff sim signoff/scila.toml iip3 --corner tt --samples 0`), at the same gain. The attempts and the probe results are in the note on RF stage linearity.
