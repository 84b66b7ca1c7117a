# lna_core layout

layout/lna_core.py draws the core with klayout.db and the kit's SG13_dev PCells (nmos, pmos). `make layout` writes build/layout/lna_core.gds, which is never committed. The sizes come from one table at the top of the script (SIZES), which must follow cells/lna_core.spice. The drawing is 54.8 x 73.1 um, and `signoff run signoff/lna_core.toml` reports 4001 um2 (4156 um2 with MR at 192 um, 4033 um2 with MR at 24 um).

![lna_core layout](../lna_core_layout.png)

The picture is drawn by layout/plot.py (`make layout-picture`) from the GDS that `make layout` built. It shows active, poly, pSD, N-well and Metal1 to Metal3 with the port labels.

## Floorplan

The RF devices sit in the lower part of the core and the trim DAC sits above them, with a substrate tie strip between the two.

- RF block, from the bottom: the s bus, then M1 with MR's lower half to its right, then the x bus with the sa bus beside it, then the cascode row, then the d bus, then MR's upper half. The cascode row holds M2A, M2B and MA. Each multi-finger device has its gate fingers joined by a poly bar below the active area, contacted to a Metal2 gate bus. Its lower strips run down in Metal1 past the bar to the bus below, and its upper strips run up to the bus above. M1's drains and M2's sources meet on the x bus, and M2's and MA's drains meet on d, with no detour.
- M1 is centred under the x strip that M2A and M2B share, so the x current runs at most half of M2's width sideways.
- MA sits in the cascode row, because from M1's row its drains could not reach d without crossing the x bus. It is placed 1.2 um from M2B, so the sa bus keeps 0.8 um from the end of the x bus. MA's drains join the d bus by one Metal1 line, 0.3 um wide, that crosses the gap to M2B at the height of the bus. Its sources run down to the sa bus, which lies at the height of the x bus, to the right of its end.
- MR (128 um, 64 fingers) is too wide for the cascode row, so its two 32-finger halves have rows of their own, one above MA and one below it (next section).
- DAC block, from the bottom: the NMOS switch row (XIN, XNP for each bit, and MB), the PMOS switch row (XIP, XPH, XPP for each bit), then six rows of twelve unit PMOS. Every small device has its gate contact above it and its strips below it. Gate stubs go up and strip stubs go down in Metal1 to Metal2 tracks, and Metal3 verticals join a net's tracks across rows. The verticals of va, vdd, idac and unitgate0 to unitgate4 form a spine at the left edge.
- va leaves each MR half on Metal2. One Metal4 riser at the right edge of the RF block joins the two halves and reaches the spine over the tie strip, because the spine is all Metal3.
- Resistors, capacitors and inductors are not on the core.

Wide currents stay on wide metal. The s, x and d buses are 1.5 um of Metal1, Metal2 and Metal3 stacked with via arrays, and they carry M1's and M2's 4 mA sideways. MA carries 10.5 uA at code 31 (operating point of the schematic core at tt and 27 C), so the sa bus is 0.6 um of Metal1 alone and the line from MA's drains to d is 0.3 um of Metal1. Each strip extension is 0.26 um of Metal1 and carries at most two fingers' current. Electromigration is not checked by signoff and was not checked here either.

## Matching

| devices | arrangement |
|---|---|
| M1A, M1B | four 4-finger pieces in one diffusion, A B B A, each piece sharing its outer source strips with the next, so the halves are mirrored about the centre source |
| M2A, M2B | side by side, sharing the x strip between them, with separate gate buses (vcas_a to the left, vcas_b to the right) |
| MA, MR | MA (16 fingers) between two 32-finger halves of MR, whose centres lie 6.1 um above and 6.1 um below MA's, so all three share one centroid, every finger 2 um at 0.13 um and all gates vertical |
| DAC units | 35 active units (4 reference, 31 for the bits) in point-symmetric pairs in a 4 x 10 grid, the smaller groups nearer the centre, inside a ring of dummies (6 x 12 in all) |

MB sits at the end of the NMOS switch row, about 27 um from M1, so the 20 x I(vb) ratio of M1 to MB is not protected by placement. The dummies have gate, source, drain and body on vdd, and LVS drops them. unitgate0 has one unit, so its mirror position holds a dummy. The two always-on base units left the schematic, so the two pairs that end up furthest from the centre, at the corners of the 4 x 10 grid, hold dummies and the array keeps its size. Three N-well tie columns (left, middle and right of the array) keep every unit within 20 um of a tie, and the middle one sits in a gap that keeps the array symmetric.

MR is wired in Metal2 over its own active area, with each half's gate bar joined to va at the half's right edge, so no strip leaves MR. Each half has its gate bar on the side away from MA, so only its vss and va strips face the d bus (1.5 um below the upper half) and the x bus (1.4 um above the lower half). The va and vss lines run right to the riser and to a ptap column and cross nothing else. The wiring of the lower half is the upper half's mirrored in y. Both halves are placed unrotated, like MA, with the same finger width, length and gate direction. No dummy fingers are drawn at the ends of MA or of the MR halves. MA's outer fingers are 2 of 16 and MR's 4 of 96, so edge effects do not cancel exactly, and the trim absorbs what is left.

