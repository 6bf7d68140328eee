# Sequencer paths over one cycle at the slow corner

Once the filter paths were shorter, the routed block at the slow corner still missed on paths of the sequencer that ran at most once a search (runs `/tmp/flowhelper/b5` and `/tmp/rtltiming/b1`):

| Path | Slack (ns) | Cause |
|---|---|---|
| `aid.slow` to `aid.dividend` | -5.50 | difference of the half beats and an 8 by 11 bit product in one edge |
| `counter.count` to `search.coarse` | -5.08 | the bracket update and the nearer-band comparison of two distances after the count |
| `aid.fast` to `aid.remainder` | -2.51 | sum of the half beats ahead of each division step |
| `dec` to `aligner.preset` | -2.74 | the bracket and preset arithmetic after the late decision |
| `counter.sync2` to `counter.count` | -2.06 | the Gray decode mapped as a chain of 15 exclusive-or gates |

The fixes are as follows. `aided_start` takes the difference and the sum of the half beats into registers on the edge that ends the slow half beat, forms three partial products of the difference's digits on the PREPARE edge and adds them on a new SCALE edge, and takes each division step's comparison from the borrow of its subtraction. `band_search` compares the two distances on an edge of its own after the last count, from the registered bracket. `align` works out its bracket and preset for both decisions and lets `dec` select. `freq_counter` decodes the Gray code as a prefix of four levels.

The aided start and the band search now take one edge more each. `model/pll_ctrl.py` has the same edges, and the logic bench compares every output on every edge. The planted fault of the band search was moved to the comparison's new place, and the logic bench still fails on it (8 of 12 cases missed).
