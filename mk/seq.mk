SEQ_CELLS := $(KIT_DIR)/libs.ref/sg13g2_stdcell
SEQ_LIBERTY := $(SEQ_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELL_SPICE := $(SEQ_CELLS)/spice/sg13g2_stdcell.spice
SEQ_CELL_VERILOG := $(SEQ_CELLS)/verilog

.PHONY: seq buffer-ip3

SEQ_PORTS := clk en gain_low fuse0 fuse1 fuse2 fuse3 fuse4 bias_en low_gain trim0 trim1 trim2 trim3 trim4 ready
SEQ_ROUTED := build/flow/orfs/results/ihp-sg13g2/wake_seq/base/6_final.v

seq: build/seq/wake_seq_cells.spice build/seq/wake_seq.vvp

# ROUTED NETLIST
# The supply bench runs the sequencer as routed, with its clock tree, hold cells and port buffers,
# because those clock with clk while en is low.
$(SEQ_ROUTED): rtl/wake_seq.sv $(wildcard flow/*) | check-kit packages
	$(PYTHON) flow/run.py

build/seq/wake_seq_routed.json: $(SEQ_ROUTED)
	@mkdir -p build/seq
	yosys -q -l build/seq/read_routed.log -p "read_liberty -lib $(SEQ_LIBERTY); read_verilog $<; hierarchy -check -top wake_seq; write_json $@"

build/seq/wake_seq_cells.spice: build/seq/wake_seq_routed.json rtl/cells_spice.py | check-kit packages
	python3 rtl/cells_spice.py $< $(SEQ_CELL_SPICE) --top wake_seq --name wake_seq_cells --ports "$(SEQ_PORTS)" --output $@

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
# The port-referred figure comes from the macro's ac bench, which reads the drawn core.
buffer-ip3: cells/sf_buffer.spice cells/bias_cgm.spice benches/buffer_ip3.sp benches/buffer_ip3.py | layout check-kit packages
	PYTHONPATH=$(CURDIR) python3 benches/buffer_ip3.py
