# sf_buffer gain

sf_buffer is an NMOS source follower whose gate is AC-coupled from d and biased from a replica diode. Its drain is on vdd and its source s returns to vss through a 6 nH inductor, so no current sink sits under s. The load is driven from s through a 1.5 nH inductor and the 2 pF coupling capacitor. The follower draws 3.65 mA at tt and 27 C, 29 times the reference current ib that bias_cgm supplies (unchanged).

| device | size | reason |
|---|---|---|
| XCC | cap_cmim, 26 um square, 1 pF | AC coupling from d, 29 ohm at 5.5 GHz |
| XRB | rhigh, 0.5 um by 14.6 um, 43 kohm | gate bias from the replica, 43 ns with XCC |
| XMF | 56 um, 4 fingers of 14 um, L = 0.13 um | capacitance at d held at 39.5 fF |
| XLS | inductor_q10, 6 nH | DC path to vss with 76 mV on s, 207 ohm at 5.5 GHz |
| XMD | 3.27 um, L = 0.13 um | replica diode, 1:17 in width, 1:29 in current |
| XRR | rppd, 2 um by 5 um, about 680 ohm | degenerates the replica |
| XLO | inductor_q10, 1.5 nH | cancels part of the load's reactance |
| XCO | cap_cmim, 36.5 um square, 2 pF | blocks the DC on s from the mixer |

The gate resistor is gone. On the tank of that time (Ld 1.2 nH with about 500 ohm across it) the tank capacitor was re-centred to 15.55 um square for this buffer, which put the output gain peak at 5.499 GHz at tt and 27 C with typical passives. The tank has since changed (note "RF stage margins"), so the figures below are those of this buffer on the earlier tank, and the note on the RF stage margins gives them on the present one.

## Cause

The follower's source sat at vdd less its gate-source voltage, 0.30 V at ss, 1.08 V and -40 C, and the MOS sink under it went into triode there. The sink's drain capacitance on s was the other nonlinearity, so neither a longer nor a wider sink helped (sf_buffer linearity). The load (200 ohm in parallel with 150 fF, 96 - j100 ohm in series form) against the follower's output resistance and its body effect cost 3.6 to 4.5 dB from d to the load.

## Fix

- The gate is AC-coupled, so the follower's bias no longer follows vdd. Its source rests near vss on an inductor, which needs no headroom, and its drain has about 1 V at every corner. The intercept at d rose from 14.3 to 24.3 dBm at ss and -40 C.
- A series inductor in the output coupling cancels part of the load's reactance, so the load's voltage rises. It also raises the impedance that the load's own resistor sees, which limits its size (Attempts).
- The follower is 56 um wide, so the capacitance at d is 39.5 fF against 39.1 fF before (buffer bench, tt and 27 C), and the gate resistor was removed, because with s inductive at 5.5 GHz the follower's input resistance is positive there and K stays near 10.

The follower's input conductance at d is now about +34 uS at 5.5 GHz, where it was -147 uS before (buffer bench, tt and 27 C), so d carries a little more loss. The gain from the port to d fell by 0.2 to 0.3 dB at the CI corners.

## Results on the earlier tank

Gain, S11 and gain to d come from `signoff sim signoff/scila.toml ac --corner C` (CI corners) and `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot`, NF from the noise bench run the same way, and K from the sparam bench. Gain and S11 are the worse of codes 0 and 31. The gain to d is referred to the port's available voltage at code 0. The buffer loss is v(out)/v(d) inside the ac bench's circuit at code 0.

