# Datasheet plots

## Top bench at one temperature

### Failure
`signoff sim signoff/scila.toml top --corner tt` ran the top bench three times in turn (tt at -40, 85 and 27 C), because the wake and function rows ask for -40 and 85 C and function_tt for the corner's own 27 C. That is about 18 minutes on one core for a plot that reads one run.

### Fix
`make plots` runs `signoff sim signoff/scila.toml top --corner tt --at temp=27 -j 1 --out build/plots/top`, which runs once and writes its folder as spec/top/tt_temp_27.0. doc/plots.py looks for exactly one top.txt under the --out folder, so a folder with several temperatures is refused instead of read at random.

## Sweep noise in one deck

The sweep deck runs .ac and .noise one after the other for each code, so the noise contributions are read from the plots noise1 and noise3 by name (`setplot`). With `pts_per_summary` set to 1 the source resistor's share (onoise_rs) is kept at every frequency, and NF is the total over that share as in measure/nf.py. At 5.5 GHz the sweep gives 3.318 dB at code 0, the same as the noise bench's nf_stretch figure at tt and 27 C (3.3181 dB).
