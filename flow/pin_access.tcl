# Pin access before global routing

# The router's default of three access points a pin cost 4 CPU-minutes here, and one
# serves because the block routes with room to spare. Global routing calls pin_access
# without arguments, so the command is wrapped.
rename pin_access flow_pin_access
proc pin_access { args } {
  flow_pin_access -min_access_points 1 {*}$args
}
