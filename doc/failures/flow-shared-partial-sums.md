# Shared partial sums chained the filter's adders

With `dec` taken last (failure note Filter path from the late decision), the filter's code was written as one sum for each decision, with the rounding and the handover's shift folded in: the integrator, the integral gain, the proportional gain and 128 for the code without handover, and the mean, the integrator, the integral gain, 16 times the proportional gain and 2048 for the code at a handover. A right shift of the whole sum then gives the code, and a carry out of 20 bits corrects the mean's wrap. The routed block still missed by 2.87 ns at the slow corner (run `/tmp/rtltiming/b1`). The worst path ran from `gain_ki` through two carry chains in a row into `fine_cells`.

Each folded sum began with the same partial sum as the integrator's own step (integrator plus integral gain) or as the handover sum (mean plus integrator). Yosys merges equal cells before it gathers additions into carry-save trees, and a partial sum with a second user stays a separate adder, so each folded sum became two adders in series.

Every sum is now written in an order that shares no partial sum with another, and each becomes one carry-save tree and one carry chain. The next run gave -0.60 ns at the slow corner (run `/tmp/rtltiming/b2`, which also held the sequencer changes of failure note Sequencer paths over one cycle at the slow corner). A random comparison of two million edges of the filter alone against the former RTL, with the mean and integrator set at random so that the mean's wrap occurs, agreed on every edge.
