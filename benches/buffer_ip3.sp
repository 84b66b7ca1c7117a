sf_buffer two-tone IIP3 into the mixer load, fed from bias_cgm

* The tones stand for the tank swing at d for about -30 dBm per tone at the port, and come from
* 50 ohm riding on vdd, as d sits at vdd through Ld.
* Both tones start at zero phase, as in the iip3 bench, because a step at d would charge the
* follower's gate coupling and leave a slow tail in the window.
.param tone=0.084
.param f1=5.45g f2=5.55g

VDD vdd 0 {vdd}
VT1 t1 vdd dc 0 ac 1 sin(0 {tone} {f1})
VT2 t2 t1 dc 0 sin(0 {tone} {f2})
RSRC t2 d 50

* BUFFER AND ITS REFERENCE
* each with a meter of its own on vdd, and one in the reference current
VMETERBUF vdd vddbuf 0
VMETERBIAS vdd vddbias 0
VMETERREF ibias ib 0
XBUF d out ib vddbuf 0 sf_buffer
XBIAS vddbias vb ibias idac vddbias 0 bias_cgm

* reference loads of the other outputs, MB's size at vb and the DAC's four-unit diode at idac
XMB vb vb 0 0 sg13_lv_nmos w=0.86u l=0.13u ng=1 ad=0.292p as=0.292p pd=2.4u ps=2.4u
XPR0 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR1 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR2 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR3 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* MIXER LOAD
RMIX out 0 200
CMIX out 0 150f

.control
set num_threads=1
option method=gear

op
let buffer_ma = i(vmeterbuf) * 1e3
let bias_ma = i(vmeterbias) * 1e3
let reference_ua = i(vmeterref) * 1e6
print buffer_ma bias_ma reference_ua

ac lin 3 5.4g 5.6g
let gain = vdb(out) - vdb(d)
let buffer_gain_db = gain[1]
let input_ff = imag(i(vt1) / v(d))[1] / (2 * pi * 5.5e9) * -1e15
print buffer_gain_db input_ff

tran 2p 23n 0 2p
wrdata buffer_out.txt v(out)
wrdata buffer_in.txt v(d)
.endc
.end
