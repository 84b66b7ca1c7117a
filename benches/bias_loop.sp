* Scila bias loop gain: threshold reference and beta multiplier, Tian's method at the operating point
.include $ROOT/cells/bias_cgm.spice
.include $ROOT/cells/sf_buffer.spice
.include $ROOT/cells/inductor_q10.spice
.include $ROOT/cells/lna_stage.spice
.include $ROOT/cells/scila_lna.spice
.include $ROOT/benches/port_fixture.spice

* COPY OF BIAS_CGM WITH BOTH LOOPS OPENED
* signoff drops a deck's own copy of a listed cell, so a probe cannot be placed inside bias_cgm.
* This subcircuit is a device-for-device copy of bias_cgm with two changes: XV1's gate is on vxg
* and XNC's drain is on ncd. Both pairs are joined by zero-volt sources at the top, and the deck
* checks the copy's operating point against the real cell in xdut before it reports a margin.
.subckt bias_loop_copy en vb ibuf idac vdd vss vx vxg ncd np

* enable inverter
XIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* beta multiplier
XN1 nb nb vss vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.68p as=1.02p pd=1.36u ps=6.04u
XN2 nx nb nr vss sg13_lv_nmos w=16u l=1u ng=16 ad=2.72p as=3.06p pd=5.44u ps=10.1u
XR nr vss vss rppd w=1u l=10.7u
XP1 nb np vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=5.44p as=8.16p pd=1.36u ps=34u
XP2 np np vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=5.44p as=8.16p pd=1.36u ps=34u

* cascode, drain opened
XNC ncd nc nx vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.36p as=2.04p pd=1.36u ps=10u
XPV nc np vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XNV nc nc vss vss sg13_lv_nmos w=1u l=5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output mirrors
XPB vb np vdd vdd sg13_lv_pmos w=152u l=1u ng=19 ad=27.2p as=27.2p pd=22.8u ps=22.8u
XPF ibuf np vdd vdd sg13_lv_pmos w=40u l=1u ng=5 ad=8.8p as=8.8p pd=50.2u ps=50.2u
XND0 idac nb sd1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND1 sd1 nb sd2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND2 sd2 nb sd3 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND3 sd3 nb sd4 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND4 sd4 nb vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* threshold reference, XV1's gate opened
XV0 vy np vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XV1 vy vxg vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XV3 pg vy vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XVD pg pg vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XV2 vx pg vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XVR vx vss vss rppd w=0.5u l=34u
XVZ vy vz vss rppd w=0.5u l=30u
XVC vz vss cap_cmim w=18u l=18u
XV4 ibuf pg vdd vdd sg13_lv_pmos w=80u l=1u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u

* start-up
XS1 np ns vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2 ns nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS3 ns enb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4 ns enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* power down
XD1 np en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD2 nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD3 nc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD4 vb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD5 ibuf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD6 idac en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD7 pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD8 vy enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends bias_loop_copy

* SUPPLY AND CONTROLS
* code 16
vsup vdd 0 {vdd}
ven bias_en 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* REAL MACRO
rs port 0 50
xfix port vdd 0 port_fixture
xdut port out bias_en 0 t0 t1 t2 t3 t4 vdd 0 scila_lna
rload out 0 200
cload out 0 150f

* RIG: THE MACRO'S WIRING AROUND THE COPY
rrs rport 0 50
xrfix rport vdd 0 port_fixture
xrlg rport rgin inductor_q10 l=6.00n
xrls rs 0 inductor_q10 l=0.59n
xrld vdd rd inductor_q10 l=1.8n
xrltrap rs rstrap inductor_q10 l=0.5n
xrctrap rstrap 0 cap_cmim w=16.6u l=16.6u
xrstage rgin rd rs rvb ridac 0 t0 t1 t2 t3 t4 vdd 0 lna_stage
xrbias bias_en rvb ribuf ridac vdd 0 vx vxg ncd np bias_loop_copy
xrbuf rd rout ribuf vdd 0 sf_buffer
xrcd0 vdd 0 cap_cmim w=40u l=40u
xrcd1 vdd 0 cap_cmim w=40u l=40u
xrcd2 vdd 0 cap_cmim w=40u l=40u
xrcd3 vdd 0 cap_cmim w=40u l=40u
rrload rout 0 200
crload rout 0 150f

