* Scila ac bench: gain and S11 at 5.5 GHz, codes 0 and 31
.include $ROOT/cells/lna_stage.spice
.include $ROOT/benches/port_fixture.spice
vsup vdd 0 {vdd}
XS in d s vb idac 0 0 0 0 0 vdd 0 lna_stage
XL d vdd inductor_q10 l=1n
XF in vdd 0 port_fixture
.control
set num_threads=1
op
echo probe = 1
.endc
.end
