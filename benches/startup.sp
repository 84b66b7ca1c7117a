Scila bias start-up: supply ramp with en high, and en after power-down

.include startup_rig.spice

* SUPPLY RAMP FROM ZERO WITH EN HIGH
VRAMP ramp 0 PWL(0 0 1u {vdd})
RRAMP ramp supplyramp 0.5
XRAMP supplyramp supplyramp 0 startup_rig

* EN RISING AFTER 2 US POWERED DOWN
VSTEADY steady 0 {vdd}
RSTEADY steady supplystep 0.5
VEN enablesource 0 PWL(0 0 2u 0 2.001u {vdd})
REN enablesource enablestep 1k
XSTEP enablestep supplystep 0 startup_rig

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
.endc

.end
