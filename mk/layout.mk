# DCO core layout

LAYOUT_PYTHON ?= build/venv/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_SOURCES := layout/dco_core.py layout/banks.py layout/kitdev.py circuits/dco_core.sp

.PHONY: layout layout-png layout-check

layout: build/gds/dco_core.gds

build/gds/dco_core.gds: $(LAYOUT_SOURCES) $(VENV)/.done
	$(LAYOUT_PYTHON) layout/dco_core.py --out $@

layout-png: build/gds/dco_core.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< doc/img/dco_core_layout.png 800

# DRC and LVS of the drawn core, then its extracted and merged netlists
layout-check: build/gds/dco_core.gds
	signoff run signoff/dco_core.toml --only drc,lvs
	$(MAKE) extract
