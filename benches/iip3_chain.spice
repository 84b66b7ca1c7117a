* Scila with its port and mixer load, the trim code from parameter code, the mode from low and two tones of EMF tone_emf

* PORT, FIXTURE AND DUT
vtone1 src1 0 dc 0 ac 0 sin(0 {tone_emf} 5.45e9)
vtone2 src src1 dc 0 ac 0 sin(0 {tone_emf} 5.55e9)
rsource src rf_in 50
xfixture rf_in vdd vss port_fixture
xdut rf_in rf_out bias_en low_gain t0 t1 t2 t3 t4 vdd vss scila_lna
rload rf_out vss 200
cload rf_out vss 150f

* SUPPLY, MODE AND CODE
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vlow low_gain 0 dc {vdd * low}
vbit0 t0 0 dc {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vbit1 t1 0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vbit2 t2 0 dc {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vbit3 t3 0 dc {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vbit4 t4 0 dc {vdd * (floor(code / 16) - 2 * floor(code / 32))}

* TRIM FORCING, OPEN UNTIL A SWEEP CLOSES IT
vforce_vb fvb 0 dc 0
vforce_g fg 0 dc 0
vforce_va fva 0 dc 0
vforce_ga fga 0 dc 0
rforce_vb fvb xdut.vb 1e15
rforce_g fg xdut.xstage.g 1e15
rforce_va fva xdut.xstage.va 1e15
rforce_ga fga xdut.xstage.ga 1e15

* DRAIN CURRENT INJECTION
* M1 from its drain x to its source s, MA from d to vss
iinject_main xdut.xstage.xcore.x xdut.s dc 0 ac 0
iinject_auxiliary xdut.d vss dc 0 ac 0
