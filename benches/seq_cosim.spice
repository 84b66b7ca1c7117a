* Wake-up sequencer RTL in Icarus, bridged to the analog pins through kit buffers
.subckt wake_seq_cosim clk en gain_low fuse0 fuse1 fuse2 fuse3 fuse4 bias_en low_gain t0 t1 t2 t3 t4 ready vdd vss

* INPUT BRIDGES
* Every bridge and the RTL get their own delays, because XSPICE assumes 1 ns otherwise.
* Both thresholds sit at vdd/2, because the unknown state between two thresholds reached Icarus
* as an extra clock edge and the settle count ran twice as fast.
AIN [%vd(clk vss) %vd(en vss) %vd(fuse4 vss) %vd(fuse3 vss) %vd(fuse2 vss) %vd(fuse1 vss) %vd(fuse0 vss)
+ %vd(gain_low vss)]
+ [clk_d en_d fuse4_d fuse3_d fuse2_d fuse1_d fuse0_d gain_low_d] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* RTL
* The module's inputs are clk, en, fuse[4:0], gain_low and its outputs bias_en, trim[4:0], ready,
* low_gain, in that bit order.
ASEQ [clk_d en_d fuse4_d fuse3_d fuse2_d fuse1_d fuse0_d gain_low_d]
+ [bias_en_d t4_d t3_d t2_d t1_d t0_d ready_d low_gain_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/wake_seq.vvp"] delay=10p

* OUTPUT BRIDGES
AOUT [bias_en_d t4_d t3_d t2_d t1_d t0_d ready_d low_gain_d]
+ [bias_en_a t4_a t3_a t2_a t1_a t0_a ready_a low_gain_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p

* PIN DRIVERS
XBBIAS bias_en bias_en_a vdd vss sg13g2_buf_1
XBT0 t0 t0_a vdd vss sg13g2_buf_1
XBT1 t1 t1_a vdd vss sg13g2_buf_1
XBT2 t2 t2_a vdd vss sg13g2_buf_1
XBT3 t3 t3_a vdd vss sg13g2_buf_1
XBT4 t4 t4_a vdd vss sg13g2_buf_1
XBREADY ready ready_a vdd vss sg13g2_buf_1
XBLOW low_gain low_gain_a vdd vss sg13g2_buf_1

.ends wake_seq_cosim
