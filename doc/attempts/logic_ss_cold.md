# Logic setup at the cold slow crossing

The specification's ranges allow the slow process at -40 °C and 1.71 V. The kit's slow Liberty at -40 °C has views at 1.60 and 1.76 V but none at 1.71 V, and the cells at 1.60 V are slower at -40 °C than at 100 °C. The flow repairs setup at `ss_100C_1v60`. `make crossings-logic CROSSING_FLOW_DIR=FOLDER/orfs CROSSING_LOGIC_CORNERS="ss_n40C_1v60 ss_n40C_1v76"` times a routed flow at both cold views with OpenSTA, the extracted parasitics and the 5 % derate.

## Attempts

| # | Change | Setup at `ss_n40C_1v60` | Setup at `ss_n40C_1v76` | Setup at the flow's slow corner | Flow CPU |
|---|---|---|---|---|---|
| 0 | as in commit 1ec057d (flow run `/tmp/fl6`, same as the sign-off's) | -2.056 ns | 0.745 ns | 0.071 ns | 17.2 min |
| 1 | the cold view at 1.60 V as a third corner of the flow, so that its repairs see it (`CORNERS = slow cold fast`, folder `/tmp/fa/f3`) | -1.821 ns | 1.121 ns | -0.464 ns | 20.92 min |
| 2 | ABC given the period that the slow corner leaves at the typical Liberty (`ABC_CLOCK_PERIOD_IN_PS = 4500`, folder `/tmp/fa/f6`) | -2.056 ns | 0.745 ns | 0.071 ns | 17.50 min |
| 3 | global routing at 65 % of each layer, as now built (folder `/tmp/fa/f1`, `doc/attempts/flow_cpu.md`) | -2.038 ns | 0.677 ns | 0.083 ns | 16.83 min |

The routed logic of earlier RTL gave -2.683 ns (run b7, before the registered read port and the clock gates) and -2.451 ns (run `/tmp/v2`, before the decision stage and the paired gears) at the view of 1.60 V (`doc/crossings.md`, Logic at the crossings). Attempt 2 changed nothing: the platform's ABC speed script has no delay target, so the netlist came out with the same cells, area and slack. All ran on 24 December 2026.

## Why it still misses

The worst path of attempt 3 at 1.60 V and -40 °C runs from `gain_kp[0]` through the filter's code sum, its clamp and the cell decode into `filter.fine[6]`: 19 cells after the flop, four of them repair buffers, and 10.6 ns from the flop's output against 9.5 ns left by the clock tree, uncertainty and setup. The same path meets the flow's slow corner with 0.083 ns, so the cold view is about a fifth slower than the hot one for these cells. Repairs that see the cold view (attempt 1) gain 0.2 ns there and lose 0.5 ns at the hot view, so the flow's repair can't close it. The path needs fewer logic levels, for example a code sum of two operands with the gains and rounding constant folded ahead, which `doc/failures/flow-gain-sums.md` tried once without success.

Linear between the two cold views, the slack at 1.71 V is about -0.17 ns. Cell delay falls faster than linearly as the supply rises, so the true figure lies above that line, but no view of the kit gives it.
