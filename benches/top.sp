* Scila whole circuit: supply ramp with en low, wake-up by the sequencer, mode changes, gated small tone
.include benches/port_fixture.spice
.include benches/seq_cosim.spice
.include cells/lna_stage.spice
.include cells/scila_lna.spice
.option method=gear reltol=1e-4

* SUPPLY RAMP, EN LOW UNTIL 1 US
vsupply vdd 0 pwl(0 0 0.5u {vdd})
vground vss 0 dc 0
ven en_drive 0 pwl(0 0 1u 0 1.0002u {vdd})
ren en_drive en 1k
vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_drive clk 100

* LOW GAIN FROM 4 US TO 5 US
* Both changes come after the wake-up readings, so they bear on no other row.
vlow gain_low_drive 0 pwl(0 0 4u 0 4.0002u {vdd} 5u {vdd} 5.0002u 0)
rlow gain_low_drive gain_low 1k

* FUSES AT CODE 16
rfuse0 fuse0 vss 10k
rfuse1 fuse1 vss 10k
rfuse2 fuse2 vss 10k
rfuse3 fuse3 vss 10k
rfuse4 fuse4 vdd 10k

* SMALL TONE, ON BEFORE EACH READING
* 40 ns before the readings 1 us and 3 us after en, 25 ns before those 250 ns and 1 us after gain_low
* rises and 250 ns after it falls. Each window closes with its reading, because nothing after a
* reading bears on it. The mode windows are shorter to save run time, and 5 ns is many times the
* output's settling at 5.5 GHz.
vgate gate 0 pwl(0 0 1.96u 0 1.961u 1 2.0u 1 2.001u 0 3.96u 0 3.961u 1 4.0u 1 4.001u 0
+ 4.225u 0 4.226u 1 4.25u 1 4.251u 0 4.975u 0 4.976u 1 5.0u 1 5.001u 0 5.225u 0 5.226u 1 5.25u 1 5.251u 0)
btone tone 0 v = 2m * v(gate) * sin(2 * 3.14159265358979 * 5.5e9 * time)
rsource tone rf_in 50
xfixture rf_in vdd vss port_fixture

* DUT, SEQUENCER AND MIXER LOAD
xdut rf_in rf_out bias_en low_gain t0 t1 t2 t3 t4 vdd vss scila_lna
xseq clk en gain_low fuse0 fuse1 fuse2 fuse3 fuse4 bias_en low_gain t0 t1 t2 t3 t4 ready vdd vss wake_seq_cosim
rload rf_out vss 200
cload rf_out vss 150f

.control
set num_threads=1
* MA's gate rather than its current, because the extracted core's devices are renumbered
save v(rf_in) v(rf_out) v(ready) v(vdd) v(xdut.xstage.ga)
* Truncation error holds the step near 3.5 ps while the tone is on, and the gate's corners are
* breakpoints, so the 1 ns limit only acts between the windows.
tran 10p 5.251u 0 1n
wrdata top.txt v(rf_in) v(rf_out) v(ready) v(vdd) v(xdut.xstage.ga)
.endc
.end
