# lna_core layout

layout/lna_core.py draws the core with klayout.db and the kit's SG13_dev PCells (nmos, pmos). `make layout` writes build/layout/lna_core.gds, which is never committed. The sizes come from one table at the top of the script (SIZES), which must follow cells/lna_core.spice. The drawing is 54.8 x 72.7 um (3982 um2 as signoff reports it).

![lna_core layout](../lna_core_layout.png)

The picture is drawn by layout/plot.py (`make layout-picture`) from the GDS that `make layout` built. It shows active, poly, pSD, N-well and Metal1 to Metal3 with the port labels.

## Floorplan

The RF devices sit in the lower part of the core and the trim DAC sits above them, with a substrate tie strip between the two.

- RF block, from the bottom: the s and sa buses, then M1 beside MA and MR, then the x bus, then M2A and M2B, then the d bus. Each multi-finger device has its gate fingers joined by a poly bar below the active area, contacted to a Metal2 gate bus. Its lower strips run down in Metal1 past the bar to the bus below, and its upper strips run up to the bus above, so M1's drains and M2's sources meet on the x bus with no detour.
- DAC block, from the bottom: the NMOS switch row (XIN, XNP for each bit, and MB), the PMOS switch row (XIP, XPH, XPP for each bit), then six rows of twelve unit PMOS. Every small device has its gate contact above it and its strips below it. Gate stubs go up and strip stubs go down in Metal1 to Metal2 tracks, and Metal3 verticals join a net's tracks across rows. The verticals of va, vdd, idac and unitgate0 to unitgate4 form a spine at the left edge.
- va leaves MR on Metal2, climbs to Metal4 at the right edge of the RF block and reaches the spine over the tie strip, because the spine is all Metal3.
- Resistors, capacitors and inductors are not on the core.

Wide currents stay on wide metal. The s, x and d buses are 1.5 um of Metal1, Metal2 and Metal3 stacked with via arrays, and they carry M1's and M2's 4 mA sideways. The sa bus is 0.6 um of Metal1 alone, because MA carries about 31 uA at most. Each strip extension is 0.26 um of Metal1 and carries at most two fingers' current. Electromigration is not checked by signoff and was not checked here either.

## Matching

| devices | arrangement |
|---|---|
| M1A, M1B | four 4-finger pieces in one diffusion, A B B A, each piece sharing its outer source strips with the next, so the halves are mirrored about the centre source |
| M2A, M2B | side by side, sharing the x strip between them, with separate gate buses (vcas_a to the left, vcas_b to the right) |
| MA, MR | MA in two 16-finger halves with MR (17 fingers) between them, one common centroid in one row |
| DAC units | 4 x 10 active units in point-symmetric pairs about the array centre, the smaller groups nearer the centre, inside a ring of dummies (6 x 12 in all) |

MB sits at the end of the NMOS switch row, about 35 um from M1, so the 20 x I(vb) ratio of M1 to MB is not protected by placement. The dummies have gate, source, drain and body on vdd, and LVS drops them. unitgate0 has one unit, so its mirror position holds a dummy. Three N-well tie columns (left, middle and right of the array) keep every unit within 20 um of a tie, and the middle one sits in a gap that keeps the array symmetric.

MR is wired in Metal2 over its own active area, with its gate bar above it, so no strip leaves MR and the x, sa and ga wiring of the MA halves passes it freely. The two MA gate buses are joined by a Metal3 bridge under MR.

M1 and MA are contacted on every other upper strip, mirrored about the group centre. Fewer pads beside the s and sa strips took g from 4.7 to 4.2 fF and, with the Metal3 bridge, ga from 12.1 to 10.2 fF (see below). The longer poly runs between contacts raise the gate resistance a little, which the capacitance-only extraction does not carry.

## Ports

Every port is a label on metal in the top cell.

| port | layer | on |
|---|---|---|
| d | Metal2 | d bus |
| g | Metal2 | M1 gate bus, left end |
| s | Metal2 | s bus, left end |
| sa | Metal1 | sa bus, right end |
| ga | Metal2 | MA gate bus |
| vcas_a, vcas_b | Metal2 | M2A and M2B gate buses, left and right ends |
| vb | Metal3 | MB's vertical |
| va, idac, vdd | Metal3 | spine |
| t0 to t4 | Metal3 | each bit's input vertical, joining its four gates |
| vss | Metal1 | substrate tie ring |

## Substrate and well ties

A ptap ring surrounds the core, a ptap strip runs between the RF block and the DAC, and two ptap columns reach the MR source line and the NMOS switch row. The DAC's N-well carries its three ntap columns on vdd.

## Results

