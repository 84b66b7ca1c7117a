# Planted fault: tank capacitor at twice its value

tests/faults/tank_cap.patch types the tank capacitor XCT in lna_stage at twice its width, so at twice its value, and the faults check of `signoff run signoff/scila.toml` expects the gain row to fail. The tank then resonates well below 5.5 GHz. On a patched copy, `signoff sim signoff/scila.toml ac --corner tt` read 6.58 dB at 85 C and 7.12 dB at -40 C, against the 12 dB row.

The model takes its parameters from the same blocks, so it follows the fault rather than hiding it. On a patched copy of the tree, `signoff sim signoff/scila.toml model --corner tt` gave:

| figure | -40 C, clean | -40 C, fault | 85 C, clean | 85 C, fault |
|---|---:|---:|---:|---:|
| impedance at d, code 16 (zd_ohm) | 205.9 ohm | 80.4 ohm | 211.0 ohm | 81.0 ohm |
| short-circuit transadmittance (ysc_ms) | 44.62 mS | 44.62 mS | 43.55 mS | 43.55 mS |
| chain gain, code 16 | 15.46 dB | 7.29 dB | 15.17 dB | 6.86 dB |
| gain_error_db | 0.0015 dB | 0.0021 dB | 0.0065 dB | 0.0028 dB |

Only the impedance at d moves, by a factor of about 2.6, and the model's gain still agrees with the chain within 0.003 dB, so the model_gain row passes under the fault while the gain row fails. The clean figures are from `signoff sim signoff/scila.toml model --corner tt,ss,ff` on the tree without the patch.
