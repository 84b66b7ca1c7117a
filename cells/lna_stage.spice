* LNA stage: core with coupling, bias feeds, tank capacitor and cascode bypass
.subckt lna_stage in d s vb idac low_gain t0 t1 t2 t3 t4 vdd vss

* MA's source returns to vss, outside the degeneration loop
XCORE d g s vss ga ga_hold vcas vcas_b vcas_c vb va idac low_gain t0 t1 t2 t3 t4 vdd vss lna_core

* INPUT COUPLING AND GATE BIAS
* 2 pF, 14 ohm at 5.5 GHz; 3.8 pF took 0.2 nH off Lg but slowed g at wake-up (Rg below)
XCB in g cap_cmim w=36.5u l=36.5u
* about 22 kohm at 27 C, 25 kohm at -40 C; with Cb, g settles within 0.55 us of en at ss and -40 C.
* 43 kohm with 3.8 pF saved 0.06 dB of NF at ss and 85 C, but left the main current at 63% 0.55 us after en at tt, -40 C.
XRG vb g vss rhigh w=0.5u l=7.3u
* about 65 fF lowers the input Q, so M1's vgs and MA's gate swing fall by about 2 dB
XCEX g s cap_cmim w=6.5u l=6.5u

* AUXILIARY GATE COUPLING
* about 490 fF, near eight times MA's gate capacitance, for k near 0.87
XCC g ga cap_cmim w=18u l=18u
* 20 kohm: g's rise kicks ga up through Cc, and Ra must drain that within a few tens of ns
XRA va ga vss rhigh w=0.5u l=7.3u
* about 25 fF, switched to vss by the core in low gain, where MA's Miller capacitance at ga halves
XCGH ga ga_hold cap_cmim w=4u l=4u

* TANK
* about 160 fF of the 380 fF at d; gain peak and S11 minimum at 5.5 GHz at tt with typical capacitors
* No resistor across Ld: its own loss (630 ohm in parallel) sets the loaded Q near 6.
XCT d vdd cap_cmim w=10.25u l=10.25u

* CASCODE BYPASS
* vcas feeds M2A's gate and both switched gates. Each switched gate has its own capacitor, and vcas
* keeps its own in both modes.
XRCAS vdd vcas vss rhigh w=0.5u l=1.8u
XCCAS vcas vss cap_cmim w=36.5u l=36.5u
XCCASB vcas_b vss cap_cmim w=36.5u l=36.5u
XCCASC vcas_c vss cap_cmim w=36.5u l=36.5u

* WIRE LOAD ESTIMATES
* wires outside the drawn core, to the capacitors, resistors and inductors beside it
CW_G g vss 5f
CW_D d vss 10f
CW_S s vss 5f
CW_GA ga vss 2f

.ends lna_stage
