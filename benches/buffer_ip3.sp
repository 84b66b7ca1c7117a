sf_buffer two-tone IIP3 into the mixer load

* The tones stand for the tank swing at d for -30 dBm per tone at the port (18.5 dB port to d),
* and come from 50 ohm riding on vdd, as d sits at vdd through Ld.
.param tone=0.084
.param f1=5.45g f2=5.55g

VDD vdd 0 {vdd}
IREF vdd ib 120u
VT1 t1 vdd dc 0 ac 1 sin(0 {tone} {f1} 0 0 90)
VT2 t2 t1 dc 0 sin(0 {tone} {f2} 0 0 90)
RSRC t2 d 50

XBUF d out ib vdd 0 sf_buffer

* MIXER LOAD
RMIX out 0 200
CMIX out 0 150f

.control
set num_threads=1
option method=gear

ac lin 3 5.4g 5.6g
let gain = vdb(out) - vdb(d)
let buffer_gain_db = gain[1]
print buffer_gain_db

tran 2p 23n 0 2p
wrdata buffer_out.txt v(out)
wrdata buffer_in.txt v(d)
.endc
.end
