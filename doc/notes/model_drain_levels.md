# Model bench: the levels of d in the drain sweep

The model bench repeats MA's gate sweep with d forced one step below, at and one step above its operating level, and takes MA's mixed third differences from the three rows.

## Failure
The first version stored the three levels in ngspice vectors named vd0, vd1 and vd2, while vd0 already held the operating level. The first assignment overwrote it, so the rows were taken at 5 mV below, 5 mV below again and at the operating level. The second difference in d then read a first difference, and d3I/dvg dvd^2 came out at 0.096 A/V^3 at code 16 (tt, 27 C), 40% of MA's gm3. The DC part of a3 at code 16 rose to 2043 1/V^2.

## Fix
The levels are named drain0 to drain2. After the fix d3I/dvg dvd^2 is below 2e-4 A/V^3 at every code, and d3I/dvg^2 dvd (0.0094 A/V^3 at code 16) agrees with an earlier scratch sweep on a 5 x 5 grid.
