LAYOUT_GDS := build/layout/lna_core.gds
LAYOUT_TECH := $(KIT_DIR)/libs.tech/klayout

.PHONY: layout layout-rules layout-picture

# signoff/lna_core.toml reads the GDS, so the sign-off runs need it built
all: layout
check: layout-rules

layout: $(LAYOUT_GDS) | check-kit

$(LAYOUT_GDS): layout/lna_core.py | check-kit
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(LAYOUT_TECH) klayout -zz -rd output=$@ -r layout/lna_core.py

layout-rules: $(LAYOUT_GDS) layout/rules.py | check-kit packages
	$(PYTHON) layout/rules.py $(LAYOUT_GDS)

# PICTURE FOR THE NOTES
layout-picture: $(LAYOUT_GDS) layout/plot.py | check-kit
	klayout -zz -rd gds=$(LAYOUT_GDS) -rd lyp=$(LAYOUT_TECH)/tech/sg13g2.lyp -rd png=doc/lna_core_layout.png -r layout/plot.py