| corner | gain (dB) | before (dB) | gain to d (dB) | buffer loss (dB) | before (dB) | NF (dB) | S11 (dB) | K min |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 16.48 | 15.10 | 17.36 | 2.20 | 3.92 | 3.19 | -16.08 | 10.45 |
| tt, -40 C | 16.39 | 15.05 | 17.25 | 2.11 | 3.80 | 2.58 | -16.57 | 10.35 |
| tt, 85 C | 15.98 | 14.54 | 16.81 | 2.30 | 4.09 | 3.84 | -15.13 | 10.78 |
| ss, -40 C | 14.96 | 13.36 | 16.50 | 2.11 | 4.03 | 2.85 | -15.98 | 11.36 |
| ss, 85 C | 14.44 | 12.67 | 15.98 | 2.40 | 4.48 | 4.22 | -15.75 | 11.91 |
| ff, -40 C | 16.86 | 15.66 | 17.61 | 2.09 | 3.65 | 2.46 | -13.27 | 9.63 |
| ff, 85 C | 16.14 | 14.85 | 16.95 | 2.22 | 3.86 | 3.71 | -11.93 | 10.09 |
| ss_bcs_hot, 85 C | 13.28 | 11.22 | 14.20 | 2.37 | | 4.50 | -9.99 | 11.25 |

NF was 3.32 dB at tt and 27 C before, 4.44 dB at ss and 85 C, and 4.77 dB at ss_bcs_hot and 85 C. K at ss_bcs_hot is 10.56 at -40 C.

The buffer's own intercept comes from `make buffer-ip3` (sf_buffer two-tone IIP3). Port-referred, it is 7.8 dBm or more at all five of its corners, and the least is at ss and -40 C. It was -2.4 dBm there, referred over the gain to d that the ac bench measured then.

The enabled current at tt and 85 C is 9.02 mA, against 8.63 mA before (`signoff sim signoff/scila.toml supply --corner tt --at temp=85`).

## Attempts

Each attempt below was measured with the ac and noise benches at ss and 85 C and at ss_bcs_hot and 85 C, and with the buffer bench of `make buffer-ip3` at tt and at ss and -40 C.

| attempt | change | gain ss_bcs_hot (dB) | NF ss 85 C (dB) | NF ss_bcs_hot (dB) | IIP3 at d, ss -40 C (dBm) |
|---|---|---|---|---|---|
| 1 | gate coupling, 48 um follower, 6 nH to vss, 2.5 nH series, 25 ohm gate resistor | 13.30 | 4.59 | 4.96 | 21.5 |
| 2 | as 1 with 1.5 nH series, 56 um follower, 43 kohm bias | 13.31 | 4.37 | 4.68 | 24.3 |
| 3 | as 2 without the gate resistor (kept) | 13.35 | 4.22 | 4.50 | 24.3 |

NF misses the 4.0 dB aimed for at ss and 85 C and at ss_bcs_hot and 85 C in every attempt. The limiting corner is ss_bcs_hot at 85 C. There the follower's channel noise is 9% of the output noise, the load resistor 3% and the buffer's two inductors 2%, against 36% from the source and 19% from Lg (noise bench contributions at code 0). Without those three NF would still be about 3.8 dB.

- The series inductor trades gain against NF. With 1.0, 1.5, 2.0 and 2.5 nH (and no inductor), NF at ss and 85 C was 4.34, 4.40, 4.49 and 4.59 dB (4.27 dB), and the gain 13.86, 14.14, 14.31 and 14.35 dB (13.07 dB), in attempt 1's circuit. At ss_bcs_hot 1.0 nH gives 12.63 dB, below the 13 dB aimed for.
- A 10 nH inductor to vss lowered the input conductance at d to about 40 uS, but the gain and NF moved by less than 0.05 dB.
- A 10 ohm gate resistor cost 0.07 dB of NF at ss_bcs_hot against none.

S11 at ss_bcs_hot and 85 C is -9.99 dB, short of -10 dB by 0.01 dB (-9.94 dB before). The buffer does not set it, and XCT at 15.6 um gave -10.04 dB with the output peak 5 MHz low.

## Limits of these runs

- The inductors XLS and XLO are lumped inductor_q10 models inside sf_buffer. Magic extracts no inductance, so the drawn buffer will carry them as lumped models beside the drawn devices, as the stage does with Ld.
- cap_cmim has no bottom-plate capacitance in the kit model. XCC's bottom plate belongs on d's side.
- The crossings other than ss_bcs_hot were not rerun.
