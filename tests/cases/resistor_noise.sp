* source resistor and an optional series resistor, both at 290 K
.param rseries = 0
.temp 85
vs in 0 dc 0 ac 1
rs in mid 50
rser mid out {max(rseries, 1e-3)}
rl out 0 1e12 noisy=0
.control
set num_threads=1
set sqrnoise
op
* instance temp= adds to the circuit temperature in ngspice-45, so dtemp is set from it
let offset = 16.85 - @rs[temp]
alter rs dtemp = $&offset
alter rser dtemp = $&offset
noise v(out) vs lin 1 5.5e9 5.5e9 1
setplot noise1
echo 0 $&onoise_spectrum $&onoise_rs > noise.txt
.endc
.end
