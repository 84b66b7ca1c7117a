* LNA stage: core with coupling, bias feeds, tank capacitor and cascode bypass
.subckt lna_stage in d s vb idac t0 t1 t2 t3 t4 vdd vss

* MA's source returns to vss, outside the degeneration loop
XCORE d g s vss ga vcas vcas vb va idac t0 t1 t2 t3 t4 vdd vss lna_core

* INPUT COUPLING AND GATE BIAS
* 2 pF is part of the series resonance with Lg, 14 ohm at 5.5 GHz
XCB in g cap_cmim w=36.5u l=36.5u
* 20 kohm keeps Rg's noise current below M1's own at the gate
XRG vb g vss rhigh w=0.5u l=7.3u
* about 65 fF lowers the input Q, so M1's vgs and MA's gate swing fall by about 2 dB
XCEX g s cap_cmim w=6.5u l=6.5u

* AUXILIARY GATE COUPLING
* about 490 fF, near eight times MA's gate capacitance, for k near 0.87
XCC g ga cap_cmim w=18u l=18u
* 20 kohm: g's rise kicks ga up through Cc, and Ra must drain that within a few tens of ns
XRA va ga vss rhigh w=0.5u l=7.3u

* TANK
* gain peak at 5.5 GHz at tt with typical capacitors, on the extracted core
XCT d vdd cap_cmim w=15.55u l=15.55u
* about 600 ohm across Ld: enough gain at ss and 85 C with bcs capacitors, loaded Q still under 5
XRT d vdd vss rppd w=2u l=3.6u

* CASCODE BYPASS
XRCAS vdd vcas vss rhigh w=0.5u l=1.8u
XCCAS vcas vss cap_cmim w=36.5u l=36.5u

* WIRE LOAD ESTIMATES
* wires outside the drawn core, to the capacitors, resistors and inductors beside it
CW_G g vss 5f
CW_D d vss 10f
CW_S s vss 5f
CW_GA ga vss 2f

.ends lna_stage
