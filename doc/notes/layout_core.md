# lna_core layout

layout/lna_core.py draws the core with klayout.db and the kit's SG13_dev PCells (nmos, pmos). `make layout` writes build/layout/lna_core.gds, which is never committed. The sizes come from one table at the top of the script (SIZES), which must follow cells/lna_core.spice. The drawing is 59.0 x 79.7 um, and `signoff run signoff/lna_core.toml` reports 4704 um2 (4001 um2 before the low-gain mode, 4156 um2 with MR at 192 um, 4033 um2 with MR at 24 um).

![lna_core layout](../lna_core_layout.png)

The picture is drawn by layout/plot.py (`make layout-picture`) from the GDS that `make layout` built. It shows active, poly, pSD, N-well and Metal1 to Metal4 with the port labels. Metal4 was added to the picture with the low-gain mode, because M2C's drain line and the vcas_c line are on it (the va riser always was).

## Floorplan

The RF devices sit in the lower part of the core and the trim DAC sits above them, with a substrate tie strip between the two.

- RF block, from the bottom: the s bus, then M1 with MR's lower half to its right, then the x bus with the sa bus beside it, then the cascode row, then the d bus, then MR's upper half. The cascode row holds M2A, one diffusion with M2B and M2C, MA and XSG. Each multi-finger device has its gate fingers joined by a poly bar below the active area, contacted to a Metal2 gate bus. Its lower strips run down in Metal1 past the bar to the bus below, and its upper strips run up to the bus above. M1's drains and M2's sources meet on the x bus, and M2A's, M2B's and MA's drains meet on d, with no detour. M2C is the exception (below).
- M1 is centred under the x strip that M2A and the M2B/M2C diffusion share, so the x current runs sideways at most M2A's width to the left and the diffusion's, 5.6 um wider, to the right.
- M2B and M2C share one diffusion of 41 fingers, to the right of M2A. Each drain strip serves two fingers of one device, and M2C's five drain pairs take every fourth drain strip (M2B's 15 pairs the other three), so M2C's fingers share their x strips with M2B's. M2C's eleventh finger is the last of the row, with its drain strip at the end, so the x strip between it and M2C's last pair is M2C's alone. M2B's fingers keep the bars below and the vcas_b bus. M2C's fingers have their bars above the active area, where the x strips do not reach, contacted over M2C's drain strips, which stop in the active area. A Metal4 line above the row joins the five contacts (vcas_c). M2C's drains are wired over the active area, like MR: each drain strip takes a stack with two cuts a level up to a Metal4 line, 0.4 um wide, across the middle of the row.
- Between the diffusion and MA a column 1.8 um wide holds the lines that leave the diffusion on the right: the vcas_c riser (Metal3, 0.65 um from the diffusion), the vdd line (Metal4, 1.25 um) and the vcas_b riser (Metal3, 1.55 um). The vcas_b bus ends on the vcas_b riser. The d bus ends at M2B's last drain strip and the x bus at the last x strip, so they stop 1.8 um and 0.3 um short of the diffusion's end.
- MA sits in the cascode row, because from M1's row its drains could not reach d without crossing the x bus. It is placed 1.8 um from the diffusion, clear of the column, so the sa bus keeps 1.9 um from the end of the x bus. MA's drains join the d bus by one Metal1 line, 0.3 um wide, that crosses the column at the height of the bus. Its sources run down to the sa bus, which lies at the height of the x bus, to the right of its end.
- XSG (4 um, 2 fingers around one drain strip) sits 1 um right of MA in the cascode row, between the MR halves. ga_hold is the drain strip alone, with the pin just above the device beside the ga pin: in high gain it loads ga through the 4 x 4 um MIM in lna_stage, so every fF on it is almost a fF on ga. The gate bar below is contacted under the drain and rises on Metal3 as the low_gain riser. The sources run down to a Metal1 line to the ptap column at the right edge.
- MR (128 um, 64 fingers) is too wide for the cascode row, so its two 32-finger halves have rows of their own, one above MA and one below it (next section).
- DAC block, from the bottom: the NMOS switch row (XIN, XNP for each bit, then MB, then XLI, XSBN, XRN and XSCN of the low-gain mode), the PMOS switch row (XIP, XPH, XPP for each bit, then XLP, XSBP, XRH, XRP and XSCP), then six rows of twelve unit PMOS. Every small device has its gate contact above it and its strips below it. Gate stubs go up and strip stubs go down in Metal1 to Metal2 tracks, and Metal3 verticals join a net's tracks across rows. The verticals of va, vdd, idac and unitgate0 to unitgate4 form a spine at the left edge, low_gain_b and refgate have theirs beside the low-gain switches, and refgate's runs up through the array to the rows that hold XPRL.
- vcas, vcas_b, vcas_c and low_gain come up from the RF block on Metal3 risers that become their verticals in the switch rows: vcas at the left edge, 1.2 um left of M2A, vcas_b and vcas_c from the column, low_gain from XSG. The DAC keeps those x free (a vertical placed on one stops the script), and MB's vb vertical moved 0.9 um right to clear vcas_b.
- vdd from M2C leaves the column on Metal4, turns left above MR's upper half, 0.5 um wide, and drops onto the vdd vertical of the spine, which is extended down to it.
- va leaves each MR half on Metal2. One Metal4 riser at the right edge of the RF block joins the two halves and reaches the spine over the tie strip, because the spine is all Metal3.
- Resistors, capacitors and inductors are not on the core. The MIM for ga_hold and the bypass capacitors of vcas, vcas_b and vcas_c are in lna_stage.

