# Datasheet plots

## Top bench at one temperature

### Failure
`signoff sim signoff/scila.toml top --corner tt` ran the top bench three times in turn (tt at -40, 85 and 27 C), because the wake and function rows ask for -40 and 85 C and function_tt for the corner's own 27 C. That is about 18 minutes on one core for a plot that reads one run.

### Fix
`make plots` runs `signoff sim signoff/scila.toml top --corner tt --at temp=27 -j 1 --out build/plots/top`, which runs once and writes its folder as spec/top/tt_temp_27.0. doc/plots.py looks for exactly one top.txt under the --out folder, so a folder with several temperatures is refused instead of read at random.

## Sweep noise in one deck

The sweep deck runs .ac and .noise one after the other for each code, so the noise contributions are read from the plots noise1 and noise3 by name (`setplot`). With `pts_per_summary` set to 1 the source resistor's share (onoise_rs) is kept at every frequency, and NF is the total over that share as in measure/nf.py. At 5.5 GHz the sweep gives 3.318 dB at code 0, the same as the noise bench's nf_stretch figure at tt and 27 C (3.3181 dB).

## Both modes in the sweep deck

The sweep deck now runs both modes. After the high-gain runs at codes 0 and 31 it raises low_gain and runs .ac at code 31 and then at code 0, into sweep_ac_low_gain_code31.txt and sweep_ac_low_gain_code0.txt. No noise is run in low gain, because the plot of both modes shows gain and S11 alone. `doc/plots.py modes` draws doc/plot_modes.png from these files and the high-gain ones, and prints the step at 5.5 GHz at each code on the gain axis.

In the first run ngspice named the two low-gain plots ac4 and ac5, not ac3 and ac4, so `vecmax(ac3.gain)` failed. The deck now keeps the code-31 peak in a variable (`set`) and reads the code-0 peak from the current plot, so no figure depends on the numbering of the plots.

`signoff sim benches/plots.toml sweep --corner tt -j 1 --out build/records/sweep --schematic` was run on lna_core's schematic. The peaks were 17.07 and 17.33 dB in high gain and 11.19 and 11.27 dB in low gain (codes 0 and 31). The plot gave a step of 4.82 dB at code 0 and 5.15 dB at code 31 at 5.5 GHz, and the ac bench on the same netlist at tt and 27 C printed low_gain_step_db = 4.8196, the code-0 step.

## Titles from the run

The sweep and modes plots take the corner, supply and temperature of their titles from the deck's title line (`* run at tt, 1.2 V, 27 C`) and say extracted core only where the run's cells.spice carries the mark "extracted by Magic". A run with `--schematic` is therefore titled schematic core, and a folder without either file stops the plot.

## Low gain in the IIP3 record

The low-gain code table of doc/results/iip3_sweep.md heads its columns `CORNER TEMP C VDD V, low gain, d` and `..., low gain, rf_out`, and marks the fused code with (fused) where the high-gain tables mark the held code with (held). doc/plots.py reads both kinds, refuses a held mark in a low-gain column and a fused mark in a high-gain one, and draws the macro's low-gain sweep dash-dotted with a square at the fused code. The front end's low-gain sweep stays in the record and is not drawn, to keep the panels readable.
