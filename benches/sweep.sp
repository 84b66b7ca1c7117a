* Scila frequency sweep: gain, S11 and noise from 4 to 7 GHz at codes 0 and 31, and gain and S11 in low gain, for the datasheet plots
.include $ROOT/cells/bias_cgm.spice
.include $ROOT/cells/sf_buffer.spice
.include $ROOT/cells/inductor_q10.spice
.include $ROOT/cells/lna_stage.spice
.include $ROOT/cells/scila_lna.spice
.include $ROOT/benches/port_fixture.spice
.csparam vddv={vdd}
.option sparse

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
ven bias_en 0 {vdd}
vlow low_gain 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* PORT
* The source is 2 V into 50 ohm, so v(port) - 1 is S11.
vs src 0 dc 0 ac 2
rs src port 50
xfix port vdd 0 port_fixture
xdut port out bias_en low_gain t0 t1 t2 t3 t4 vdd 0 scila_lna

* MIXER LOAD
rload out 0 200
cload out 0 150f

.control
set num_threads=1
set noaskquit
set sqrnoise

* SOURCE AT 290 K
* An instance temp= adds to the circuit temperature in ngspice-45, so dtemp is set from it.
op
let offset = 16.85 - @rs[temp]
alter rs dtemp = $&offset

* HIGH GAIN, CODE 0
ac lin 61 4e9 7e9
let gain = db(v(out)/v(port))
let s11 = db(v(port) - 1)
wrdata sweep_ac_code0.txt gain s11
noise v(out) vs lin 61 4e9 7e9 1
setplot noise1
wrdata sweep_noise_code0.txt onoise_spectrum onoise_rs

* HIGH GAIN, CODE 31
alter vt0 dc = vddv
alter vt1 dc = vddv
alter vt2 dc = vddv
alter vt3 dc = vddv
alter vt4 dc = vddv
ac lin 61 4e9 7e9
let gain = db(v(out)/v(port))
let s11 = db(v(port) - 1)
wrdata sweep_ac_code31.txt gain s11
noise v(out) vs lin 61 4e9 7e9 1
setplot noise3
wrdata sweep_noise_code31.txt onoise_spectrum onoise_rs

* LOW GAIN, CODE 31
alter vlow dc = vddv
ac lin 61 4e9 7e9
let gain = db(v(out)/v(port))
let s11 = db(v(port) - 1)
wrdata sweep_ac_low_gain_code31.txt gain s11
let peak = vecmax(gain)
set peak_low_gain_code31 = $&peak

* LOW GAIN, CODE 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
ac lin 61 4e9 7e9
let gain = db(v(out)/v(port))
let s11 = db(v(port) - 1)
wrdata sweep_ac_low_gain_code0.txt gain s11

* FIGURES
let peak_gain_code0_db = vecmax(ac1.gain)
let peak_gain_code31_db = vecmax(ac2.gain)
* ngspice names the low-gain plots ac4 and ac5 after the noise analyses, not ac3 and ac4, so their peaks are carried by value.
let peak_low_gain_code0_db = vecmax(gain)
let peak_low_gain_code31_db = $peak_low_gain_code31
print peak_gain_code0_db peak_gain_code31_db peak_low_gain_code0_db peak_low_gain_code31_db
.endc
.end
