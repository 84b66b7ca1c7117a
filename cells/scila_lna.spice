* Scila analog top: stage, bias, buffer, inductors and decoupling
.subckt scila_lna rf_in rf_out bias_en low_gain t0 t1 t2 t3 t4 vdd vss

* OFF-CORE INDUCTORS
* The loop capacitance is near 165 fF, so Lg is still large and its loss leads the noise figure.
* 6.00 nH puts the S11 minimum and the gain peak at 5.5 GHz at tt and 27 C with typical passives.
XLG rf_in gin inductor_q10 l=6.00n
* 0.59 nH brings the real part back to 50 ohm, because the swing at d feeds back to g through MA
XLS s vss inductor_q10 l=0.59n
* 1.8 nH leaves Ct only 40% of the capacitance at d, so the cap_cmim corners move the tank less
XLD vdd d inductor_q10 l=1.8n

* SECOND-HARMONIC TRAP AT THE SOURCE
* Series resonance near 11 GHz. M1's second-order current at 2f, fed back through Ls, returned
* as IM3 that MA cannot reach. At 5.5 GHz the trap is capacitive, and the reactance at s is
* about 20 ohm against 14.5 ohm for Ls alone.
XLTRAP s strap inductor_q10 l=0.5n
XCTRAP strap vss cap_cmim w=16.6u l=16.6u

XSTAGE gin d s vb idac low_gain t0 t1 t2 t3 t4 vdd vss lna_stage
XBIAS bias_en vb ibuf idac vdd vss bias_cgm
XBUF d rf_out ibuf vdd vss sf_buffer

* SUPPLY DECOUPLING
XCD0 vdd vss cap_cmim w=40u l=40u
XCD1 vdd vss cap_cmim w=40u l=40u
XCD2 vdd vss cap_cmim w=40u l=40u
XCD3 vdd vss cap_cmim w=40u l=40u

.ends scila_lna
