.PHONY: flow logic

# STOCK OPENROAD FLOW
# Runs in build/flow, outside signoff. FLOW_HOME must name the stock flow.
flow: rtl/wake_seq.sv flow/config.mk flow/wake_seq.sdc flow/run.py | check-kit packages
	$(PYTHON) flow/run.py

# SEQUENCER BENCHES IN ICARUS
logic: rtl/wake_seq.sv benches/logic_tb.sv benches/reset_tb.sv benches/logic.py | check-kit packages
	$(PYTHON) benches/logic.py
