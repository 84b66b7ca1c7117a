* Scila bias with its loads, opened up for current meters in the main, buffer and DAC feeds
.subckt startup_rig enable supply vss
vmain supply feed 0
XLG in port inductor_q10 l=6.00n
RPORT port vss 50
XLS s vss inductor_q10 l=0.59n
XLD feed d inductor_q10 l=1.8n
XSTAGE in d s vb dacstage vss t0 t1 t2 t3 t4 supply vss lna_stage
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
.ends startup_rig
