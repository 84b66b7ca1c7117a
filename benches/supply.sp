Scila supply current, enabled and powered down with the clock running
.include cells/lna_stage.spice
.include cells/scila_lna.spice
.include $ROOT/build/seq/wake_seq_cells.spice
* trtol=1 keeps the step control off a stall at clock edges at ss and -40 C
.option method=gear trtol=1

* SUPPLY
* The sequencer has a source of its own at the same level, to show its share of the current.
* Every supply ramps up in 50 ns with en low, as the datasheet asks, because the operating
* point of the whole circuit at full supply failed to converge at ss and -40 C.
vsupply vdd 0 pwl(0 0 50n {vdd})
vlogic vdd_logic 0 pwl(0 0 50n {vdd})
vground vss 0 dc 0

* CLOCK AND ENABLE
* en stays low for the first 0.7 us, then the sequencer wakes the macro
* The clock arrives through a kit buffer on its own supply, as from the MCU's clock tree.
* With a source and resistor alone the step control stalled on clk at -40 C.
vclk clk_drive 0 pulse(0 {vdd} 110n 1n 1n 24n 50n)
vclock_supply clock_vdd 0 pwl(0 0 50n {vdd})
rclk clk_drive clk_source 100
xclock clk clk_source clock_vdd vss sg13g2_buf_2
* pin and wire estimate
cclk clk vss 100f
ven en_drive 0 pwl(0 0 0.7u 0 0.7002u {vdd})
ren en_drive en 1k

* FUSES AT CODE 16, HIGH GAIN
* fed from their own source, so that vsupply carries only the macro's current
vfuse fuse_high 0 pwl(0 0 50n {vdd})
rfuse0 fuse0 vss 10k
rfuse1 fuse1 vss 10k
rfuse2 fuse2 vss 10k
rfuse3 fuse3 vss 10k
rfuse4 fuse4 fuse_high 10k
rgain_low gain_low vss 10k

* MACRO
xseq clk en gain_low fuse0 fuse1 fuse2 fuse3 fuse4 bias_en low_gain t0 t1 t2 t3 t4 ready vdd_logic vss wake_seq_cells
xdut rf_in rf_out bias_en low_gain t0 t1 t2 t3 t4 vdd vss scila_lna
cready ready vss 20f

* PORT AND MIXER LOAD
rsource rf_in vss 50
rload rf_out vss 200
cload rf_out vss 150f

.control
set num_threads=1
save i(vsupply) i(vlogic) v(ready) v(bias_en)
tran 1n 2.15u

* Averages run over whole clock periods, ten powered down and five awake, after the bias has settled.
meas tran supply_down avg i(vsupply) from=0.2u to=0.7u
meas tran supply_up avg i(vsupply) from=1.9u to=2.15u
meas tran logic_down avg i(vlogic) from=0.2u to=0.7u
meas tran logic_up avg i(vlogic) from=1.9u to=2.15u
meas tran ready_at when v(ready)=0.5 rise=1
let ipd_ua = -(supply_down + logic_down) * 1e6
let idd_ma = -(supply_up + logic_up) * 1e3
let ipd_logic_ua = -logic_down * 1e6
let ready_us = ready_at * 1e6 - 0.7
print ipd_ua ipd_logic_ua idd_ma ready_us
.endc
.end
