# Crossings of the specification's ranges

CROSSINGS := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES := dco_coarse dco_fine dco_noise bias div32 cml2cmos bbpd
CROSSING_DIR ?= $(CURDIR)/build/crossings
CROSSING_SEEDS ?= 0 $(shell seq 1 20)
CROSSING_NOISE_FLAGS ?= --startup-only
CROSSING_CORE := build/extracted/dco_core_merged.spice
TIME_CPU := /usr/bin/time -f "%U %S" -o

# Figures of each bench's summary line
CROSSING_FIGURES_dco_coarse = f_low_ghz f_high_ghz coarse_step_max_pct overlap_min_steps f_c0_f128_ghz f_c31_f128_ghz
CROSSING_FIGURES_dco_fine = band_top band_bottom step_min_khz step_max_khz carry_mismatch_min_khz \
  carry_mismatch_max_khz carry_kick_max_ps
CROSSING_FIGURES_dco_noise = startup_gain startup_gain_c0 startup_gain_c31 \
  $(if $(findstring startup-only,$(CROSSING_NOISE_FLAGS)),,pn_1mhz_dbc)
CROSSING_FIGURES_bias = $(1).itail_ma $(1).vbp $(1).power_on_us $(1).enable_us $(1).disable_us
CROSSING_FIGURES_div32 = first_edge_n ratio_min ratio_max r1_setup_ps r1_hold_ps r0_setup_ps r0_hold_ps \
  r0_latch_setup_ps div_delay_ps div_glitch_v
CROSSING_FIGURES_cml2cmos = freq_ghz duty_pct div_duty_pct swing_v div_swing_v delay_rise_ps delay_fall_ps
CROSSING_FIGURES_bbpd = offset_ps offset_signed_ps tau_ps

# At the cold crossings with high resistors the tank starts about 1.3 % below its settled frequency, so the
# 1.6 ns runs of the sign-off leave the settling fit a correction over its 0.2 % guard. At ss_cold 2.4 ns
# runs trip the fit's 50 kHz residual guard instead.
CROSSING_COARSE_FLAGS_ss_cold ?= --stop 2.0
CROSSING_COARSE_FLAGS_ff_rc_high ?= --stop 2.4

# Bench commands, from the crossing and the run folder
CROSSING_START_BAND = $(if $(filter ss_%,$(1)),16,19)
CROSSING_COMMAND_dco_coarse = $(PYTHON) benches/dco_coarse.py --corner $(1) --folder $(2) $(CROSSING_COARSE_FLAGS_$(1))
CROSSING_COMMAND_dco_fine = $(PYTHON) benches/dco_fine.py --corner $(1) --folder $(2) --start $(CROSSING_START_BAND)
CROSSING_COMMAND_dco_noise = $(PYTHON) benches/dco_noise.py --corner $(1) --folder $(2) $(CROSSING_NOISE_FLAGS)
CROSSING_COMMAND_bias = $(PYTHON) benches/bias_check.py --corner $(1) --run-dir $(2)
CROSSING_COMMAND_div32 = $(PYTHON) benches/div32_check.py --corners $(1) --freq 3.28e9 --jobs 1 --dir $(2)
CROSSING_COMMAND_cml2cmos = $(PYTHON) benches/cml2cmos_check.py $(1) --jobs 1 --dir $(2)

.PHONY: crossings $(foreach c,$(CROSSINGS),crossing-$(c) $(foreach b,$(CROSSING_BENCHES),crossing-$(c)-$(b)))

# Run every crossing, three benches at once with make -j3
crossings: $(foreach c,$(CROSSINGS),crossing-$(c))

$(CROSSING_CORE):
	$(MAKE) extract

define crossing_rules
crossing-$(1): $(foreach b,$(CROSSING_BENCHES),crossing-$(1)-$(b))
	@cat $(foreach b,$(CROSSING_BENCHES),$(CROSSING_DIR)/$(1)/$(b)/summary.txt) > $(CROSSING_DIR)/$(1)/summary.txt
	@cat $(CROSSING_DIR)/$(1)/summary.txt