M1 and MA are contacted on every other upper strip, mirrored about the device centre. MA is now one device with one gate bus, so the Metal3 bridge that joined the gate buses of the two MA halves of the previous drawing is gone. The longer poly runs between contacts raise the gate resistance a little, which the capacitance-only extraction does not carry.

## Ports

Every port is a label on metal in the top cell.

| port | layer | on |
|---|---|---|
| d | Metal2 | d bus, middle |
| g | Metal2 | M1 gate bus, left end |
| s | Metal2 | s bus, left end |
| sa | Metal1 | sa bus, right end |
| ga | Metal2 | MA gate bus, right end |
| vcas_a, vcas_b | Metal2 | M2A and M2B gate buses, left and right ends |
| vb | Metal3 | MB's vertical |
| va, idac, vdd | Metal3 | spine |
| t0 to t4 | Metal3 | each bit's input vertical, joining its four gates |
| vss | Metal1 | substrate tie ring |

## Substrate and well ties

A ptap ring surrounds the core, a ptap strip runs between the RF block and the DAC, and two ptap columns reach the MR source lines (right edge of the RF block) and the NMOS switch row (left edge). The DAC's N-well carries its three ntap columns on vdd.

## Results

The drawing follows cells/lna_core.spice with MA's drain on d, MA at 32 um in 16 fingers, MR at 128 um in 64 fingers and no always-on DAC units. The figures below come from `signoff run signoff/lna_core.toml` on this drawing unless a row says otherwise.

| check | command | result |
|---|---|---|
| DRC, kit deck | `signoff run signoff/lna_core.toml --only drc` | 0 errors (density and antenna rules not run by signoff) |
| LVS | `signoff run signoff/lna_core.toml --only lvs` | match, 67 devices and 17 ports |
| LU.b and wide-metal spacing, own script | `make layout-rules` | 0 violations (16 N+ areas outside N-wells, one merged substrate tie) |
| dac_line fault | `signoff run signoff/lna_core.toml` (faults) | LVS fails: 20 PMOS in the layout against 21 in the schematic, parallel ones counted as one |
| gain on the extracted core | `signoff run signoff/lna_core.toml` | 15.87 dB at ss and 85 C, the worst of six (SIGNOFF PASS) |

The gain row, worse of codes 0 and 31. The extracted figures are from `signoff run signoff/lna_core.toml`, the schematic ones from `signoff sim signoff/lna_core.toml ac --corner tt,ss,ff --at temp=-40,85 --schematic`. The drawing with MR at 192 um gave the same 15.87 dB, and the one with MR at 24 um and two base units 15.95 dB, each with the same command on its own tree. The schematic columns were taken with MR at 192 um and were not rerun.

| corner | extracted, -40 C | extracted, 85 C | schematic, -40 C | schematic, 85 C |
|---|---|---|---|---|
| tt | 18.29 dB | 17.92 dB | 15.55 dB | 15.11 dB |
| ss | 16.46 dB | 15.87 dB | 14.76 dB | 14.15 dB |
| ff | 19.48 dB | 18.95 dB | 15.78 dB | 15.22 dB |

The extracted core is above the schematic, as expected with the tank and the input centred on the extracted core.

Wiring capacitance on the RF nets, summed from build/extracted/lna_core.spice (`signoff extract signoff/lna_core.toml lna_core`); the 128 um row is summed from the netlist of `signoff run signoff/lna_core.toml` (build/signoff/lna_core/netlists/lna_core.spice). The earlier drawings' rows come from the same command on copies of the tree before each change of MR. Narrowing MR to 128 um moved no RF net by more than 0.02 fF, so Ct and Lg stay.

| drawing | d | x | g | s | sa | ga |
|---|---|---|---|---|---|---|
| MR 128 um in rows of its own | 28.6 fF | 31.7 fF | 4.0 fF | 6.6 fF | 6.0 fF | 3.8 fF |
| MR 192 um in rows of its own | 28.6 fF | 31.7 fF | 4.0 fF | 6.6 fF | 6.0 fF | 3.8 fF |
| MR 24 um beside MA | 29.9 fF | 31.8 fF | 4.0 fF | 6.6 fF | 6.4 fF | 4.3 fF |

Of d's 28.6 fF, 13.6 fF is to x, mostly the Metal1 of the strips inside M2. The remaining 15.1 fF goes to nets that are AC ground at 5.5 GHz: 7.7 fF to vss, 3.5 fF to sa inside MA (lna_stage ties sa to vss), 3.1 fF to vcas_a and vcas_b, and about 0.8 fF to ga and va. With MR out of the cascode row, d lost the va and vss lines that crossed MA and the Metal1 line over MR's left half, and ga lost 0.6 fF to vss. x gained 0.1 fF to va and 0.1 fF to sa and lost 0.2 fF to vss. The junction areas of MR come from the drawing: 24.3 um2 and 152.3 um on va, 25.5 um2 and 161.5 um on vss at 128 um (36.5 um2, 228.5 um, 37.7 um2 and 237.7 um at 192 um).

## Gain lost in extraction

