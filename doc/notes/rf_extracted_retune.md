# RF stage on the extracted core

Every RF row of signoff/scila.toml now simulates lna_core as drawn and extracted (capacitance only), and lna_stage keeps wire-load estimates only for the wires outside the core. The tank and the input were centred again on that netlist.

| element | on the schematic core | on the extracted core | reason |
|---|---|---|---|
| Ct | cap_cmim 17.7 x 17.7 um | 15.6 x 15.6 um | gain peak at 5.5 GHz at tt with typical capacitors |
| Lg | 5.65 nH | 5.8 nH | input resonance near 5.55 GHz at tt |
| CW_G, CW_D, CW_S, CW_GA | 10, 15, 10, 5 fF | 5, 10, 5, 2 fF | the core's own wiring is extracted, so only the wires to the passives beside it remain |
| Rsf (sf_buffer) | rppd 4 x 0.5 um, about 50 ohm | 8 x 0.5 um, about 25 ohm | NF at ss and 85 C |

## What failed

- The drawn core tuned both resonances 150 to 200 MHz low. Its wiring adds about 30 fF at d (13.6 fF of it to x), 32 fF at x, 4 fF at g and 7 fF at s, and the devices are simulated finger by finger. With the schematic's tuning the gain at ss and 85 C fell to 10.66 dB with the old wire-load estimates still in lna_stage and to 11.61 dB without them, against the 12 dB row (`signoff run signoff/lna_core.toml`, before the retune). The peak gain was not lower. It had moved to 5.28 GHz at ss.
- After the retune, NF at ss and 85 C was 4.58 dB on the extracted core against 4.5 dB (`signoff sim signoff/scila.toml ac noise sparam --corner tt,ss,ff`). Raising M1's bias by 10% (21 fingers in XPB) moved it by under 0.01 dB, while halving the buffer's gate resistor took it to 4.44 dB with K still above 8 at every corner, so the gate resistor was halved.

## How it was centred

A scratch copy of the ac deck swept 4.5 to 6.5 GHz on the extracted core at tt, ss and ff, at -40, 27 and 85 C, for Ct from 15.6 to 17.7 um and Lg from 5.65 to 6.0 nH. The two resonances pull on each other through M1's gate-drain capacitance, so a larger Lg also lowers the gain peak. With Ct 15.6 um and Lg 5.8 nH the gain peaks at 5.49 GHz at tt and 27 C, and S11 is lowest at 5.57 GHz. With wcs capacitors at ss the gain peak sits at 5.39 to 5.41 GHz, and with bcs capacitors at ff at 5.59 to 5.62 GHz.

The sign-off figures after the retune are in the README, from the whole `signoff run signoff/scila.toml`.
