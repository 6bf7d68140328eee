# Loop logic targets

RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_BUILD ?= build/rtl
BEHAVIOURAL_FOLDER ?= /tmp/rtl/behavioural

.PHONY: rtl behavioural test-logic

rtl: $(RTL_BUILD)/pll_cosim.vvp

$(RTL_BUILD)/pll_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s pll_cosim -o $@ $(RTL_SOURCES)

behavioural:
	python3 benches/loop_behavioural.py --folder $(BEHAVIOURAL_FOLDER)

test-logic:
	python3 -m pytest -q tests/test_filter.py tests/test_rtl.py