$(foreach b,$(filter-out bbpd,$(CROSSING_BENCHES)),crossing-$(1)-$(b)): crossing-$(1)-%: setup | $(CROSSING_CORE)
	@rm -rf $(CROSSING_DIR)/$(1)/$$* && mkdir -p $(CROSSING_DIR)/$(1)/$$*
	@echo "crossing $(1): $$* in $(CROSSING_DIR)/$(1)/$$*"
	@status=0; $(TIME_CPU) $(CROSSING_DIR)/$(1)/$$*/time.txt \
	  $$(call CROSSING_COMMAND_$$*,$(1),$(CROSSING_DIR)/$(1)/$$*) > $(CROSSING_DIR)/$(1)/$$*/bench.log 2>&1 \
	  || status=$$$$?; \
	$(PYTHON) tools/crossing_summary.py --title "$(1) $$*" --status $$$$status --time $(CROSSING_DIR)/$(1)/$$*/time.txt \
	  --log $(CROSSING_DIR)/$(1)/$$*/bench.log $$(call CROSSING_FIGURES_$$*,$(1)) > $(CROSSING_DIR)/$(1)/$$*/summary.txt; \
	done=$$$$?; cat $(CROSSING_DIR)/$(1)/$$*/summary.txt; exit $$$$done

# Nominal detector and the sign-off's mismatch seeds, one after another
crossing-$(1)-bbpd: setup
	@rm -rf $(CROSSING_DIR)/$(1)/bbpd && mkdir -p $(CROSSING_DIR)/$(1)/bbpd
	@echo "crossing $(1): bbpd, seeds $(CROSSING_SEEDS), in $(CROSSING_DIR)/$(1)/bbpd"
	@status=0; for seed in $(CROSSING_SEEDS); do \
	  $(TIME_CPU) $(CROSSING_DIR)/$(1)/bbpd/seed$$$$seed.time $(PYTHON) benches/bbpd.py --corner $(1) --seed $$$$seed \
	    --dir $(CROSSING_DIR)/$(1)/bbpd/seed$$$$seed > $(CROSSING_DIR)/$(1)/bbpd/seed$$$$seed.log 2>&1 || status=1; \
	done; \
	$(PYTHON) tools/crossing_summary.py --title "$(1) bbpd" --status $$$$status \
	  $(foreach s,$(CROSSING_SEEDS),--time $(CROSSING_DIR)/$(1)/bbpd/seed$(s).time \
	  --log $(CROSSING_DIR)/$(1)/bbpd/seed$(s).log) \
	  $(CROSSING_FIGURES_bbpd) > $(CROSSING_DIR)/$(1)/bbpd/summary.txt; \
	done=$$$$?; cat $(CROSSING_DIR)/$(1)/bbpd/summary.txt; exit $$$$done
endef

$(foreach c,$(CROSSINGS),$(eval $(call crossing_rules,$(c))))

# Logic timing at the crossings, on the routed result of the logic's flow
CROSSING_LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
CROSSING_LOGIC_CORNERS := ss_n40C_1v60 ff_100C_1v65
CROSSING_FLOW_DIR ?= build/flow
CROSSING_LOGIC_TOP ?= pll_ctrl
crossing_flow_file = $(shell find $(CROSSING_FLOW_DIR) -name '$(1)' 2>/dev/null | sort | tail -1)

.PHONY: crossings-logic

crossings-logic:
	@mkdir -p $(CROSSING_DIR)/logic
	@test -n "$(call crossing_flow_file,6_final.v)" \
	  || { echo "crossings-logic: no routed 6_final.v under $(CROSSING_FLOW_DIR)"; exit 1; }
	@status=0; for corner in $(CROSSING_LOGIC_CORNERS); do \
	  rc=0; STA_LIBERTY=$(CROSSING_LIBERTY_DIR)/sky130_fd_sc_hd__$$corner.lib STA_TOP=$(CROSSING_LOGIC_TOP) \
	  STA_NETLIST=$(call crossing_flow_file,6_final.v) STA_SDC=$(call crossing_flow_file,6_final.sdc) \
	  STA_SPEF=$(call crossing_flow_file,6_final.spef) \
	  sta -no_init -exit tools/crossing_sta.tcl > $(CROSSING_DIR)/logic/$$corner.log 2>&1 || rc=$$?; \
	  $(PYTHON) tools/crossing_summary.py --title "logic $$corner" --status $$rc \
	    --log $(CROSSING_DIR)/logic/$$corner.log setup_slack_ns hold_slack_ns setup_tns_ns hold_tns_ns || status=1; \
	done; exit $$status
