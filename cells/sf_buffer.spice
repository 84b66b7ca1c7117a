* Source follower into the mixer load, with mirrored current sink and output coupling
.subckt sf_buffer in out ib vdd vss

* GATE RESISTOR
* about 100 ohm of rppd damps the follower's negative input resistance with a capacitive load
XRSF in g vss rppd w=2u l=0.8u

* FOLLOWER
* 48 um at 2 mA: wider buys gain but loses IIP3 and adds input capacitance at the tank
* body on vss, because an isolated p-well needs an isolbox device and measured worse for IM3
XMF vdd g s vss sg13_lv_nmos w=48u l=0.13u ng=24 ad=9.12p as=10.56p pd=9.12u ps=20.16u

* CURRENT SINK
* 1:20 mirror of the 100 uA reference; kept small, since its drain capacitance on s costs IM3
XMS s ib vss vss sg13_lv_nmos w=40u l=0.5u ng=20 ad=7.6p as=8.8p pd=7.6u ps=16.8u
XMD ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OUTPUT COUPLING
* 2 pF is 14 ohm at 5.5 GHz beside the 200 ohm load
XCO s out cap_cmim w=36.5u l=36.5u

.ends sf_buffer
