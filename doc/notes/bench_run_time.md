# Run time of the transient benches

The top bench held a 50 ps step limit over its whole 4.02 us run. Its tone is gated on only around the two readings, and inside those windows truncation error already held the step near 3.5 ps (8.7 ps at most), so the limit acted only between them. It cost about 79,000 of the run's 117,000 time points with the tone off.

We raised the limit to 1 ns. The gate's corners are breakpoints, so each window still starts from a short step, and the step inside the windows is set by truncation error as before. Each window now closes with its reading (tone on from 1.96 to 2.0 us and from 3.96 to 4.0 us, run to 4.001 us), because the 20 ns of tone after a reading bear on nothing. The bench's gates, its readings and its post-processing are unchanged.

## Known-tone comparison

Both decks were run at tt and 27 C and at ss and -40 C with `/usr/bin/time signoff sim signoff/scila.toml top --corner C --at temp=T -j 1 --out DIR`, the old deck being benches/top.sp of commit c287ba5 in a copy of the tree. The gains are the bench's own readings (tone_gain_db of measure/wake.py on each run's top.txt, 2 mV at 5.5 GHz, 20 ns windows ending 1 us and 3 us after en) to four decimals.

| corner | deck | time points | CPU | gain at 1 us | gain at 3 us | wake_error_db | ma_settle_lsb |
|---|---|---:|---:|---:|---:|---:|---:|
| tt, 27 C | 50 ps limit | 116,894 | 369 s | 15.4060 dB | 15.4057 dB | 0.0002 | 0.0021 |
| tt, 27 C | 1 ns limit | 31,190 | 141 s | 15.4057 dB | 15.4058 dB | 0.0001 | 0.0021 |
| ss, -40 C | 50 ps limit | 116,773 | 460 s | 13.2921 dB | 13.2942 dB | 0.0021 | 0.1364 |
| ss, -40 C | 1 ns limit | 31,109 | 137 s | 13.2922 dB | 13.2942 dB | 0.0020 | 0.1364 |

No reading moves by more than 0.0003 dB, against 0.01 dB allowed. ready_us is 0.9104 us in both decks at tt and 0.9104 and 0.9105 us at ss.

## Supply and iip3 benches

Neither bench changed, because no saving we tried kept its figures.

- The supply bench took 314 s at tt and 27 C (12,068 time points, most of them at the clock edges of the routed sequencer, which runs as kit standard-cell transistors through the whole 2.15 us). The same deck with the KLU solver took 342 s and gave the same figures (ipd_ua 1.1802 against 1.1803, idd_ma 7.5413). A 5 ns step limit in place of the 1 ns that the print step sets took 449 s. Without trtol=1 the run took 262 s (ipd_ua 1.1809), but that option is there against a stall at the clock edges at ss and -40 C, and 52 s a run was not worth losing it.
- The iip3 bench took 160 s at tt and 27 C, nearly all of it in its two-tone transients (88 s for one 23 ns run at 1 ps, against 3 s for each gm3 sweep and 2.5 s for the weighting). We reran the bench's own two-tone deck at code 5 with longer steps. At 2 ps with the gear method the IIP3 read 0.58 dBm at rf_out and 4.13 dBm at d, against 0.50 and 4.02 dBm at 1 ps, and at 2 ps with the trapezoidal method 0.64 and 4.02 dBm. The rf_out figure moved by more than the 0.05 dB allowed in both cases, so the 1 ps step stays. The gear method's maximum order (3 or 4 in place of 2) changed nothing at 2 ps.

Note that the 1 ps step is not converged to 0.05 dB either. The same deck at 0.5 ps with the gear method (152 s) read 0.61 dBm at rf_out and 3.94 dBm at d. At d the figure falls by about 0.1 dB with each halving of the step (4.13, 4.02 and 3.94 dBm at 2, 1 and 0.5 ps), and at rf_out it moves both ways (0.58, 0.50 and 0.61 dBm). Resampling the waves on 4096 to 65536 points moved none of these by more than 0.004 dB, so the spread is the simulation's and not the FFT's. The iip3 row has about 5 dB of margin, so the spread decides no verdict, but two-tone figures from decks with different steps should not be compared to better than about 0.1 dB.

## CI after the change

`.ci/run` on a clean clone of c64e282 (the present tank and buffer) took 838 s on 8 otherwise idle cores, with 732 s in the spec check of signoff/scila.toml, against the 19 minutes estimated above and the 16 aimed for.
