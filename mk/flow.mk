# Logic flow targets

FLOW_BUILD ?= build/flow

.PHONY: flow test-flow

# Flow from scratch, then its own timing
flow: setup
	$(PYTHON) benches/flow.py --folder $(FLOW_BUILD)

test-flow: setup
	$(PYTHON) -m pytest -q tests/test_flow.py
