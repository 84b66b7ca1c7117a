# gm3 by finite differences

The trim search takes the third derivative of the cascode current from five operating points 5 mV apart.

## Failure
In the first trim runs the weighted net gm3 came out in steps of 0.04 A/V^3. The currents were written with ngspice's `echo`, which keeps six digits, and the operating points were solved to `reltol=1e-4`. The third-order part of the current over 5 mV is near 1e-8 A against 3 mA, so both the printout and the solver tolerance were above it.

## Fix
The currents are printed with ten digits and read from the log, and the gm3 decks solve with `reltol=1e-7`, `abstol=1e-14` and `vntol=1e-10` (1e-9 stopped the operating point in the ESD diodes). The two-tone decks keep `reltol=1e-4`.

A second fault in the same decks was that vectors made before an `op` were gone after it, because each analysis opens a new plot. The operating-point voltages are now kept as ngspice variables (`set vb0 = $&vb0`).
