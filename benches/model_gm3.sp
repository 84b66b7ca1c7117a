Scila model gm3 sweeps in the mode from low: M1's gate, MA's gate across every code's level, and MA's gate with d forced

.include $ROOT/benches/port_fixture.spice
.include $ROOT/cells/lna_stage.spice
.include $ROOT/cells/scila_lna.spice
.include $ROOT/benches/iip3_chain.spice

* finite differences need the operating point far below their third-order term
.option reltol=1e-7 abstol=1e-14 vntol=1e-10
.csparam ga_low={ga_low}
.csparam ga_high={ga_high}
.csparam drain_sweeps={drain_sweeps}

ven bias_en 0 dc {vdd}

* D FORCED WHILE RFORCE_D IS CLOSED
vforce_d fd 0 dc 0
rforce_d fd xdut.d 1e15

.control
set num_threads=1
set noaskquit
op
let vb0 = v(xdut.vb)
let va0 = v(xdut.xstage.va)
let vd0 = v(xdut.d)
print vb0 va0 vd0
set vb0 = $&vb0
set va0 = $&va0
let drain0 = vd0 - 5e-3
let drain1 = vd0
let drain2 = vd0 + 5e-3
set drain0 = $&drain0
set drain1 = $&drain1
set drain2 = $&drain2

* BIAS FORCED AT ITS OPERATING POINT
alter rforce_vb resistance = 1e-3
alter rforce_g resistance = 1e-3
alter rforce_va resistance = 1e-3
alter rforce_ga resistance = 1e-3
alter vforce_vb dc = $vb0
alter vforce_va dc = $va0
alter vforce_ga dc = $va0
alter vforce_g dc = $vb0

* M1'S GATE, FIVE POINTS AROUND ITS LEVEL
let low = vb0 - 10e-3
let high = vb0 + 12.5e-3
set low = $&low
set high = $&high
dc vforce_g $low $high 5e-3
wrdata gm3_main.txt -i(vsupply)
alter vforce_g dc = $vb0

* MA'S GATE ACROSS EVERY CODE'S LEVEL
dc vforce_ga $&ga_low $&ga_high 5e-3
wrdata gm3_auxiliary.txt -i(vsupply)

* THE SAME WITH D FORCED BELOW, AT AND ABOVE ITS LEVEL
* Only MA depends on ga, so its mixed terms are read from the current into vss.
if drain_sweeps > 0
  alter vforce_ga dc = $va0
  alter rforce_d resistance = 1e-3
  alter vforce_d dc = $drain0
  dc vforce_ga $&ga_low $&ga_high 5e-3
  wrdata gm3_drain0.txt i(vground)
  alter vforce_d dc = $drain1
  dc vforce_ga $&ga_low $&ga_high 5e-3
  wrdata gm3_drain1.txt i(vground)
  alter vforce_d dc = $drain2
  dc vforce_ga $&ga_low $&ga_high 5e-3
  wrdata gm3_drain2.txt i(vground)
end
quit
.endc

.end
