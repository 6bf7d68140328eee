# Clock gate on the code registers missed setup

The paired gears first held the code on the first edge of each pair through a clock gate of the kit (`dlclkp_1`) on the filter's code register and the bank register, enabled on every edge except that one. The routed block missed setup at the slow corner by 0.069 ns (flow run `/tmp/fl1`, `python3 benches/flow.py --folder /tmp/fl1`, 24 December 2026), on the filter's code path from `gain_kp[0]` to `fine_cells[4]`, which met by 0.049 ns before the pairs.

The logic of the path did not grow. Its clocks did: the launching flip-flop's clock arrived 1.768 ns after the clock port through four buffers of the ungated tree, and the capturing one's 1.665 ns after it through two buffers, the gate and two more. The clock tree synthesis balanced the gated tree against the rest only to about 0.1 ns, and that skew came straight off a path that has about 0.05 ns to spare. A second run with the repair asked for 0.1 ns of setup margin (`SETUP_SLACK_MARGIN`, run `/tmp/b1`) missed by 0.261 ns.

The pairs now hold without a gate. On the first edge of a pair the gain registers give the filter the proportional gain of the edge before and no integral gain, and a registered direction takes the place of the decision, so that the filter works out the same code again and leaves I as it was (`doc/logic.md`, Filter). Every code register stays on the one clock tree, and the hold costs one mux from `dec`, whose paths had 1.16 ns to spare in run `/tmp/fl1`.
