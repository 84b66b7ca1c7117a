# Constant-gm bias reference

bias_cgm is a beta multiplier with a 4:1 NMOS pair, an rppd source resistor of 10.7 um by 1 um and a PMOS mirror of 8 um by 1 um fingers at 10 uA each. Each core branch carries 40 uA. The output mirrors take 19 fingers into vb, and five diode fingers in series sink 1/20 of a branch out of idac. The buffer reference ibuf is the sum of five constant-gm fingers and the output of a threshold reference (see below), so that it stays within about 20% over temperature at each corner.

| output | tt, 1.2 V, 27 C | tt, -40 C | tt, 85 C | ss, 1.08 V, -40 C | ff, 1.32 V, 85 C |
|---|---|---|---|---|---|
| vb (uA) | 184 | 130 | 223 | 99 | 303 |
| ibuf (uA) | 127 | 119 | 138 | 111 | 155 |
| idac (uA) | 2.01 | 1.38 | 2.72 | 1.04 | 3.41 |
| reference's own supply current (uA) | 119 | 93 | 149 | 79 | 179 |

These are operating points of the deck of `make buffer-ip3`, where bias_cgm is loaded by a diode of MB's size at vb, by the DAC's four-unit reference diode at idac and by sf_buffer at ibuf, each corner with its own passives. The reference's own current includes the threshold reference.

## Cascode of the wide device
The plain beta multiplier moved its current by 12% from 1.08 to 1.32 V at tt (180 to 204 uA at vb). The drain of the wide NMOS follows vdd less one PMOS gate-source voltage, and the lv NMOS has a gds/Id near 0.4/V at this bias. Doubling the NMOS and PMOS lengths only brought this down to 11%. A cascode (XNC) now holds that drain, biased from a 10 uA diode of 1 um by 5 um. The diode leaves the wide device 0.10 V at ss and -40 C and the cascode 0.14 V at 1.08 V and 85 C. Both are the tightest points, so this diode must not be resized alone.

## Threshold reference for the buffer
The constant-gm current rises by a third from 27 to 85 C and falls to 0.55 of its tt value at ss and -40 C. A buffer sink fed from it alone was starved cold and took too much of the supply row hot (sf_buffer linearity). ibuf therefore takes most of its current from a current set by a threshold over a resistor, which falls with temperature and rises at ss.

- XV1 carries 2.8 uA at tt from XV0, a quarter of a constant-gm finger, so its gate vx sits near a threshold (0.23 to 0.33 V over the corners).
- XVR (rppd, 68 squares) turns vx into 16 uA at tt, which XV2 supplies.
- The loop XV1, XV3, XVD, XV2 is three stages with negative feedback. XVC (about 0.5 pF) on vy sets its dominant pole, and XVZ (about 16 kohm of rppd in series with it) adds a zero near 20 MHz ahead of the poles at vx and pg. With XVC alone the phase margin was 19 to 30 degrees. With XVZ it is 62 to 73 degrees over the corners (bias loop stability, from `signoff sim signoff/scila.toml bias_loop --corner tt,ss,ff`). The en-step overshoot of ibuf was measured only before XVZ was added (12% at ss and -40 C, 20% at tt and 85 C) and has not been measured again. The startup bench's ratios stayed within 0.974 to 1.000 after the change.
- XV0's current pulls vy up from the zero-current state, so the loop starts whenever the beta multiplier runs and needs no start-up of its own. The startup bench reads ibuf as one of its three feeds.
- With en low, XD7 holds pg at vdd and XD8 holds vy at vss.

XV4 mirrors ten of XVD's current units into ibuf, 76 uA at tt beside the 51 uA of XPF. The mix of five constant-gm fingers and this output was chosen on the buffer's IIP3 at ss and on the supply row at tt and 85 C (sf_buffer linearity, Current design).

## Start-up
XS1 pulls the PMOS gates (np) to vss while the NMOS diode (nb) is off. XS2 senses nb and pulls the start-up gate (ns) low against a 0.3 uA pull-up (XS3). While running, ns stays below 3 mV at every corner.

Two faults were met here.
- With XS2 at 2 um by 0.13 um and a 1 uA pull-up, ns sat at 0.45 V at ss and -40 C, only 50 mV below the point where XS1 conducts. XS2 became 4 um by 0.5 um and the pull-up 0.5 um by 20 um.
- XS1 first ran from np into nb. With the stronger sense the start settled at nb = 0.28 V and ns = 0.65 V, where XS1 carries too little to discharge the mirror gates, and the bias was still off 0.6 us after en (startup bench at tt, current_ratio 1e-7). XS1 now runs from np to vss, so the PMOS mirror carries the start-up current into nb.

With XS1's gate tied to its source (the planted fault startup_gate), the startup bench reads current ratios of 9e-8 to 3e-5 at all six runs (`signoff sim signoff/scila.toml startup -j 1 --corner tt,ss,ff` on a copy of the project with the patch applied). The en step fails at every run. The supply ramp alone starts the bias at tt and ff at 85 C.

## Power-down
With en low, XD1 and XD6 pull np and idac to vdd, and XD2 to XD5 pull nb, the cascode bias, vb and ibuf to vss. XD7 and XD8 hold the threshold reference off. The pull-up of ns is off and XS4 holds ns low. Before the threshold reference was added, the reference drew 0.10 uA at ff, 1.32 V and 85 C (transient, en low for 2 us), the DAC section of lna_core 9 nA more, and the rest of lna_core, whose leakage reaches vdd through Ld, 0.26 uA. With it, the whole macro draws 2.49 uA there, of which 1.58 uA is the sequencer (`signoff sim signoff/scila.toml supply --corner ff --at temp=85`). The reference's own share was not measured alone.

## Settling
At ss and -40 C vb and idac are within 1% of their final values 150 ns after en, and ibuf within 1% after 0.3 us, because the threshold reference charges XVC from XV0's small current first. M1's current lags behind vb through Rg and the gate capacitance (a time constant near 110 ns at ss and -40 C). It is still 2.7% short 0.6 us after en.

## Startup bench
The startup bench is a command bench (benches/startup.py) around two decks that share the circuit of benches/startup_rig.spice. The first holds the supply ramp with en high and the en step after 2 us powered down. The second, benches/startup_forced.sp, is the reference. There the bench holds the start-up gate ns at vss, so XS1 never conducts, and sets every node of the bias, the stage and the buffer near its running value. Its operating point then converges by plain Newton iteration in 18 to 27 iterations at every corner and temperature. The bench fails if the forced run's log holds any note of gmin, source or transient stepping, and prints the iteration count in its own log.

When the three cases shared one deck, the forced copy reached its state through the same fallback as the whole circuit (dynamic gmin stepping at every corner on the earlier netlist), so its start-up path could act on the reference as well. A forced deck of its own with the four nodesets of the shared deck, and again with twelve nodesets on the bias, M1's gate and the buffer, still fell back to dynamic gmin stepping at most corners (five of six runs in the second case), because the remaining nodes started from zero. Nodesets on the supply, stage and buffer nodes fixed this.

`signoff sim signoff/scila.toml startup -j 2 --corner tt,ss,ff` gives current ratios from 0.974 (ss, -40 C, en step) to 1.000. `signoff run signoff/scila.toml --only faults -j 2` passes, with the startup row failing at all six runs under startup_gate.