This section and the next were measured on the previous drawing (MR 24 um beside MA), before the tank and the input were centred on the extracted core, and were not rerun. Extraction then cost 1.59 dB at ss and 85 C. We split the loss by simulating modified netlists of lna_core in place of the schematic, from scratch configurations under build/ with `signoff sim CONFIG ac --corner ss --at temp=85`:

| netlist of lna_core | gain at ss, 85 C |
|---|---|
| schematic | 12.25 dB |
| extracted devices, wiring capacitance removed | 11.64 dB |
| schematic devices with the extracted wiring capacitance | 11.41 dB |
| schematic devices with the extracted capacitance of one net (d, g, ga, s, x) | 11.88, 12.00, 12.04, 12.11, 12.19 dB |
| schematic devices with the d to x capacitance alone | 12.36 dB |
| extracted (the signoff figure) | 10.66 dB |

- The extracted devices are simulated finger by finger (ng=1 each), where the schematic gives ng=8 to 30, and that alone costs 0.61 dB.
- The gain is now most sensitive to g and ga, about 0.06 and 0.05 dB per fF, then to d's capacitance to ground, about 0.03 dB per fF, and to s, about 0.02 dB per fF. Capacitance from d to x raises the gain slightly.
- The tank and the input are centred at 5.5 GHz with typical capacitors, and CW_D was part of that centring. With the estimates in place, d's extracted capacitance to ground comes on top of CW_D's 15 fF.

A copy of the ac deck under build/ that sweeps 4.5 to 6.5 GHz in 25 MHz steps (`signoff sim CONFIG sweep --corner tt,ss,ff`, with and without `--schematic`, at the corners' own temperatures of 27, -40 and 85 C) shows that the extracted core moves both resonances down rather than lowering the peak gain:

| lna_stage | netlist | tt: gain peak, S11 minimum | ss: gain peak, S11 minimum | ff: gain peak, S11 minimum |
|---|---|---|---|---|
| as it stands | schematic | 5.425 GHz (15.12 dB), 5.550 GHz | 5.325 GHz (13.98 dB), 5.450 GHz | 5.575 GHz (15.25 dB), 5.700 GHz |
| as it stands | extracted | 5.275 GHz (15.55 dB), 5.400 GHz | 5.150 GHz (14.27 dB), 5.300 GHz | 5.400 GHz (15.74 dB), 5.550 GHz |
| without the estimates | schematic | 5.550 GHz (14.75 dB), 5.675 GHz | 5.425 GHz (13.57 dB), 5.575 GHz | 5.725 GHz (14.91 dB), 5.850 GHz |
| without the estimates | extracted | 5.375 GHz (15.33 dB), 5.525 GHz | 5.275 GHz (14.02 dB), 5.425 GHz | 5.525 GHz (15.54 dB), 5.675 GHz |

On the extracted core without the estimates, the gain peaks 125 MHz below 5.5 GHz at tt and 225 MHz below at ss, where the peak is still 14.02 dB. The row at ss is lost to tuning, not to a lower peak, and the layout cannot win it back. The tank and the input must be centred on the extracted core rather than on the schematic.

One layout change was tried against the loss and not kept. Dropping Metal1 from the d bus, with two Via1 cuts at the top of each drain strip, raised the gain at ss and 85 C from 10.657 to 10.677 dB (extracted, lna_stage as it stands), too little to give up a third of the bus's conductance. Measures kept from the previous drawing are the 1.5 um bus height, gate contacts on every other strip, the sa bus in Metal1 alone, and gate bars and gate buses 0.05 um narrower than first drawn.

## Design failures met

- M1.d (Metal1 area under 0.09 um2) on the gate contact pads. A single 0.29 um via pad is 0.084 um2. The pads were lengthened to 0.1 um2.
- LU.a in the DAC array. With N-well ties only at the two ends of a 42 um row, the middle units lay more than 20 um from both. A third tie column was added in a gap at the array's centre.
- M1.b notches where the tie ring met the tie columns, because each piece's Metal1 was inset by 0.02 um. Tie Metal1 now covers the whole tie active area, so abutting ties merge.
- M2.b and V1.b where MR's source line met the switch row's vss track over the same tie column. MR's line now lands on a tie column of its own at the right edge of the RF block.
- M3.d on the lone Metal3 pad of the va via stack. The pad was lengthened to 0.17 um2.
- The own wide-metal check found nothing in its first test cases, because KLayout's separation check with shielding lets the wide part's own edge hide the gap. layout/rules.py runs it without shielding, and tests/test_layout_rules.py covers the gap on either side of the wide line.
- The gain row is missed at ss and 85 C on the extracted core after MA's drain moved to d: 10.66 dB with lna_stage as it stands, 11.61 dB without its wire-load estimates. The cause is the tuning of the tank and the input, which the extracted core moves 150 to 200 MHz down. It is not fixed in the layout. The tank and the input were then centred on the extracted core, and lna_stage keeps estimates only for the wires outside the core (RF stage on the extracted core). The row then held with 12.67 dB at ss and 85 C, and `signoff run signoff/lna_core.toml` ended SIGNOFF PASS.
