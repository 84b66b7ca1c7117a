# sf_buffer design notes

## Circuit

sf_buffer is an NMOS source follower from the tank node d into the mixer load (200 ohm in parallel with 150 fF).
Its gate is fed through the series resistor Rsf, and its source drives the load through a 2 pF cap_cmim.
The 2.0 mA sink is a 1:20 mirror of the 100 uA that bias_cgm sources into ib.
The follower's body is on vss.

| device | size | reason |
|---|---|---|
| XRSF | rppd, 2 um by 0.8 um, about 100 ohm | damps the negative input resistance that a capacitive load gives a follower |
| XMF | 48 um, 24 fingers, L = 0.13 um | gain against IM3 and input capacitance at d |
| XMS | 40 um, 20 fingers, L = 0.5 um | 2.0 mA with the least drain capacitance on the output node |
| XMD | 2 um, L = 0.5 um | diode for the 1:20 mirror |
| XCO | cap_cmim, 36.5 um square, 2 pF | 14 ohm at 5.5 GHz beside the load |

## Results

`make buffer-ip3` writes the two-tone record (sf_buffer two-tone IIP3, in the results folder).
At tt the gain from d to the load is -4.7 dB and the IIP3 is +14.0 dBm at d, stated as power of the tone voltage into 50 ohm.
With the 18.5 dB port-to-d budget this is -4.5 dBm at the port.
At ss, 1.08 V and -40 C it falls to -6.6 dBm, and at ff, 1.32 V and 85 C it is -3.7 dBm.
The input capacitance at d is about 40 fF at tt, and the tank must carry it.

Both budget figures are missed in this first cut:

- the gain misses -3 dB by about 1.7 dB;
- the IIP3 misses the 0 dBm share by 4.5 dB at tt and by 6.6 dB at ss.

The IIP3 sum of the plan drops from -2.5 dBm to about -6 dBm at tt with this buffer, so the current split has to be revisited before it is frozen.

## Sizing runs

Each point below is a tt two-tone run of the buffer alone at the mixer load, with -11.6 dBm of tone at d (-30 dBm at the port).

- The follower width barely moves the intercept with the real sink (13.0 to 14.0 dBm at d for 16 to 120 um).
  With an ideal sink the narrow device is best (16.9 dBm at 16 um against 15.7 dBm at 120 um), because its velocity-saturated current is more linear in vgs, but its gain falls to -5.4 dB.
- The sink costs about 2 dB of intercept against an ideal current source.
  A smaller sink is better (13.9 dBm at 24 and 40 um, 12.1 dBm at 120 um), so its drain capacitance on the output node is the nonlinearity that counts, not its output conductance.
  A 160 um sink at L = 1 um and a 50 ohm degeneration resistor were both worse.
- A 2 pF bypass on ib lowered the intercept by about 0.6 dB, so ib is left on the diode alone.
- A body tied to the source raised the gain by 0.7 dB but lowered the intercept by 0.7 to 1 dB.
  It would also need the kit's isolbox device, which the LVS deck extracts from an isolated p-well (nBuLay under an n-well ring), beside the follower.
  We keep the body on vss.

## Headroom

At ss, 1.08 V and -40 C the source sits at 0.31 V and the sink needs 0.28 V, so the sink is at the edge of saturation there.
This is the main reason that ss loses 2 dB of intercept against tt.
A wider sink buys headroom only at the cost of output capacitance, which the runs above show to be the worse trade.

## Open points

- The buffer gets 2.0 mA. A larger share, or a buffer whose device current does not follow the load current, is the way to reach the 0 dBm share.
- The input of the bench is 50 ohm on vdd, not the tank, so the figures leave out the interaction of the input capacitance with the tank.

## Later passes

The sizes in the table above are those of the first cut. The sink, the gate resistor and the reference have since changed for linearity and noise, and a 2 pF bypass sits on ib (sf_buffer linearity, Current design). The figures of the Results section are superseded there. The reference now comes from bias_cgm's threshold reference as well as its constant-gm mirror, and the two-tone record runs on bias_cgm at five corners instead of a fixed reference.