Wide currents stay on wide metal. The s, x and d buses are 1.5 um of Metal1, Metal2 and Metal3 stacked with via arrays, and they carry M1's and M2's 4 mA sideways. MA carries 10.5 uA at code 31 (operating point of the schematic core at tt and 27 C), so the sa bus is 0.6 um of Metal1 alone and the line from MA's drains to d is 0.3 um of Metal1. Each strip extension is 0.26 um of Metal1 and carries at most two fingers' current. In low gain M2C takes its share of M1's current from vdd, about 1 mA if M2A and M2C share it by width (22 of the 82 um that conduct; not simulated). It reaches the vdd line through twelve Via1 cuts and runs on Metal4 (0.4 and 0.5 um) to the spine, then on the spine's 0.29 um Metal3 to the vdd label, so lna_stage should feed vdd with that in mind. Electromigration is not checked by signoff and was not checked here either.

## Matching

| devices | arrangement |
|---|---|
| M1A, M1B | four 4-finger pieces in one diffusion, A B B A, each piece sharing its outer source strips with the next, so the halves are mirrored about the centre source |
| M2A, M2B, M2C | M2A beside one diffusion of M2B and M2C, sharing the x strip between them. In the diffusion M2C's drain pairs take every fourth drain strip, so M2C's fingers share their x strips with M2B's, and M2C's odd finger ends the row. Separate gate lines: vcas (M2A, bus below, left), vcas_b (bus below, right), vcas_c (bars and a Metal4 line above) |
| MA, MR | MA (16 fingers) between two 32-finger halves of MR, whose centres lie 6.1 um above and 6.1 um below MA's, so all three share one centroid, every finger 2 um at 0.13 um and all gates vertical |
| DAC units | 37 active units (4 reference XPR, 2 low-gain reference XPRL, 31 for the bits) in point-symmetric pairs in a 4 x 10 grid, the smaller groups nearer the centre, inside a ring of dummies (6 x 12 in all) |

MB sits in the NMOS switch row after bit 4, about 27 um from M1, so the 20 x I(vb) ratio of M1 to MB is not protected by placement. The dummies have gate, source, drain and body on vdd, and LVS drops them. unitgate0 has one unit, so its mirror position holds a dummy, and the two pairs furthest from the centre hold dummies as well. The grid, top row first (R: XPR, L: XPRL, digits: the bit, dot: dummy):

```
4 4 4 3 R 3 3 4 4 .
4 3 2 L 0 1 2 R 4 4
4 4 R 2 1 . L 2 3 4
. 4 4 3 3 R 3 4 4 4
```

Groups are placed in order of size, so the two XPRL units take a pair next to bit 1 and XPR's four take the two pairs beyond bit 2. Every group shares the array's centroid. The XPRL count is one constant, LOW_GAIN_REFERENCE_UNITS, next to REFERENCE_UNITS, and each group is rounded up to an even count. Beyond 40 slots the script widens the grid by two columns at a time (4 x 12 and 61.6 um wide for five or six XPRL units, built and passed by `make layout-rules`, with no DRC or LVS run). Three N-well tie columns (left, middle and right of the array) keep every unit within 20 um of a tie, and the middle one sits in a gap that keeps the array symmetric.

MR is wired in Metal2 over its own active area, with each half's gate bar joined to va at the half's right edge, so no strip leaves MR. Each half has its gate bar on the side away from MA, so only its vss and va strips face the d bus (1.5 um below the upper half) and the x bus (1.4 um above the lower half). The va and vss lines run right to the riser and to a ptap column and cross nothing else. The wiring of the lower half is the upper half's mirrored in y. Both halves are placed unrotated, like MA, with the same finger width, length and gate direction. No dummy fingers are drawn at the ends of MA or of the MR halves. MA's outer fingers are 2 of 16 and MR's 4 of 96, so edge effects do not cancel exactly, and the trim absorbs what is left.

