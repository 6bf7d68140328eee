# 3.2 GHz bang-bang PLL

VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNER ?= tt

.PHONY: setup loop test signoff tables clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# Transistor loop at one corner
loop: setup extract
	$(PYTHON) benches/loop.py --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -v tests

signoff: setup layout extract
	signoff run signoff/dco_core.toml
	signoff run signoff/pll.toml

-include mk/*.mk

clean:
	rm -rf build
