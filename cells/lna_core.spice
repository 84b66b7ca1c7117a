* LNA core: main and cascode devices, gm3 auxiliary, replicas, trim DAC
.subckt lna_core d g s sa ga ga_hold vcas vcas_b vcas_c vb va idac low_gain t0 t1 t2 t3 t4 vdd vss

* MAIN DEVICE, TWO HALVES
* 20 um in all runs near 190 uA/um at 3.8 mA, four times the gm3 zero-crossing density,
* which also keeps M1's own gm3 small enough for MA to cancel in weak inversion
XM1A x g s vss sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.9p as=2.28p pd=13u ps=16.1u
XM1B x g s vss sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.9p as=2.28p pd=13u ps=16.1u

* CASCODE, TWO HALVES AND THE LOW-GAIN HALF
* 120 um lifts x to about 0.5 V, so M1 keeps its drain clear of triode under the swing at x
XM2A d vcas x vss sg13_lv_nmos w=60u l=0.13u ng=30 ad=12p as=12p pd=76u ps=76u
XM2B d vcas_b x vss sg13_lv_nmos w=60u l=0.13u ng=30 ad=12p as=12p pd=76u ps=76u
* 22 um, not M2B's 60 um, because M2A's drain swings with the tank and its source takes less
* signal than M2C's, whose drain is quiet. The step is 5.6 to 6.5 dB over the corners.
XM2C vdd vcas_c x vss sg13_lv_nmos w=22u l=0.13u ng=11 ad=4.4p as=4.4p pd=28.6u ps=28.6u

* CASCODE GATE SWITCHES
* Each switched gate has its own bypass capacitor in lna_stage, so these only set its DC level.
* 1 um long pull-ups limit the current that a gate turning on draws from vcas, which also holds M2A's gate.
XLI low_gain_b low_gain vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLP low_gain_b low_gain vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSBP vcas_b low_gain vcas vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSBN vcas_b low_gain vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSCP vcas_c low_gain_b vcas vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSCN vcas_c low_gain_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* GA LOAD IN LOW GAIN
* MA's gate-drain capacitance sees half the swing at d in low gain, so a MIM in lna_stage is switched
* from ga to vss in its place. 4 um keeps the switch near 150 ohm against the MIM's 1.2 kohm.
XSG ga_hold low_gain vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=0.91p pd=5.2u ps=7.3u

* AUXILIARY DEVICE AND ITS REPLICA
* MA's drain is on d, above the cascode. On x its IM3 current came back to g through the
* Miller paths of x, and the cancellation moved the IIP3 by under 2 dB.
* MA stays at the kit's shortest length. At 0.2 um its charge lags the gate by tens of degrees at
* 5.5 GHz, and the front end's peak fell from 5.9 to 1.7 dBm.
XMA d ga sa vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.1p as=6.4p pd=38.1u ps=40.4u
* 128 um puts the drawn core's front-end null near code 14 at tt and 27 C and the macro's near 19.
* At 192 um they sat at codes 21 and 28 in the extraction (15 and 18 in the schematic). MA's drain
* sits near vdd and MR's near 0.3 V, so DIBL lifts MA's current density to about 2.8 times MR's
* (5.7 uA in MA for 8.2 uA in MR at code 16, tt and 27 C).
XMR va va vss vss sg13_lv_nmos w=128u l=0.13u ng=64 ad=24.3p as=25.5p pd=152.3u ps=161.5u

* MAIN BIAS REPLICA
* MB sits at its own Vgs and M1 near 0.4 V, so MB is cut to 0.86 um to keep M1 at 20 x I(vb) at tt
XMB vb vb vss vss sg13_lv_nmos w=0.86u l=0.13u ng=1 ad=0.292p as=0.292p pd=2.4u ps=2.4u

* TRIM DAC
* 0.5 uA units mirrored from the reference diode at idac (four units, 2 uA sunk by bias_cgm).
* Long units for matching and output resistance. No unit is always on, so code 0 leaves MA off.
XPR0 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR1 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR2 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR3 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* LOW-GAIN REFERENCE
* In low gain less of M1's IM3 reaches d and all of MA's does, so two more diodes take a share of
* the 2 uA and every unit's current falls to 4/6 of its high-gain value. Two thirds lies between the
* best ratios of the low-gain sweeps (about 0.4 at ff and 85 C, 0.75 at tt and 27 C, 1 or more at
* ss and -40 C).
XRP refgate low_gain_b idac vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRN refgate low_gain idac vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRH refgate low_gain vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRL0 idac refgate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRL1 idac refgate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BIT SWITCHES
* Each bit switches the gates of its units, between idac and vdd, and the drains stay on va.
* Switches in the drain path fail at ss and -40 C, because va near 0.5 V leaves no gate drive.

* bit 0, one unit
XIN0 t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIP0 t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPP0 unitgate0 t0b idac vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNP0 unitgate0 t0 idac vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPH0 unitgate0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU0_0 va unitgate0 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 1, two units
XIN1 t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIP1 t1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPP1 unitgate1 t1b idac vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNP1 unitgate1 t1 idac vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPH1 unitgate1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU1_0 va unitgate1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU1_1 va unitgate1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 2, four units
XIN2 t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIP2 t2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPP2 unitgate2 t2b idac vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNP2 unitgate2 t2 idac vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPH2 unitgate2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU2_0 va unitgate2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU2_1 va unitgate2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU2_2 va unitgate2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU2_3 va unitgate2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 3, eight units
XIN3 t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIP3 t3b t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPP3 unitgate3 t3b idac vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNP3 unitgate3 t3 idac vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPH3 unitgate3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU3_0 va unitgate3 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU3_1 va unitgate3 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU3_2 va unitgate3 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU3_3 va unitgate3 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU3_4 va unitgate3 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU3_5 va unitgate3 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU3_6 va unitgate3 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU3_7 va unitgate3 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 4, sixteen units
XIN4 t4b t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIP4 t4b t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPP4 unitgate4 t4b idac vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNP4 unitgate4 t4 idac vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPH4 unitgate4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_0 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_1 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_2 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_3 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_4 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_5 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_6 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_7 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_8 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_9 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_10 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_11 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_12 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_13 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_14 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPU4_15 va unitgate4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends lna_core
