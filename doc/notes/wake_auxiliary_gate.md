# MA's gate after wake-up

ready rises 0.91 us after en, and it promises that the trim is settled as well as the gain.

## Failure
At ss and -40 C MA carried 7.48 uA when ready rose against 6.34 uA settled, 3.2 trim steps off, while the gain 1 us after en was within 0.02 dB of its final value (`signoff run signoff/scila.toml`, top bench, ma_settle row). When bias_en rises, g climbs from vss to M1's gate voltage, and Cc carries most of that step onto ga. MA then ran at 314 uA 0.3 us after en, and Ra (100 kohm of rhigh, higher still at ss and -40 C) drained the step with a time constant near 80 ns while g itself was still rising through Rg.

## Fix
Ra is 20 kohm, the same as Rg. The top bench reads MA's current, averaged over 20 ns, when ready rises and once settled, and the ma_settle row of signoff/scila.toml holds the difference to one trim step. At ss it is now 0.14 steps at -40 C and 0.01 at 85 C (`signoff sim signoff/scila.toml top --corner ss`). Ra's noise reaches MA's gate through the divider with Cc (about 60 ohm at 5.5 GHz), so the change does not show in the noise figure.
