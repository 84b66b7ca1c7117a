Scila model bias settling: supply current before and after bias_en rises at 100 ns

.include $ROOT/benches/port_fixture.spice
.include $ROOT/cells/lna_stage.spice
.include $ROOT/cells/scila_lna.spice
.include $ROOT/benches/iip3_chain.spice
.option method=gear reltol=1e-4

ven bias_en 0 dc 0 pwl(0 0 100n 0 101n {vdd})

.control
set num_threads=1
set noaskquit
tran 2e-9 2.1e-6 0 2e-9
wrdata settling.txt -i(vsupply)
quit
.endc

.end
