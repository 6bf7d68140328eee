# Gain sums registered after the gear select

The filter's code sums add the registered gains, a rounding constant and registered state. To give each sum fewer operands, the gains were folded for both signs of the decision into registers in `pll_ctrl`, where `gain_kp` and `gain_ki` are registered: the integral step (±Ki), 128 ± (Kp + Ki) for the code without handover, 2048 ± (16 Kp + Ki) for the code at a handover, and the two rail constants of the handover code. Each register took its next value from the register block's next gains (`kp_next`, `ki_next`) of the gear that the next edge holds, and `dec` selected between the two gears last. A random comparison of two million edges of the filter against the former RTL agreed on every edge, and the logic bench passed.

The routed block missed setup by 2.92 ns at the slow corner (run `/tmp/t5a`, `python3 benches/flow.py --folder /tmp/t5a`), against 0.12 ns before, with a total of -260 ns. Most failing endpoints were the new registers, reached from `addr` through the write decode, the gear select and a 22-bit sum of three operands, or from `length0` through the gear's end test. The filter's own paths missed too, by up to 2.41 ns from the integrator to itself. The flow took 23.6 CPU-minutes, the area rose from 70,710 to 87,150 µm² and the power from 23.4 to 27.8 mW.

The cause lies in the mapping. ABC maps the whole block at the typical Liberty without the port delays, with area recovery on every path that is shorter than its longest one. A path from a host input (3 ns after the clock, plus the port buffer) is then given as much logic as a path between two flops. The same recovery slowed the filter's own shorter sums, which came out as a ripple carry of `maj3` cells, and the filter's code path was worse than before.

A second form registered only incrementer results (±Ki and 128 ± Kp for each sign) and left the handover code with four operands. With `dec` as a mux between the two gears' results, Yosys's resource sharing (`opt_share`) turned the two incrementers into one incrementer of muxed operands, which put the late decision ahead of the carry chain. With `dec` selecting through AND and OR gates, which `opt_share` leaves alone, the filter's code path was the worst. Timed on `3_place.odb` of `flow/flow.sh FOLDER place` in `openroad` with the slow Liberty, the committed SDC, `estimate_parasitics -placement` and the derate, before the flow's repair, it gave -2.23 ns and -2.26 ns against -0.98 ns for the registered read port alone and -1.52 ns for the RTL before both.

The filter therefore keeps `gain_kp` and `gain_ki` as they were, with the constants inside its sums. A sum that is shorter than the block's longest path gains nothing at the slow corner as long as ABC recovers area on it at the typical one.
