* Scila sparam bench: least stability factor K over 0.1 to 20 GHz, codes 0 and 31, both modes
.include $ROOT/cells/lna_stage.spice
.include $ROOT/cells/scila_lna.spice
.include $ROOT/benches/port_fixture.spice
.csparam vddv={vdd}

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
ven bias_en 0 {vdd}
vlow low_gain 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* PORTS
v1 port 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
xfix port vdd 0 port_fixture
xdut port out bias_en low_gain t0 t1 t2 t3 t4 vdd 0 scila_lna

.control
set num_threads=1

* HIGH GAIN, CODE 0
sp lin 400 0.1e9 20e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
meas sp k_low min k
meas sp f_low min_at k

* HIGH GAIN, CODE 31
alter vt0 dc = vddv
alter vt1 dc = vddv
alter vt2 dc = vddv
alter vt3 dc = vddv
alter vt4 dc = vddv
sp lin 400 0.1e9 20e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
meas sp k_high min k
meas sp f_high min_at k

* LOW GAIN, CODE 31
alter vlow dc = vddv
sp lin 400 0.1e9 20e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
meas sp k_low_gain_high min k
meas sp f_low_gain_high min_at k

* LOW GAIN, CODE 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
sp lin 400 0.1e9 20e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
meas sp k_low_gain_low min k
meas sp f_low_gain_low min_at k

let k_min = sp1.k_low
if sp2.k_high < sp1.k_low
  let k_min = sp2.k_high
end
let low_gain_k_min = sp3.k_low_gain_high
if k_low_gain_low < sp3.k_low_gain_high
  let low_gain_k_min = k_low_gain_low
end
print k_min low_gain_k_min
.endc
.end
