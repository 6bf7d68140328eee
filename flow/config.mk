# PLL logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_ctrl
export PLATFORM = sky130hd

# The cosimulation wrapper stays out
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/bbpll_pkg.sv \
    $(filter-out %/bbpll_pkg.sv %/pll_cosim.sv,$(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SDC_FILE = $(FLOW_DIR)/pll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's full-adder map gives ripple carries. Without it Yosys builds
# Kogge-Stone carries, which take about 3.5 ns off the filter path at the slow corner.
export ADDER_MAP_FILE :=

# Corners
# The kit has no ss view at 1.71 V and 125 C, so ss at 1.60 V and 100 C stands in.
# The ff view at 1.95 V and -40 C is faster than the analog ff corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# Routing
# One access point a pin, in global and detailed routing alike
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pin_access.tcl
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -drc_report_iter_step 5 -min_access_points 1 -verbose 1

# Repair effort
# Setup repair works on the worst 5% of failing endpoints. Its last gasp takes the
# filter's code path over its last 0.1 ns at the slow corner.
export TNS_END_PERCENT = 5

# Global routing capacity
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
