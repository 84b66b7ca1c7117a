Scila supply current, enabled and powered down with the clock running
.include cells/lna_stage.spice
.include cells/scila_lna.spice
.include $ROOT/build/seq/wake_seq_cells.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear

* SUPPLY
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

* CLOCK AND ENABLE
* en stays low for the first 1 us, then the sequencer wakes the macro
vclk clk_drive 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_drive clk 100
ven en_drive 0 pwl(0 0 1u 0 1.0002u {vdd})
ren en_drive en 1k

* FUSES AT CODE 16
* fed from their own source, so that vsupply carries only the macro's current
vfuse fuse_high 0 dc {vdd}
rfuse0 fuse0 vss 10k
rfuse1 fuse1 vss 10k
rfuse2 fuse2 vss 10k
rfuse3 fuse3 vss 10k
rfuse4 fuse4 fuse_high 10k

* MACRO
xseq clk en fuse0 fuse1 fuse2 fuse3 fuse4 bias_en t0 t1 t2 t3 t4 ready vdd vss wake_seq_cells
xdut rf_in rf_out bias_en t0 t1 t2 t3 t4 vdd vss scila_lna
cready ready vss 20f

* PORT AND MIXER LOAD
rsource rf_in vss 50
rload rf_out vss 200
cload rf_out vss 150f

.control
set num_threads=1
save i(vsupply) v(ready) v(bias_en)
tran 1n 3u

* Averages run over ten whole clock periods, 0.5 to 1 us powered down and 2.5 to 3 us awake.
meas tran supply_down avg i(vsupply) from=0.5u to=1u
meas tran supply_up avg i(vsupply) from=2.5u to=3u
meas tran ready_at when v(ready)=0.5 rise=1
let ipd_ua = -supply_down * 1e6
let idd_ma = -supply_up * 1e3
let ready_us = ready_at * 1e6 - 1
print ipd_ua idd_ma ready_us
.endc
.end
