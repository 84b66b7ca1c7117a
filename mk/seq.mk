SEQ_CELLS := $(KIT_DIR)/libs.ref/sg13g2_stdcell
SEQ_LIBERTY := $(SEQ_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELL_SPICE := $(SEQ_CELLS)/spice/sg13g2_stdcell.spice
SEQ_CELL_VERILOG := $(SEQ_CELLS)/verilog

.PHONY: seq buffer-ip3

seq: build/seq/wake_seq_cells.spice build/seq/wake_seq.vvp

# SYNTHESIS
build/seq/wake_seq.json: rtl/wake_seq.sv rtl/synth.tcl | check-kit
	@mkdir -p build/seq
	SEQ_LIBERTY=$(SEQ_LIBERTY) SEQ_OUT=build/seq yosys -q -l build/seq/synth.log -c rtl/synth.tcl

build/seq/wake_seq_cells.spice: build/seq/wake_seq.json rtl/cells_spice.py | check-kit
	python3 rtl/cells_spice.py $< $(SEQ_CELL_SPICE) --top wake_seq --name wake_seq_cells --output $@

# ICARUS MODULE FOR D_COSIM
# The clock gate's model is cut out of the kit's library, since Icarus rejects other cells in that file.
build/seq/sg13g2_lgcp_1.v: rtl/wake_seq.sv | check-kit
	@mkdir -p build/seq
	{ echo '`timescale 1ns/10ps'; \
	  awk '/^`ifdef _udp_def_ihp_latch_$$/,/^`endif/' $(SEQ_CELL_VERILOG)/sg13g2_udp.v; \
	  awk '/^module sg13g2_lgcp_1 /,/^endmodule/' $(SEQ_CELL_VERILOG)/sg13g2_stdcell.v; } > $@
	@grep -q '^endmodule' $@ || { echo "error: no sg13g2_lgcp_1 in the kit's Verilog" >&2; exit 1; }

build/seq/wake_seq.vvp: rtl/wake_seq.sv build/seq/sg13g2_lgcp_1.v
	iverilog -g2012 -s wake_seq -o $@ $^

# BUFFER TWO-TONE RECORD
buffer-ip3: cells/sf_buffer.spice cells/bias_cgm.spice benches/buffer_ip3.sp benches/buffer_ip3.py | check-kit
	PYTHONPATH=$(CURDIR) python3 benches/buffer_ip3.py
