# Filter path from the late decision

The routed logic missed setup by 6.35 ns at the slow corner with the 5 % derate (run `/tmp/flowhelper/b5`). The worst path started at `dec` and ran through the integral sum, its clamp, the handover sum, the proportional sum, the rounding, the second clamp and the cell decoder to the bank register. The detector's decision is retimed on the falling edge of the reference, so it arrives about 6 ns into the 10 ns cycle and leaves only the second half of the cycle for the whole chain. The next worst path started at the gear register and went through the gain select into the same chain.

Every register that follows `dec` now has its next value worked out for both decisions from registered values, and `dec` only selects one of the two just ahead of the register. This covers the filter's integrator, mean and code, the bank's fine code and cells, the gear controller's counts, gear and lock count, the alignment's bracket and preset, and the aided start's code. The gains of the gear that the next edge holds are registered (`gain_kp`, `gain_ki`), so the gear select no longer feeds the filter's adders. Every edge computes the same values as before, and the logic bench, the register replay of `tests/test_rtl.py` and a random comparison of 400,000 edges against the former RTL agreed on every edge.

With the filter's decision last, Kp and Ki registered and the filter's sums folded (failure note Shared partial sums chained the filter's adders), the same flow gave -2.87 ns at the slow corner (run `/tmp/rtltiming/b1`).
