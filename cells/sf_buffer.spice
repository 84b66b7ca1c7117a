* Source follower into the mixer load, with AC-coupled gate, inductor to vss and series-inductor output coupling
.subckt sf_buffer in out ib vdd vss

* GATE COUPLING
* The gate is AC-coupled and biased from a replica, so s sits near vss on Ls and no current
* sink needs headroom under it. A MOS sink under s was in triode at ss, 1.08 V and -40 C.
* 1 pF is 29 ohm at 5.5 GHz, in series with the follower's input.
* The gate needs no series resistor, because s is inductive at 5.5 GHz and the follower's input
* resistance is positive there. K stays near 10 without it, and 25 ohm cost 0.18 dB of NF at ss
* with bcs passives and 85 C.
XCC in g cap_cmim w=26u l=26u
* about 43 kohm with 1 pF settles in 43 ns. At half the length the bias path loaded d with 20 uS more.
XRB ib g vss rhigh w=0.5u l=14.6u

* FOLLOWER
* The drain is on vdd, so the follower has 1 V across it at every corner.
* Four 14 um fingers hold the capacitance at d near 39.5 fF, as before the gate coupling.
* The output s is on the inner diffusions, the ones with the smaller junction.
XMF vdd g s vss sg13_lv_nmos w=56u l=0.13u ng=4 ad=10.64p as=14.84p pd=57.52u ps=86.12u

* DC PATH AND BIAS
* 6 nH carries the follower's current to vss through 21 ohm of series loss, and is 207 ohm at
* 5.5 GHz beside the output branch
XLS s vss inductor_q10 l=6n
* replica diode, 1:17 in width; the follower's higher drain voltage makes it about 1:28 in current
XMD ib ib rep vss sg13_lv_nmos w=3.27u l=0.13u ng=1 ad=1.11p as=1.11p pd=7.22u ps=7.22u
* about 680 ohm degenerates the replica, so its gate follows ib less steeply than a bare diode
XRR rep vss vss rppd w=2u l=5u

* OUTPUT COUPLING
* 1.5 nH cancels part of the load's reactance (200 ohm parallel 150 fF is 96 - j100 ohm in
* series), so the load's voltage rises about 1.5 dB over Co alone. A larger one adds gain, but
* it also raises the impedance behind the load, and the load's own noise then costs more NF
* than the gain gives back (2.5 nH: NF 4.59 dB at ss and 85 C against 4.40 dB).
XLO s so inductor_q10 l=1.5n
* 2 pF, 14 ohm at 5.5 GHz, blocks the 75 mV on s from the mixer
XCO so out cap_cmim w=36.5u l=36.5u

.ends sf_buffer
