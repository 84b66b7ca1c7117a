KIT ?= ihp-sg13g2
PDK_ROOT ?= /opt/pdk
KIT_DIR := $(PDK_ROOT)/$(KIT)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check check-kit packages test signoff tables iip3-sweep crossings clean

all: check-kit packages seq

# KIT CHECK
# every build target depends on this, so a wrong or missing kit stops the build before any tool runs
check-kit:
	@if [ "$(KIT)" != "ihp-sg13g2" ]; then \
	  echo "error: kit '$(KIT)' is not supported; Scila is built on ihp-sg13g2" >&2; exit 1; fi
	@if [ ! -d "$(KIT_DIR)/libs.tech/ngspice/models" ] || [ ! -d "$(KIT_DIR)/libs.ref/sg13g2_stdcell" ]; then \
	  echo "error: kit ihp-sg13g2 not found under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; fi

# PYTHON PACKAGES
# Every target that runs Python depends on this, because a fresh machine has none of the packages.
PACKAGES := build/packages.stamp

packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include $(wildcard mk/*.mk)

# TESTS AND SIGN-OFF
test: packages
	$(PYTHON) -m pytest -q

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# BENCHES AT TT
# The ac rows run at -40 and 85 C only, so a second call prints its gain and S11 at 27 C.
TABLE_BENCHES := ac noise sparam iip3 supply startup top bias_loop model logic flow
TABLE_FILTER := grep -v "^row \|^Not a sign-off"

tables: all
	@bash -o pipefail -c 'status=0; \
	  signoff sim signoff/scila.toml $(TABLE_BENCHES) --corner tt -j 8 --out build/tables/tt | $(TABLE_FILTER) || status=1; \
	  signoff sim signoff/scila.toml ac --corner tt --at temp=27 -j 1 --out build/tables/ac_27 | $(TABLE_FILTER) || status=1; \
	  exit $$status'

# RECORDS OUTSIDE CI
iip3-sweep: all
	$(PYTHON) benches/iip3_sweep.py

crossings: all
	$(PYTHON) crossings/run.py

clean:
	rm -rf build
