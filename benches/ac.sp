* Scila ac bench: gain and S11 at 5.5 GHz in both modes, worse of codes 0 and 31
* The leaves that a configuration may not list, replaced where it does
.include $ROOT/cells/bias_cgm.spice
.include $ROOT/cells/sf_buffer.spice
.include $ROOT/cells/inductor_q10.spice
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

* HIGH GAIN, CODE 0
ac lin 1 5.5e9 5.5e9
let gain_low = db(v(out)/v(port))
let s11_low = db(v(port) - 1)
* The buffer's record refers its intercept at d to the port with this, from the available
* voltage (half the source's 2 V), as the iip3 bench refers its tones. No row judges it.
let gain_d_low = db(v(xdut.d) / 1)

* HIGH GAIN, CODE 31
alter vt0 dc = vddv
alter vt1 dc = vddv
alter vt2 dc = vddv
alter vt3 dc = vddv
alter vt4 dc = vddv
ac lin 1 5.5e9 5.5e9
let gain_high = db(v(out)/v(port))
let s11_high = db(v(port) - 1)

* LOW GAIN, CODE 31
alter vlow dc = vddv
ac lin 1 5.5e9 5.5e9
let lg_gain_high = db(v(out)/v(port))
let lg_s11_high = db(v(port) - 1)

* LOW GAIN, CODE 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
ac lin 1 5.5e9 5.5e9
let lg_gain_low = db(v(out)/v(port))
let lg_s11_low = db(v(port) - 1)

echo "# high gain, code 0: gain $&ac1.gain_low dB, s11 $&ac1.s11_low dB"
echo "# high gain, code 31: gain $&ac2.gain_high dB, s11 $&ac2.s11_high dB"
echo "# low gain, code 0: gain $&lg_gain_low dB, s11 $&lg_s11_low dB"
echo "# low gain, code 31: gain $&ac3.lg_gain_high dB, s11 $&ac3.lg_s11_high dB"

* WORSE OF THE TWO CODES
let gain_db = ac1.gain_low
if ac2.gain_high < ac1.gain_low
  let gain_db = ac2.gain_high
end
let s11_db = ac1.s11_low
if ac2.s11_high > ac1.s11_low
  let s11_db = ac2.s11_high
end
let gain_d_db = ac1.gain_d_low
let low_gain_gain_db = lg_gain_low
if ac3.lg_gain_high < lg_gain_low
  let low_gain_gain_db = ac3.lg_gain_high
end
let low_gain_s11_db = lg_s11_low
if ac3.lg_s11_high > lg_s11_low
  let low_gain_s11_db = ac3.lg_s11_high
end

* The step's row is a window around 6 dB, so the code whose step lies farther from 6 dB is kept.
let step_low = ac1.gain_low - lg_gain_low
let step_high = ac2.gain_high - ac3.lg_gain_high
let low_gain_step_db = step_low
if abs(step_high - 6) > abs(step_low - 6)
  let low_gain_step_db = step_high
end
print gain_db s11_db gain_d_db low_gain_gain_db low_gain_s11_db low_gain_step_db
.endc
.end
