# Noise source at 290 K

The noise figure is defined with the source at 290 K, while the benches run at -40, 27 and 85 C.

## Failure
A 50 ohm resistor given `temp=16.85` made 317 K of noise in ngspice-45, not 290 K. The instance temperature was added to the circuit temperature, as `dtemp` is (a bare resistor deck at 27 C, with `temp=-100`, gave 200 K).

## Fix
The deck reads the circuit temperature from the resistor (`@rs[temp]`) after an operating point and sets `dtemp = 16.85 - temp` with `alter`. The bare-resistor case in tests/test_nf.py checks 4kTR at 290 K within 0.1% at 85 C, and a matched series resistor at 3.01 dB.
