PLOTS := doc/plot_sweep.png doc/plot_modes.png doc/plot_iip3_code.png doc/plot_wake.png
VALUES ?= build/signoff/scila/spec/values.csv
CORE_VALUES ?= build/signoff/lna_core/spec/values.csv

.PHONY: plots datasheet

plots: $(PLOTS)

# SIMULATIONS FOR THE PLOTS
# The top bench takes several minutes on one core, so it runs at 27 C alone.
build/plots/sweep.done: benches/sweep.sp benches/plots.toml benches/port_fixture.spice $(wildcard cells/*.spice) | layout check-kit packages
	rm -f $@
	signoff sim benches/plots.toml sweep --corner tt -j 1 --out build/plots/sweep
	touch $@

build/plots/top.done: benches/top.sp benches/top_post.py benches/seq_cosim.spice $(wildcard cells/*.spice) | layout seq check-kit packages
	rm -f $@
	signoff sim signoff/scila.toml top --corner tt --at temp=27 -j 1 --out build/plots/top
	touch $@

# PLOTS
doc/plot_sweep.png: build/plots/sweep.done doc/plots.py | packages
	$(PYTHON) doc/plots.py sweep build/plots/sweep $@

doc/plot_modes.png: build/plots/sweep.done doc/plots.py | packages
	$(PYTHON) doc/plots.py modes build/plots/sweep $@

doc/plot_iip3_code.png: doc/results/iip3_sweep.md doc/plots.py | packages
	$(PYTHON) doc/plots.py iip3 $< $@

doc/plot_wake.png: build/plots/top.done doc/plots.py | packages
	$(PYTHON) doc/plots.py wake build/plots/top $@

# CHARACTERISTICS TABLE
# Reads the figures of the last whole sign-off run, so run `make signoff` first.
datasheet: doc/characteristics.py | packages
	$(PYTHON) doc/characteristics.py $(VALUES) --core $(CORE_VALUES)