* LOOP PROBES
* Zero-volt sources and zero-ampere sources, so the operating point is that of the closed loops.
* Each voltage source runs from the driving side to the loaded side, and each current source
* feeds the driving side.
vthr vxg vx dc 0 ac 0
ithr 0 vx dc 0 ac 0
vbeta np ncd dc 0 ac 0
ibeta 0 ncd dc 0 ac 0

.control
set num_threads=1
set units=degrees

* COPY AGAINST THE REAL CELL
op
let offset = 0
foreach node nb nx nc nr vy vz pg ns enb sd1 sd4
  let diff = abs(v(xdut.xbias.$node) - v(xrbias.$node))
  if diff > offset
    let offset = diff
  end
end
let diff = abs(v(xdut.xbias.vx) - v(vx))
if diff > offset
  let offset = diff
end
let diff = abs(v(xdut.xbias.np) - v(np))
if diff > offset
  let offset = diff
end
let diff = abs(v(xdut.vb) - v(rvb))
if diff > offset
  let offset = diff
end
let diff = abs(v(xdut.ibuf) - v(ribuf))
if diff > offset
  let offset = diff
end
let diff = abs(v(xdut.idac) - v(ridac))
if diff > offset
  let offset = diff
end
let copy_offset_mv = 1000*offset
echo "# bias nodes: np $&v(xdut.xbias.np) vy $&v(xdut.xbias.vy) vx $&v(xdut.xbias.vx) pg $&v(xdut.xbias.pg)"
print copy_offset_mv

* THRESHOLD LOOP
alter vthr ac = 1
ac dec 40 10 10g
alter vthr ac = 0
alter ithr ac = 1
ac dec 40 10 10g
alter ithr ac = 0

* loop gain from the two injections (Middlebrook's combination, as in Tian's method)
let tv = -ac1.v(vx)/ac1.v(vxg)
let ti = -(1 + i(vthr))/i(vthr)
let thr = (tv*ti - 1)/(tv + ti + 2)
let thr_mag = mag(thr)
let thr_phase = cph(thr)
let thr_db = db(thr)
meas ac thr_ugf_hz when thr_mag=1 fall=1
meas ac thr_phase_ugf find thr_phase at=thr_ugf_hz
meas ac thr_dc_db find thr_db at=10
meas ac thr_f180_hz when thr_phase=-180 fall=1
meas ac thr_db_f180 find thr_db at=thr_f180_hz
let thr_pm_deg = 180 + thr_phase_ugf
let thr_ugf_mhz = thr_ugf_hz/1e6
let thr_gain_margin_db = -thr_db_f180
print thr_dc_db thr_pm_deg thr_ugf_mhz thr_gain_margin_db

* BETA MULTIPLIER LOOP
* The loop is positive, so its gain here is near -0.65 at low frequency. It is stable while the
* magnitude stays below one, and a margin is taken only if it crosses one.
alter vbeta ac = 1
ac dec 40 10 10g
alter vbeta ac = 0
alter ibeta ac = 1
ac dec 40 10 10g
alter ibeta ac = 0
let tv = -ac3.v(ncd)/ac3.v(np)
let ti = -(1 + i(vbeta))/i(vbeta)
let beta = (tv*ti - 1)/(tv + ti + 2)
let beta_mag = mag(beta)
let beta_loop_gain_max = vecmax(beta_mag)
meas ac beta_dc find beta_mag at=10
print beta_dc beta_loop_gain_max

let phase_margin_deg = ac2.thr_pm_deg
if beta_loop_gain_max > 1
  let beta_phase = phase(beta)
  meas ac beta_ugf_hz when beta_mag=1 fall=1
  meas ac beta_phase_ugf find beta_phase at=beta_ugf_hz
  let beta_pm_deg = 180 - abs(beta_phase_ugf)
  print beta_pm_deg beta_ugf_hz
  if beta_pm_deg < phase_margin_deg
    let phase_margin_deg = beta_pm_deg
  end
end

* A stale copy measures another circuit, so no margin is reported unless it holds the real
* cell's operating point within 1 mV.
if op1.copy_offset_mv > 1
  echo "# the copy's operating point is off the real cell's, so the margin is not reported"
  let phase_margin_deg = 0
end
print phase_margin_deg
.endc
.end