| check | command | result |
|---|---|---|
| DRC, kit deck | `signoff run signoff/lna_core.toml --only drc` | 0 errors (density and antenna rules not run by signoff) |
| LVS | `signoff run signoff/lna_core.toml --only lvs` | match, 55 devices after parallel merging |
| LU.b and wide-metal spacing, own script | `make layout-rules` | 0 violations (16 N+ areas outside N-wells, one merged substrate tie) |
| dac_line fault | `signoff run signoff/lna_core.toml` (faults) | caught by LVS |
| dac_line fault on a copy of the tree without build/ | `patch -p1 < tests/faults/dac_line.patch`, `make layout`, `signoff run signoff/lna_core.toml --only lvs` | LVS fails: 21 PMOS in the layout against 22 in the schematic, parallel ones counted as one |
| gain on the extracted core | `signoff run signoff/lna_core.toml` | 12.11 dB at ss and 85 C, met (SIGNOFF PASS) |

The gain row on the extracted core, from the same run, with bias_cgm and sf_buffer as reworked after commit 596a8be. The schematic gives 13.37 dB at ss and 85 C with the same cells (`signoff sim signoff/lna_core.toml ac --corner ss --at temp=85 --schematic`).

| corner | -40 C | 85 C |
|---|---|---|
| tt | 14.80 dB | 14.37 dB |
| ss | 12.87 dB | 12.11 dB |
| ff | 15.40 dB | 14.93 dB |

Wiring capacitance on the RF nets, summed from build/extracted/lna_core.spice (`signoff extract signoff/lna_core.toml lna_core`):

| net | d | x | g | s | sa | ga |
|---|---|---|---|---|---|---|
| fF | 24.2 | 43.3 | 4.0 | 6.7 | 13.5 | 8.9 |

Most of d to x (13.5 fF) and sa to x (7.1 fF) is the Metal1 of the strips inside M2 and MA, beside each other across every gate.

## Gain lost in extraction

Extraction costs about 1.3 dB at ss and 85 C. The figures in this section were taken with the cells of commit 596a8be, before the bias and buffer rework, where the row missed. The gain there fell from 12.52 dB on the schematic (`signoff sim signoff/lna_core.toml ac --corner ss --at temp=85 --schematic`) to 10.96 dB on the first drawing and 11.26 dB on the final one. We split the loss by simulating the extracted netlist in place of the schematic from a scratch configuration under build/, with `signoff sim ... ac --corner ss --at temp=85`:

| netlist of lna_core | gain at ss, 85 C |
|---|---|
| schematic | 12.52 dB |
| extracted devices, wiring capacitance removed | 12.07 dB |
| schematic devices with the extracted wiring capacitance | 11.92 dB |
| extracted (the signoff figure) | 11.26 dB |
| extracted, with CW_G, CW_D, CW_S and CW_GA removed from a copy of lna_stage | 12.02 dB |

- The extracted devices are simulated finger by finger (ng=1 each), where the schematic gives ng=8 to 32, and that alone costs 0.45 dB.
- Adding one net's extracted capacitance at a time to the schematic shows the gain most sensitive to ga and g, about 0.035 dB per fF each, then to s and sa, about 0.01 dB per fF. Capacitance on d alone raised the gain slightly (12.58 dB), and x cost 0.07 dB for 44 fF.
- lna_stage still holds the wire-load estimates that were to be taken until the core is drawn (15 fF on d, 10 fF on g and s, 5 fF on ga), so those wires are now counted twice. Without them every corner met the row even before the rework, with 12.02 dB the worst (ss, 85 C).

Layout changes made against the loss, each measured at ss and 85 C on the extracted core:

| change | gain |
|---|---|
| first drawing, 2.5 um buses | 10.96 dB |
| s, x and d buses 1.5 um high | 10.995 dB |
| MA gate contacts on every other strip, MA gate buses joined in Metal3 instead of Metal2 under MR | 11.11 dB |
| sa bus as 0.6 um of Metal1 alone | 11.20 dB |
| M1 gate contacts on every other strip, mirrored about the centre | 11.245 dB |
| DAC moved from beside the RF block to above it | 11.236 dB |
| gate bars and gate buses 0.05 um narrower | 11.26 dB |

## Design failures met

- M1.d (Metal1 area under 0.09 um2) on the gate contact pads. A single 0.29 um via pad is 0.084 um2. The pads were lengthened to 0.1 um2.
- LU.a in the DAC array. With N-well ties only at the two ends of a 42 um row, the middle units lay more than 20 um from both. A third tie column was added in a gap at the array's centre.
- M1.b notches where the tie ring met the tie columns, because each piece's Metal1 was inset by 0.02 um. Tie Metal1 now covers the whole tie active area, so abutting ties merge.
- M2.b and V1.b where MR's source line met the switch row's vss track over the same tie column. MR's line now lands on a tie column of its own at the right edge of the RF block.
- M3.d on the lone Metal3 pad of the va via stack. The pad was lengthened to 0.17 um2.
- The own wide-metal check found nothing in its first test cases, because KLayout's separation check with shielding lets the wide part's own edge hide the gap. layout/rules.py runs it without shielding, and tests/test_layout_rules.py covers the gap on either side of the wide line.
- The gain row was missed at ss and 85 C on the extracted core with the cells of commit 596a8be (11.26 dB, above).
