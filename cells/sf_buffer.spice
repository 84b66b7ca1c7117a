* Source follower into the mixer load, with mirrored current sink and output coupling
.subckt sf_buffer in out ib vdd vss

* GATE RESISTOR
* About 25 ohm of rppd still damps the follower's negative input resistance with a capacitive
* load against the tank at d (K stays above 8), and its noise is what NF at ss and 85 C needs.
* At 50 ohm NF there was 4.58 dB on the extracted core.
XRSF in g vss rppd w=8u l=0.5u

* FOLLOWER
* 48 um holds the input capacitance at d near 39 fF. Four 12 um fingers have a lower threshold
* than narrow ones and give the sink about 30 mV more headroom at ss and -40 C.
* The output s is on the inner diffusions, the ones with the smaller junction, because that
* junction capacitance on s is nonlinear. Body on vss, because an isolbox well on s cost more
* intercept than the body effect.
XMF s g vdd vss sg13_lv_nmos w=48u l=0.13u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u

* CURRENT SINK
* 1:28 mirror of the reference, 3.0 to 3.6 mA at tt from -40 to 85 C
* s sits only 0.3 V above vss at ss, so the sink is short. At L = 0.18 um it stays out of
* triode there, where a 0.5 um sink went into triode even at 84 um.
XMS s ib vss vss sg13_lv_nmos w=56u l=0.18u ng=28 ad=10.64p as=11.24p pd=66.64u ps=71.24u
XMD ib ib vss vss sg13_lv_nmos w=2u l=0.18u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2 pF holds the sink's gate against the swing that its gate-drain capacitance couples from s,
* for 0.4 dB of gain, and keeps the reference's noise off the sink at 5.5 GHz.
XCB ib vss cap_cmim w=36.5u l=36.5u

* OUTPUT COUPLING
* 2 pF is 14 ohm at 5.5 GHz beside the load. A larger one adds gain but lowers the IIP3 at d,
* since the follower then sees more of the 150 fF load.
XCO s out cap_cmim w=36.5u l=36.5u

.ends sf_buffer
