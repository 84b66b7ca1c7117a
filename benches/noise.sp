* Scila noise bench: output noise at 5.5 GHz, codes 0 and 31, high gain to noise.txt, low gain to noise_low_gain.txt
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
vs src 0 dc 0 ac 1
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
echo "# code total source, V^2/Hz at the mixer load, 5.5 GHz" > noise.txt
echo "# code total source, V^2/Hz at the mixer load, 5.5 GHz, low gain" > noise_low_gain.txt

* SOURCE AT 290 K
* An instance temp= adds to the circuit temperature in ngspice-45, so dtemp is set from it.
op
let offset = 16.85 - @rs[temp]
alter rs dtemp = $&offset

* HIGH GAIN, CODE 0
noise v(out) vs lin 1 5.5e9 5.5e9 1
echo "0 $&onoise_spectrum $&onoise_rs" >> noise.txt

* HIGH GAIN, CODE 31
alter vt0 dc = vddv
alter vt1 dc = vddv
alter vt2 dc = vddv
alter vt3 dc = vddv
alter vt4 dc = vddv
noise v(out) vs lin 1 5.5e9 5.5e9 1
echo "31 $&onoise_spectrum $&onoise_rs" >> noise.txt

* LOW GAIN, CODE 31
alter vlow dc = vddv
noise v(out) vs lin 1 5.5e9 5.5e9 1
echo "31 $&onoise_spectrum $&onoise_rs" >> noise_low_gain.txt

* LOW GAIN, CODE 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
noise v(out) vs lin 1 5.5e9 5.5e9 1
echo "0 $&onoise_spectrum $&onoise_rs" >> noise_low_gain.txt
.endc
.end
