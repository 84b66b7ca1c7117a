Scila bias start-up: supply ramp with en high, and en after power-down, against a forced start

.include cells/lna_stage.spice


* BIAS WITH ITS LOADS
* scila_lna's blocks, opened up for current meters in the main, buffer and DAC feeds
.subckt rig enable supply vss
vmain supply feed 0
XLG in port inductor_q10 l=2.1n
RPORT port vss 50
XLS s vss inductor_q10 l=0.7n
XLD feed d inductor_q10 l=1.2n
XSTAGE in d s vb dacstage t0 t1 t2 t3 t4 supply vss lna_stage
vdac dacstage idac 0
XBIAS en vb ibuf idac supply vss bias_cgm
vbuf ibuf ibufload 0
XBUF d out ibufload supply vss sf_buffer
RMIX out vss 200
CMIX out vss 150f
XCD0 supply vss cap_cmim w=40u l=40u
XCD1 supply vss cap_cmim w=40u l=40u
XCD2 supply vss cap_cmim w=40u l=40u
XCD3 supply vss cap_cmim w=40u l=40u

* enable and code 16 from kit buffers on the same supply
XEN en enable supply vss sg13g2_buf_1
XT0 t0 vss supply vss sg13g2_buf_1
XT1 t1 vss supply vss sg13g2_buf_1
XT2 t2 vss supply vss sg13g2_buf_1
XT3 t3 vss supply vss sg13g2_buf_1
XT4 t4 supply supply vss sg13g2_buf_1
.ends rig

* SUPPLY RAMP FROM ZERO WITH EN HIGH
VRAMP ramp 0 PWL(0 0 1u {vdd})
RRAMP ramp supplyramp 0.5
XRAMP supplyramp supplyramp 0 rig

* EN RISING AFTER 2 US POWERED DOWN
VSTEADY steady 0 {vdd}
RSTEADY steady supplystep 0.5
VEN enablesource 0 PWL(0 0 2u 0 2.001u {vdd})
REN enablesource enablestep 1k
XSTEP enablestep supplystep 0 rig

* FORCED START
* The operating point is solved with the bias core's nodes set near their running values.
* This is the state the start-up circuit must reach, found without it acting.
VFORCED forced 0 {vdd}
RFORCED forced supplyforced 0.5
XFORCED supplyforced supplyforced 0 rig
.nodeset v(xforced.xbias.nb)=0.5 v(xforced.xbias.np)=0.65 v(xforced.xbias.nc)=0.75
+ v(xforced.xbias.nx)=0.4 v(xforced.xbias.ns)=0

.control
set num_threads=1
tran 2n 2.6u

* CURRENTS 0.6 US AFTER EN
meas tran main_ramp avg i(v.xramp.vmain) from=2.55u to=2.6u
meas tran buf_ramp avg i(v.xramp.vbuf) from=2.55u to=2.6u
meas tran dac_ramp avg i(v.xramp.vdac) from=2.55u to=2.6u
meas tran main_step avg i(v.xstep.vmain) from=2.55u to=2.6u
meas tran buf_step avg i(v.xstep.vbuf) from=2.55u to=2.6u
meas tran dac_step avg i(v.xstep.vdac) from=2.55u to=2.6u
meas tran main_forced avg i(v.xforced.vmain) from=2.55u to=2.6u
meas tran buf_forced avg i(v.xforced.vbuf) from=2.55u to=2.6u
meas tran dac_forced avg i(v.xforced.vdac) from=2.55u to=2.6u

* WORST RATIO
let ratio_ramp = main_ramp / main_forced
if abs(buf_ramp / buf_forced - 1) > abs(ratio_ramp - 1)
  let ratio_ramp = buf_ramp / buf_forced
end
if abs(dac_ramp / dac_forced - 1) > abs(ratio_ramp - 1)
  let ratio_ramp = dac_ramp / dac_forced
end
let ratio_enable = main_step / main_forced
if abs(buf_step / buf_forced - 1) > abs(ratio_enable - 1)
  let ratio_enable = buf_step / buf_forced
end
if abs(dac_step / dac_forced - 1) > abs(ratio_enable - 1)
  let ratio_enable = dac_step / dac_forced
end
let current_ratio = ratio_ramp
if abs(ratio_enable - 1) > abs(ratio_ramp - 1)
  let current_ratio = ratio_enable
end
let main_ma = main_forced * 1e3
print main_ma ratio_ramp ratio_enable
print current_ratio
.endc

.end
