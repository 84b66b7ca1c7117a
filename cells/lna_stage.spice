* LNA stage: core with coupling, bias feeds, tank capacitor and cascode bypass
.subckt lna_stage in d s vb idac t0 t1 t2 t3 t4 vdd vss

XCORE d g s ga vcas vcas vb va idac t0 t1 t2 t3 t4 vdd vss lna_core

* INPUT COUPLING AND GATE BIAS
* 2 pF is 14 ohm at 5.5 GHz, small beside the resonant input
XCB in g cap_cmim w=36.5u l=36.5u
* 20 kohm keeps Rg's noise current below M1's own at the gate
XRG vb g vss rhigh w=0.5u l=7.3u
* Cex brings the loop capacitance near 300 fF with M1 kept narrow
XCEX g s cap_cmim w=11.5u l=11.5u

* AUXILIARY GATE COUPLING
* Cc near ten times MA's gate capacitance, so k stays near 0.9
XCC g ga cap_cmim w=13u l=13u
* 100 kohm with Cc gives 30 ns, settled long before ready
XRA va ga vss rhigh w=0.5u l=36.6u

* TANK
XCT d vdd cap_cmim w=20u l=20u
* 430 ohm across Ld holds the loaded Q near 5
XRT d vdd vss rppd w=2u l=3.1u

* CASCODE BYPASS
XRCAS vdd vcas vss rhigh w=0.5u l=1.8u
XCCAS vcas vss cap_cmim w=36.5u l=36.5u

* WIRE LOAD ESTIMATES
* taken until the core is drawn and extracted
CW_G g vss 10f
CW_D d vss 15f
CW_S s vss 10f
CW_GA ga vss 5f

.ends lna_stage
