Scila model two tones: v(rf_in) and v(rf_out) for a3 at the code and mode given

.include $ROOT/benches/port_fixture.spice
.include $ROOT/cells/lna_stage.spice
.include $ROOT/cells/scila_lna.spice
.include $ROOT/benches/iip3_chain.spice

* Trapezoidal steps of 3 ps gave the same IIP3 as the iip3 bench's 1 ps gear steps within 0.03 dB
* at tt and code 16, in under half the time. The spread over step and method was 0.1 dB.
.option method=trap reltol=1e-4

ven bias_en 0 dc {vdd}

.control
set num_threads=1
set noaskquit
save v(rf_in) v(rf_out)
tran 3e-12 23e-9 0 3e-12
wrdata tones.txt v(rf_in) v(rf_out)
quit
.endc

.end
