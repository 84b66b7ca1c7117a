VALUES ?= build/signoff/scila/spec/values.csv

.PHONY: trim model-params

# RECORD OUTSIDE CI
# model bench at three corners and three temperatures, the search on the model, doc/results/trim.md
trim: all
	$(PYTHON) benches/trim_record.py --values $(VALUES)

# PARAMETERS FOR THE LOGIC BENCH
# model/scila_lna_tt.params is the model bench's own output at tt and 27 C, committed with its generator
model-params: all
	signoff sim signoff/scila.toml model --corner tt --at temp=27 -j 1 --out build/model_params
	cp build/model_params/spec/model/tt_temp_27*/scila_lna.params model/scila_lna_tt.params
