# Tail unit can't carry 100 uA

A DC sweep of one tail unit (sky130_fd_pr__pfet_01v8, W = 5 um, L = 1 um, source at vdd, drain at 0.7 V) gave 101 uA at tt, 84 uA at ss and 128 uA at ff with its gate at 0 V. The planned 40 units at 100 uA each would need the gate at ground, so the tail would be a switch, not a current source, and could not reach 4 mA at ss. The cause is the 1 V threshold of pfet_01v8 at L = 1 um. The bias is therefore built for 25 uA a unit (VSG near 1.4 V, vbp near 0.42 V), which needs 160 tail units for 4 mA. The tail in `circuits/dco_core.sp` must change from m=40 to m=160 to get 4 mA from this bias.
