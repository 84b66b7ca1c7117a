# Model bench: MA's sweep edge

The model bench takes MA's gm3 at every code from one DC sweep of its forced gate, 5 mV a step, across the gate levels of all 32 codes. A code's gm3 is interpolated between the third differences centred on the grid points around its level.

## Failure
The first sweep started two steps below code 0's level, so the first grid point with two neighbours on each side sat exactly on that level. ngspice rounded the sweep values, and the bench stopped at tt and 27 C with "MA's level at code 0 (0.2989 V) lies outside the sweep", 0.2 nV outside.

## Fix
The sweep starts two and a half steps below the lowest level and ends three steps above the highest, so every level lies inside the grid's inner points with half a step to spare.
