# Datasheet plots

DATASHEET_RUN ?= build/signoff/pll

.PHONY: datasheet-plots

# Redraw the datasheet's plots from a sign-off run folder
datasheet-plots: setup
	$(PYTHON) tools/plot_datasheet.py $(DATASHEET_RUN)
