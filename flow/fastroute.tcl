# Global routing capacity

# The platform's own script sets the layers and keeps 80 % of each for global routing.
# Keeping 65 % here took the detailed router's first-pass violations from about 5,000
# to 4,200, and its time with them. 50 % took them to 3,750 but lost setup slack to detours.
source $::env(PLATFORM_DIR)/fastroute.tcl
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.35