M1 and MA are contacted on every other upper strip, mirrored about the device centre; M2A and M2B on every drain strip, and M2C over each of its five drain pairs. The gate buses are 0.2 um of Metal2, the least width, with 0.29 um pads at the cuts. MA is now one device with one gate bus, so the Metal3 bridge that joined the gate buses of the two MA halves of the previous drawing is gone. The longer poly runs between contacts raise the gate resistance a little, which the capacitance-only extraction does not carry.

## Ports

Every port is a label on metal in the top cell.

| port | layer | on |
|---|---|---|
| d | Metal2 | d bus, middle |
| g | Metal2 | M1 gate bus, left end |
| s | Metal2 | s bus, left end |
| sa | Metal1 | sa bus, right end |
| ga | Metal2 | MA gate bus, right end |
| ga_hold | Metal1 | XSG's drain strip, just above the device |
| vcas | Metal2 | M2A gate bus, left end |
| vcas_b | Metal2 | M2B gate bus, right end, on its riser in the column |
| vcas_c | Metal3 | M2C's riser, at the end of its Metal4 line above the diffusion |
| low_gain | Metal3 | its vertical in the switch rows |
| vb | Metal3 | MB's vertical |
| va, idac, vdd | Metal3 | spine |
| t0 to t4 | Metal3 | each bit's input vertical, joining its four gates |
| vss | Metal1 | substrate tie ring |

## Substrate and well ties

A ptap ring surrounds the core, a ptap strip runs between the RF block and the DAC, and two ptap columns reach the MR source lines and XSG's sources (right edge of the RF block) and the NMOS switch row (left edge). The DAC's N-well carries its three ntap columns on vdd.

## Results

The drawing follows cells/lna_core.spice with the low-gain mode: M2A's gate on vcas, M2C (22 um, 11 fingers) on vcas_c with its drain on vdd, the mode inverter, the cascode gate switches, XSG, the low-gain reference switch and two XPRL units. The figures below come from `signoff run signoff/lna_core.toml` in `.ci/run` on a clean clone of 821a2a1 (Lg at 6.00 nH) unless a row says otherwise.

| check | command | result |
|---|---|---|
| DRC, kit deck | `signoff run signoff/lna_core.toml` | 0 errors (density and antenna rules not run by signoff) |
| LVS | `signoff run signoff/lna_core.toml` | netgen: circuits match uniquely, 69 devices and 33 nets on each side with parallel devices merged |
| LU.b and wide-metal spacing, own script | `make layout-rules` | 0 violations (21 N+ areas outside N-wells, one merged substrate tie) |
| dac_line fault | `signoff run signoff/lna_core.toml` (faults) | LVS fails: 26 PMOS in the layout against 27 in the schematic, parallel ones counted as one |
| area | `signoff run signoff/lna_core.toml` | 4703.7 um2 |
| gain on the extracted core | `signoff run signoff/lna_core.toml` | 15.93 dB at ss and 85 C, the worst of six (SIGNOFF PASS) |

The gain row, worse of codes 0 and 31, in high gain, and the step to low gain that the ac deck also prints (low_gain_step_db, a row of signoff/scila.toml):

| corner | gain, -40 C | gain, 85 C | step, -40 C | step, 85 C |
|---|---|---|---|---|
| tt | 18.35 dB | 18.04 dB | 5.71 dB | 6.39 dB |
| ss | 16.49 dB | 15.93 dB | 5.77 dB | 6.22 dB |
| ff | 19.61 dB | 19.16 dB | 5.58 dB | 6.36 dB |

On the schematic core (`signoff sim signoff/lna_core.toml ac --corner tt,ss,ff --at temp=-40,85 --schematic`, with Lg at 6.08 nH and four XPRL units, before the input was re-centred) the gain was 14.14 to 15.97 dB and the step 4.14 to 5.70 dB, so the step is set on the extracted core, where the tank and the input are centred.

Wiring capacitance on the RF nets and the new gate and switch nets, summed from the netlist of `signoff run signoff/lna_core.toml` (build/signoff/lna_core/netlists/lna_core.spice). The drawing with four XPRL units gave these sums, and the netlist of `.ci/run` on 821a2a1, with two, gives the same to 0.01 fF. The row before the low-gain mode is summed from the same file of the last run on the previous drawing (MR 128 um); vcas was vcas_a there, and ga_hold and vcas_c did not exist. The earlier drawings' rows come from the same command on copies of the tree before each change of MR.

