# RF stage at the slow corner

The input loop and the tank are now centred a little above 5.5 GHz at tt, and the buffer's reference current is 20% higher. Ct is 18.5 by 18.5 um (was 20 by 20 um), Lg is 5.0 nH (was 5.3 nH), and bias_cgm mirrors 12 fingers into ibuf (was 10), so the buffer reference is about 120 uA at tt and 27 C. M1, MA, the cascode, Rt, Ls and the main bias are unchanged.

| element | before | now | reason |
|---|---|---|---|
| Ct | 20 x 20 um | 18.5 x 18.5 um | tank peak above 5.5 GHz at tt |
| Lg | 5.3 nH | 5.0 nH | input resonance above 5.5 GHz at tt |
| XPF in bias_cgm | 10 fingers | 12 fingers | buffer current, IIP3 at ss and -40 C |

## Why the gain fell at ss

The cap_cmim corners move every MIM capacitor by 10%. Ct is about 86% of the tank capacitance, and the input loop is made mostly of cap_cmim too, so both resonances sit about 5% lower at ss. Before this change the gain from the port to d peaked near 5.3 GHz already at tt and near 5.17 GHz at ss, where it was 17.8 dB at the peak and 15.4 dB at 5.5 GHz. The detuning alone therefore cost 2.4 dB at ss and -40 C. Tuning both resonances slightly high puts ss near 5.4 GHz and ff near 5.9 GHz, and ff had the gain to spare.

Two other findings shaped the choice.
- More main bias does not buy gain at ss. At ss and 85 C vb sits at 0.99 V against a 1.08 V supply, so XPB is in triode. Doubling XPB raised M1 from 2.82 to 3.22 mA and the gain by 0.12 dB at ss and 85 C, and it raised the tt, 85 C supply current by 1 mA.
- The front-end gain costs IIP3 almost dB for dB, because the buffer sets most of the distortion. The retune alone gave 13.0 dB at ss and -40 C but an IIP3 of -8.03 dBm there. Two more buffer reference fingers raise the buffer current by 20%, which gives back 0.85 dB of IIP3 at ss and -40 C.

The extra buffer current lowers the buffer's gain at 85 C slightly (0.2 dB at ss), so a reference for the buffer that rises less with temperature would do better than a plain ratio.

## Attempts

Plain ngspice ac runs of the whole macro (code 0) gave the gain for each candidate, and the benches checked the chosen ones. "ss" gains are at -40 / 85 C.

| attempt | change | gain tt -40 / 85 C | gain ss -40 / 85 C | other | outcome |
|---|---|---|---|---|---|
| 0 | none | 13.41 / 13.54 | 10.34 / 10.16 | NF 4.40 at tt, 85 C | starting point |
| 1 | XPB 25, 30 or 38 fingers | 13.57 (38, 85 C) | 11.10 / 10.28 (38) | supply up 1 mA at tt, 85 C | rejected |
| 2 | Ct 18 um | 13.54 / 13.77 | 12.37 / 12.25 | NF 4.499 at tt, 85 C | rejected, no NF margin |
| 3 | Ct 18.5 um, Lg 5.0 nH | 14.34 / 14.44 | 13.02 / 12.78 | IIP3 -8.03 dBm at ss, -40 C | rejected |
| 4 | Ct 19 um | 14.04 / 14.22 | 11.93 / 11.74 | IIP3 -7.55 dBm at ss, -40 C | rejected |
| 5 | as 3, with XPF 12 fingers | 14.55 / 14.36 | 13.30 / 12.52 | every row below | in the tree |

Ct 18 um raised the noise at tt and 85 C through the buffer's gate resistor, whose share of the output noise grew from 0.20 to 0.29 of the source's. Lg 5.0 nH took that back (4.38 dB) because Lg's own loss is smaller.

## Results

All from `signoff sim signoff/scila.toml BENCH --corner C` (`--samples 0` for iip3). Gain and S11 are the worse of codes 0 and 31. The ac, noise and sparam rows and the IIP3 at ss and -40 C were run on the netlist as committed. The other IIP3 figures, the supply current and the start-up ratio come from the same netlist with XPF's junction areas still at their 10-finger values, which changes no DC or RF figure here beyond the third digit (the IIP3 at ss and -40 C read -7.183 and -7.184 dBm).

| corner, temperature | gain_db | s11_db | nf_db | iip3_dbm (code) | k_min |
|---|---|---|---|---|---|
| tt, -40 C | 14.55 | -18.7 | 3.12 | -5.79 (9) | 91.1 |
| tt, 27 C | | | 3.67 | -4.57 (9) | |
| tt, 85 C | 14.36 | -15.9 | 4.38 | -4.53 (9) | 81.6 |
| ss, -40 C | 13.30 | -21.3 | 3.63 | -7.18 (6) | 122.6 |
| ss, 85 C | 12.52 | -18.2 | 5.03 | -4.69 (6) | 118.3 |
| ff, -40 C | 14.57 | -14.7 | 2.90 | -3.99 (9) | 72.2 |
| ff, 85 C | 14.26 | -12.7 | 4.17 | -2.74 (9) | 64.2 |

The whole-circuit top bench gives 13.01 dB at ss and -40 C, 12.29 dB at ss and 85 C, and 14.51, 14.97 and 14.40 dB at tt and -40, 27 and 85 C (`top --corner ss`, `top --corner tt`). The supply current at tt and 85 C is 9.21 mA (`supply --corner tt --at temp=85`), and the start-up current ratio at ss is 0.973 at -40 C and 0.996 at 85 C (`startup --corner ss`).

## Centring for typical capacitors

Tuning high holds only while the MOS corner and the cap_cmim corner move together, which they do not. With ss transistors against bcs capacitors both resonances moved further up, and the gain fell well below the row (finding C3 of the design review). Both resonances are now centred at 5.5 GHz with typical capacitors, first on the schematic core (Lg 5.65 nH, Ct 17.7 by 17.7 um, in the note on the RF stage, cancellation at the drain) and then on the extracted core (Lg 5.8 nH, Ct 15.6 by 15.6 um, in the note on the RF stage on the extracted core). Every RF row is run at the crossings.

## Open items

- The noise row still fails at ss and 85 C (5.03 dB, was 5.43 dB).
- The IIP3 at ss and -40 C is now the tightest row, 0.32 dB above -7.5 dBm and 0.82 dB above the limit.
- S11 at ff and 85 C fell from -19.5 to -12.7 dB, because the input resonance now sits near 5.9 GHz there.
