* Source follower into the mixer load, with mirrored current sink and output coupling
.subckt sf_buffer in out ib vdd vss

* GATE RESISTOR
* about 100 ohm of rppd damps the follower's negative input resistance with a capacitive load
XRSF in g vss rppd w=2u l=0.8u

* FOLLOWER
* 48 um holds the input capacitance at d near 40 fF. Four 12 um fingers have a lower threshold
* than narrow ones and give the sink about 30 mV more headroom at ss and -40 C.
* The output s is on the inner diffusions, the ones with the smaller junction, because that
* junction capacitance on s is nonlinear. Body on vss, since an isolated p-well needs an isolbox device.
XMF s g vdd vss sg13_lv_nmos w=48u l=0.13u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u

* CURRENT SINK
* 1:28 mirror of the 120 uA reference, about 3.1 mA at tt
* 84 um trades drain capacitance on s (tt) against the saturation margin at ss and -40 C
XMS s ib vss vss sg13_lv_nmos w=84u l=0.5u ng=42 ad=15.96p as=16.56p pd=99.96u ps=104.6u
XMD ib ib vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* OUTPUT COUPLING
* 2 pF is 14 ohm at 5.5 GHz beside the load. A larger one adds gain but lowers the IIP3 at d,
* since the follower then sees more of the 150 fF load.
XCO s out cap_cmim w=36.5u l=36.5u

.ends sf_buffer