| drawing | d | x | g | s | sa | ga | ga_hold | vcas | vcas_b | vcas_c |
|---|---|---|---|---|---|---|---|---|---|---|
| low-gain mode, M2C in M2B's diffusion | 31.2 fF | 36.5 fF | 3.9 fF | 6.6 fF | 6.1 fF | 3.8 fF | 0.6 fF | 24.5 fF | 16.2 fF | 14.0 fF |
| MR 128 um in rows of its own | 28.6 fF | 31.7 fF | 4.0 fF | 6.6 fF | 6.0 fF | 3.8 fF | | 9.1 fF | 8.9 fF | |
| MR 192 um in rows of its own | 28.6 fF | 31.7 fF | 4.0 fF | 6.6 fF | 6.0 fF | 3.8 fF | | | | |
| MR 24 um beside MA | 29.9 fF | 31.8 fF | 4.0 fF | 6.6 fF | 6.4 fF | 4.3 fF | | | | |

With the low-gain mode (to two decimals, 28.62 to 31.22 fF on d, 31.70 to 36.45 fF on x, 3.99 to 3.92 fF on g, 6.63 to 6.58 fF on s, 6.02 to 6.05 fF on sa, 3.77 to 3.79 fF on ga):

- x gained 3.0 fF to vdd. Nearly all of it is M2C's drain strips beside the x strips inside the diffusion, 11 facing pairs at about 0.22 fF each, as d's 13.6 fF to x is 60 pairs. It follows from M2C's fingers and would come with any drawing of them. x also gained 1.2 fF to vss (the x bus is 5 um longer, and five x strips were added), 0.4 fF to vcas_b (its bus runs on under M2C's fingers to the column), and 0.25 fF to vcas_c.
- d gained 1.1 fF to vcas_c, from the Metal4 line above the row, which crosses 12 d strips, and from M2C's gate bars and contact stacks between the d strips; 0.45 fF to vdd, from the Metal4 lines over the row and in the column; and 0.8 fF to vss, because the d bus is 3.6 um longer.
- g, s and ga lost 0.04 to 0.07 fF and x 0.19 fF when every gate bus was narrowed to 0.2 um.
- ga_hold is 0.56 fF, 0.46 fF of it to vss. Its drain junction (ad = 0.76 um2 in the schematic) is in the device model, not in this sum.
- vcas's 24.5 fF is mostly its 44 um track in the PMOS switch row, over the N-well (11 fF to vdd). vcas, vcas_b and vcas_c are AC ground through their capacitors in lna_stage, so their own capacitance only adds to those.

Of the earlier drawing's d: 13.6 fF to x, mostly the Metal1 of the strips inside M2; 15.1 fF to nets that are AC ground at 5.5 GHz: 7.7 fF to vss, 3.5 fF to sa inside MA (lna_stage ties sa to vss), 3.1 fF to vcas_a and vcas_b, and about 0.8 fF to ga and va. With MR out of the cascode row, d lost the va and vss lines that crossed MA and the Metal1 line over MR's left half, and ga lost 0.6 fF to vss. x gained 0.1 fF to va and 0.1 fF to sa and lost 0.2 fF to vss. The junction areas of MR come from the drawing: 24.3 um2 and 152.3 um on va, 25.5 um2 and 161.5 um on vss at 128 um (36.5 um2, 228.5 um, 37.7 um2 and 237.7 um at 192 um).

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
- M2C's gates first had their bars below the diffusion, like M2B's, 0.855 um below the active area and past the vcas_b bus, with a Metal3 line lying on that bus, and M2C's drain strips rose into the gap below the d bus to Metal4 stacks there. x came to 38.05 fF, 2.93 fF of it to vcas_c, from M2C's fingers running down beside the x strips to their bars, and d to 31.59 fF, 2.00 fF of it to vdd, from the stacks below the d bus. With the bars above the active area and the drains wired over it, x fell to 36.66 fF (0.49 fF to vcas_c) and d rose to 31.72 fF, 1.81 fF of it to vcas_c, because the vcas_c line, then Metal3, crossed the d strips. On Metal4 the line left 1.13 fF, and d 31.22 fF. A Metal5 line gave 31.21 fF and was not kept. These were measured with `signoff run signoff/lna_core.toml` (`--only drc,lvs,pex` for the second and third), the Metal5 line and the narrow gate buses by running Magic's extraction (the script that signoff writes) on a flattened copy of the drawing, which gives the same sums as signoff's on the drawing kept.
