# Trim DAC

The DAC in lna_core mirrors the 2 uA that bias_cgm sinks from idac. The reference diode is four PMOS units of 1 um by 2 um, and each unit source carries 0.5 uA. Bits 0 to 4 switch 1, 2, 4, 8 and 16 units, and no unit is always on, so the current into MR is code x Iu and code 0 leaves MA off. Until the range was re-centred two more units always fed va, and the current was I0 + code x Iu (note "Trim range re-centred"). The results below were taken with those two units and MR at 24 um, and were not rerun. The wider MR lowers va, and how much that moves Iu through the units' output resistance was not measured.

Each bit switches the gates of its units. A transmission gate joins the unit gates to idac when the bit is high, and a PMOS pulls them to vdd when it is low. The unit drains stay on va. A local inverter per bit drives the PMOS of the transmission gate, and the bits stay active high.

## Switch placement
The first cut had PMOS switches in series with the unit drains, gated from vss. With va at 0.3 to 0.5 V such a switch sees a gate drive of only va, which is near its threshold. NMOS switches in the same place, gated from the bit, failed at ss, 1.08 V and -40 C. Body effect raised their threshold above the 0.58 V of gate drive, and bit 4 carried nothing (code 31 gave 4.5 uA instead of 8.6 uA, and the worst step was -10.5 LSB). Switching the gates takes no current through the switch, so its drive only sets how fast a bit settles.

## Results
Currents into MR, from DC operating points of lna_core with bias_cgm driving idac, MR's drain on va, and the bits at vdd or vss.

| corner | temp (C) | I0 (uA) | code 1 (uA) | code 16 (uA) | code 31 (uA) | Iu (uA) | va at 0 and 31 (V) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V | -40 | 0.70 | 1.05 | 6.31 | 11.55 | 0.350 | 0.39, 0.49 |
| tt, 1.2 V | 27 | 1.02 | 1.53 | 9.17 | 16.80 | 0.509 | 0.35, 0.47 |
| tt, 1.2 V | 85 | 1.38 | 2.06 | 12.35 | 22.63 | 0.685 | 0.31, 0.45 |
| ss, 1.08 V | -40 | 0.52 | 0.79 | 4.70 | 8.61 | 0.261 | 0.44, 0.53 |
| ss, 1.08 V | 85 | 1.09 | 1.63 | 9.74 | 17.84 | 0.540 | 0.37, 0.49 |
| ff, 1.32 V | -40 | 0.92 | 1.38 | 8.25 | 15.11 | 0.458 | 0.34, 0.45 |
| ff, 1.32 V | 85 | 1.73 | 2.60 | 15.54 | 28.47 | 0.862 | 0.27, 0.41 |

Every step lies within 0.5% of an LSB at every corner, so the DAC is monotonic with a wide margin before mismatch.

## Temperature coefficient
The unit current follows the constant-gm reference. At tt it is 31% lower at -40 C and 35% higher at 85 C than at 27 C, about +0.5%/K, close to T^1.6 in absolute temperature. Whether this keeps the code found at 27 C within the IIP3 row at both ends depends on how MA's gm3 null moves with temperature. The IIP3 runs at -40 and 85 C with the code held must show it.
