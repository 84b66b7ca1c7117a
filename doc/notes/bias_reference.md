# Constant-gm bias reference

bias_cgm is a beta multiplier with a 4:1 NMOS pair, an rppd source resistor of 10.7 um by 1 um and a PMOS mirror of 8 um by 1 um fingers at 10 uA each. Each core branch carries 40 uA. The output mirrors take 19 fingers into vb, 10 fingers into ibuf, and five diode fingers in series sink 1/20 of a branch out of idac.

| output | tt, 1.2 V, 27 C | tt, -40 C | tt, 85 C | ss, 1.08 V, -40 C | ff, 1.32 V, 85 C |
|---|---|---|---|---|---|
| vb (uA) | 191 | 133 | 256 | 103 | 319 |
| ibuf (uA) | 102 | 71 | 137 | 55 | 169 |
| idac (uA) | 2.01 | 1.38 | 2.72 | 1.04 | 3.41 |
| reference's own supply current (uA) | 96 | 68 | 127 | 52 | 156 |

These are DC operating points of bias_cgm alone, loaded by a diode of MB's size at vb and at ibuf and by the DAC's four-unit reference diode at idac. At tt and 27 C the vb current moves from 185 to 197 uA over 1.08 to 1.32 V.

## Cascode of the wide device
The plain beta multiplier moved its current by 12% from 1.08 to 1.32 V at tt (180 to 204 uA at vb). The drain of the wide NMOS follows vdd less one PMOS gate-source voltage, and the lv NMOS has a gds/Id near 0.4/V at this bias. Doubling the NMOS and PMOS lengths only brought this down to 11%. A cascode (XNC) now holds that drain, biased from a 10 uA diode of 1 um by 5 um. The diode leaves the wide device 0.10 V at ss and -40 C and the cascode 0.14 V at 1.08 V and 85 C. Both are the tightest points, so this diode must not be resized alone.

## Start-up
XS1 pulls the PMOS gates (np) to vss while the NMOS diode (nb) is off. XS2 senses nb and pulls the start-up gate (ns) low against a 0.3 uA pull-up (XS3). While running, ns stays below 3 mV at every corner.

Two faults were met here.
- With XS2 at 2 um by 0.13 um and a 1 uA pull-up, ns sat at 0.45 V at ss and -40 C, only 50 mV below the point where XS1 conducts. XS2 became 4 um by 0.5 um and the pull-up 0.5 um by 20 um.
- XS1 first ran from np into nb. With the stronger sense the start settled at nb = 0.28 V and ns = 0.65 V, where XS1 carries too little to discharge the mirror gates, and the bias was still off 0.6 us after en (startup bench at tt, current_ratio 1e-7). XS1 now runs from np to vss, so the PMOS mirror carries the start-up current into nb.

With XS1's gate tied to its source, the startup bench reads a current ratio below 1e-4 in both cases at ss, so the planted fault is caught.

## Power-down
With en low, XD1 and XD6 pull np and idac to vdd, and XD2 to XD5 pull nb, the cascode bias, vb and ibuf to vss. The pull-up of ns is off and XS4 holds ns low. The reference draws 0.10 uA at ff, 1.32 V and 85 C (transient, en low for 2 us). The DAC section of lna_core draws 9 nA more, and the rest of lna_core, whose leakage reaches vdd through Ld, draws 0.26 uA.

## Settling
At ss and -40 C the reference's outputs are within 1% of their final values 150 ns after en. M1's current lags behind vb through Rg and the gate capacitance (a time constant near 110 ns at ss and -40 C). It is still 2.7% short 0.6 us after en.

## Open
The startup deck holds the ramp, the enable step and the forced run in one circuit, and its first operating point converges only through ngspice's transient fallback (dynamic gmin, true gmin and source stepping all fail; run log of `signoff run signoff/scila.toml`, startup at tt and -40 C). The forced run's state then comes from that fallback with the nodesets as starting values, not from a plain operating point. Its currents agree with the other two cases within 3%, but the forced run should move to a deck of its own whose operating point converges directly.

The ibuf column above is for the first cut's ten fingers. XPF now has twelve, so ibuf is about 120 uA at tt and 27 C and the other ibuf figures scale by 1.2 (doc/notes/rf_slow_corner.md).
