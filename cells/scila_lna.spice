* Scila analog top: stage, bias, buffer, inductors and decoupling
.subckt scila_lna rf_in rf_out bias_en t0 t1 t2 t3 t4 vdd vss

* OFF-CORE INDUCTORS
* The loop capacitance is near 165 fF, so Lg is still large and its loss leads the noise figure.
* 5.0 nH puts the input resonance a little above 5.5 GHz at tt for the same reason as the tank.
XLG rf_in gin inductor_q10 l=5n
XLS s vss inductor_q10 l=0.42n
XLD vdd d inductor_q10 l=1.2n

XSTAGE gin d s vb idac t0 t1 t2 t3 t4 vdd vss lna_stage
XBIAS bias_en vb ibuf idac vdd vss bias_cgm
XBUF d rf_out ibuf vdd vss sf_buffer

* SUPPLY DECOUPLING
XCD0 vdd vss cap_cmim w=40u l=40u
XCD1 vdd vss cap_cmim w=40u l=40u
XCD2 vdd vss cap_cmim w=40u l=40u
XCD3 vdd vss cap_cmim w=40u l=40u

.ends scila_lna
