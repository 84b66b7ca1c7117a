# MA while powered down

With en low the DAC units are off, but va has no pull-down. MR holds va at the level that the units' leakage sets, and ga follows it through Ra. MA is 32 um wide with its drain on d at the full supply, so it conducts by that gate voltage. We measured its share of the powered-down row at ff and 85 C, where the row is judged.

The extracted core's devices are renumbered finger by finger, so MA can't be probed there by name. We used two runs of the supply bench's deck on each core, at `--corner ff --at temp=85 -j 1`, from a copy of the tree:

- the deck as committed, with `v(xdut.xstage.ga)` averaged over the bench's own powered-down window (0.2 to 0.7 us), and on the schematic core (`--schematic`) with MA's drain current `@n.xdut.xstage.xcore.xma.nsg13_lv_nmos[ids]` averaged over the same window;
- the deck with ga forced to vss by one added line, `vforce_ga xdut.xstage.ga vss dc 0`.

| core | ga at rest | ipd_ua | of which the sequencer | ipd_ua with ga at vss | MA by name |
|---|---:|---:|---:|---:|---:|
| extracted (as in CI) | 72.5 mV | 2.649 uA | 1.740 uA | 2.324 uA | |
| schematic | 51.9 mV | 2.489 uA | 1.740 uA | 2.324 uA | 0.232 uA |

With ga at vss both cores draw the same current, so the difference between them is MA's gate. On the extracted core va and ga rest 20 mV higher than on the schematic, and MA's gate costs 0.33 uA (12% of the row's figure). On the schematic the same difference is 0.17 uA against MA's own 0.23 uA read by name, which leaves about 0.07 uA for MA with its gate at vss. MA therefore draws about 0.39 uA of the 2.65 uA on the extracted core, about 15%. The sequencer draws two thirds, and the row's 5 uA is met with 2.35 uA to spare.

Pulling va to vss with en low would save about 0.33 uA at ff and 85 C. The circuit is unchanged, since the row holds without it.
