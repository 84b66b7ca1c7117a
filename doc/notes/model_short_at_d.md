# Model bench: the short at d in transients

The model bench holds d at AC ground for y_sc with a 1 F capacitor from d to a 0 V source, behind a resistor that the control script switches between 1 uohm and 1e15 ohm. It passes no DC, so the ac runs keep the chain's operating point.

## Failure
The first bench put the capacitor into every deck. With it present, even switched off, the bias settling transient stopped at 20 ps with "Timestep too small" (trouble with node xdut.s) and the two-tone transient at 0.03 ps (trouble with vground#branch), at tt and 27 C. The 1 F capacitor in series with 1e15 ohm has a time constant of 1e15 s, and the integration could not handle it beside picofarad nodes.

## Fix
Only the ac deck of the block figures carries the capacitor. The DC sweeps, the settling and the two-tone transients use the iip3 bench's chain as it is.
