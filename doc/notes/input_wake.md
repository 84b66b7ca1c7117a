# M1's gate at wake-up with a larger input capacitor

The main gate g takes its bias from vb through Rg, and Cb, Cex and Cc hang on g, so Rg times their sum sets how fast M1's current comes up after en.

## Failure
The tank and input work (note "RF stage margins") raised Cb from 2 pF to 3.8 pF, to take 0.2 nH off Lg, and Rg from about 22 to about 43 kohm of rhigh, for 0.06 dB of NF at ss and 85 C. The startup row then failed: 0.55 us after en the main current was 63% of its forced value at tt and -40 C (`signoff sim signoff/scila.toml startup --corner tt`), and the top bench's ma_settle row read 2.18 trim steps at tt and -40 C against at most 1 (`signoff sim signoff/scila.toml top --corner tt`). With Rg back at 22 kohm and Cb still 3.8 pF the ratio was 0.95 at tt and 0.82 at ss and -40 C. A probe of that run's deck at ss and -40 C showed vb within 15 mV of its final level 0.2 us after en, while g rose with a time constant near 0.17 us (0.59 V 0.2 us after en, 0.81 V at 0.4 us, 0.89 V at 0.6 us). rhigh's temperature coefficient (-2300 ppm/K in the kit's model) makes Rg about 15% larger at -40 C.

## Fix
Cb is 2 pF and Rg 22 kohm again, and Lg went from 5.92 to 6.08 nH to put the S11 minimum back at 5.5 GHz at tt and 27 C (gain peak and S11 minimum both at 5.505 GHz, scratch sweep of the ac bench's deck from 4.5 to 6.5 GHz). The start-up ratio is now 0.976 at ss and -40 C and 0.997 at tt and -40 C, and ma_settle 0.14 steps at ss and -40 C (`signoff sim signoff/scila.toml startup --corner ss`, `... top --corner ss`). The price is NF: the worst NF over the CI corners and crossings went from 3.83 to 3.94 dB (ss with bcs passives, 85 C), inside the 4.0 dB aimed for.
