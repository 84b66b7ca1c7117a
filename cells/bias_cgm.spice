* Constant-gm bias: main, buffer and DAC references with start-up and power-down
.subckt bias_cgm en vb ibuf idac vdd vss

* ENABLE INVERTER
XIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BETA MULTIPLIER
* 40 uA a branch, wide device four times the diode
XN1 nb nb vss vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.68p as=1.02p pd=1.36u ps=6.04u
XN2 nx nb nr vss sg13_lv_nmos w=16u l=1u ng=16 ad=2.72p as=3.06p pd=5.44u ps=10.1u
* rppd, because rhigh's tempco would add 30% at 85 C
XR nr vss vss rppd w=1u l=10.7u
* 8 um fingers of 10 uA each, saturated from 0.15 V
XP1 nb np vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=5.44p as=8.16p pd=1.36u ps=34u
XP2 np np vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=5.44p as=8.16p pd=1.36u ps=34u

* CASCODE OF THE WIDE DEVICE
* The lv NMOS output conductance alone moves the current 12% over the supply range.
* The 10 uA diode holds nx near 0.25 V above nr, and leaves the cascode 0.13 V at 1.08 V and 85 C.
XNC np nc nx vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.36p as=2.04p pd=1.36u ps=10u
XPV nc np vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XNV nc nc vss vss sg13_lv_nmos w=1u l=5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OUTPUT MIRRORS
* 19 fingers give 190 uA into vb
* The buffer takes five fingers (50 uA) of the constant-gm current, and 76 uA from the
* threshold reference below, so its current varies less over temperature.
XPB vb np vdd vdd sg13_lv_pmos w=152u l=1u ng=19 ad=27.2p as=27.2p pd=22.8u ps=22.8u
XPF ibuf np vdd vdd sg13_lv_pmos w=40u l=1u ng=5 ad=8.8p as=8.8p pd=50.2u ps=50.2u
* five diode fingers in series sink 1/20 of the branch, 2 uA
XND0 idac nb sd1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND1 sd1 nb sd2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND2 sd2 nb sd3 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND3 sd3 nb sd4 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND4 sd4 nb vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* THRESHOLD REFERENCE FOR THE BUFFER
* The current in XVR is the gate voltage of XV1 at 2.8 uA over rppd, 16 uA at tt. It falls with
* temperature and rises at ss, where the constant-gm current does the opposite.
* XV0's constant-gm current pulls vy up from the zero-current state, so the loop needs no start-up of its own.
XV0 vy np vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XV1 vy vx vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XV3 pg vy vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XVD pg pg vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XV2 vx pg vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XVR vx vss vss rppd w=0.5u l=34u
* about 0.5 pF sets the dominant pole of the three-stage loop on vy
* About 16 kohm in series puts a zero near 20 MHz, ahead of the poles at vx and pg. The
* margin was near 20 degrees with the capacitor alone, and a larger one slowed ibuf at start-up.
XVZ vy vz vss rppd w=0.5u l=30u
XVC vz vss cap_cmim w=18u l=18u
* ten units of XVD's current into ibuf
XV4 ibuf pg vdd vdd sg13_lv_pmos w=80u l=1u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u

* START-UP
* XS1 pulls the PMOS gates low while nb is low, and XS2 turns it off once the diode conducts
XS1 np ns vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2 ns nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* The pull-up is weak (0.3 uA), so XS2 holds ns within a few mV of vss at ss and -40 C.
XS3 ns enb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4 ns enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* POWER DOWN
XD1 np en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD2 nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD3 nc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD4 vb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD5 ibuf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD6 idac en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD7 pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD8 vy enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends bias_cgm
