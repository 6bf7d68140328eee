# Extraction of the drawn DCO core

EXTRACT_CONFIG := build/extract/dco_core.toml

.PHONY: extract

# Magic's flat extraction, then its parallel fingers merged for simulation
# signoff extract copies a cell's own netlist where its configuration names one as extracted,
# so Magic's extraction is taken through a copy of the configuration without that key.
extract: layout setup
	mkdir -p $(dir $(EXTRACT_CONFIG))
	grep -v '^extracted *=' signoff/dco_core.toml > $(EXTRACT_CONFIG)
	signoff extract $(EXTRACT_CONFIG) dco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/dco_core.spice build/extracted/dco_core_merged.spice
