# Loop logic targets

RTL_PACKAGE := rtl/bbpll_pkg.sv
RTL_SOURCES := $(RTL_PACKAGE) $(filter-out $(RTL_PACKAGE),$(sort $(wildcard rtl/*.sv)))
RTL_BUILD ?= build/rtl
BEHAVIOURAL_FOLDER ?= /tmp/rtl/behavioural
HD_LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: rtl rtl-synth logic-bench behavioural test-logic

rtl: $(RTL_BUILD)/pll_cosim.vvp

$(RTL_BUILD)/pll_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s pll_cosim -o $@ $(RTL_SOURCES)

# Synthesis check: no latch, no multiple driver, every cell from the kit
rtl-synth: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p "read_liberty -lib $(HD_LIBERTY); \
	  read_slang $(RTL_SOURCES) --top pll_ctrl; \
	  hierarchy -check -top pll_ctrl; proc; check -assert; \
	  synth -top pll_ctrl -flatten; select -assert-none t:\$$dlatch t:\$$_DLATCH*; \
	  dfflibmap -liberty $(HD_LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(HD_LIBERTY) -dont_use *lpflow*; opt_clean; \
	  check -assert; select -assert-none t:\$$* ; \
	  tee -o $(RTL_BUILD)/synth_stat.txt stat -liberty $(HD_LIBERTY)"
	grep -E "cells$$|Chip area" $(RTL_BUILD)/synth_stat.txt

logic-bench:
	$(PYTHON) benches/logic.py

behavioural:
	python3 benches/loop_behavioural.py --folder $(BEHAVIOURAL_FOLDER)

test-logic:
	$(PYTHON) -m pytest -q tests/test_filter.py tests/test_rtl.py tests/test_logic_sequencer.py tests/test_logic_bench.py
