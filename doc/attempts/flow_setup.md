# Logic setup slack at the slow corner

The row `flow_setup` asks for no negative setup slack at the slow and fast Liberty with a 5 % derate, early and late, on cells and nets, with the logic clocked at 100 MHz. The slow view is the kit's `sky130_fd_sc_hd__ss_100C_1v60`, the nearest hot slow view that bounds the specification's 1.71 V. Every figure below comes from `python3 benches/flow.py --folder FOLDER` on the routed layout with the flow's extracted parasitics (`doc/flow.md`), run on 23 and 24 December 2026. The folders lay under /tmp and are not kept.

## Attempts

| # | RTL change | Setup, slow | Setup, fast | Hold | Cells | Repair buffers | Area | Power, inputs at 0.1 | Flow CPU |
|---|---|---|---|---|---|---|---|---|---|
| 0 | as built, flow settings only (`doc/failures/flow-ripple-adders.md`, `flow-cpu-time.md`) | -6.345 ns | 0.516 ns | 0.136 ns | 6,162 | 1,557 | 54,120 µm² | 12.21 mW | 16.5 min |
| 1 | the detector's decision taken last in the filter and the bank registers, gains registered from the next gear, filter sums folded (`doc/failures/flow-dec-half-cycle.md`) | -2.867 ns | 2.159 ns | 0.100 ns | 7,715 | 1,807 | 64,920 µm² | 24.79 mW | 13.5 min |
| 2 | no shared partial sums in the filter; the band search's choice on an edge of its own; the aided start's product over two edges (`flow-shared-partial-sums.md`, `flow-sequencer-paths.md`) | -0.600 ns | 2.287 ns | 0.113 ns | 7,771 | 1,452 | 66,340 µm² | 21.70 mW | 17.2 min |
| 3 | the decision last in `align` and `gear_ctrl` too, fine cells decoded early, the half-beat sum registered, the Gray decode in four levels | -0.845 ns | 2.208 ns | 0.106 ns | 8,499 | 1,625 | 69,820 µm² | 24.63 mW | 17.2 min |
| 4 | the aided product as three digit products; differences and the divider's test from a subtraction's borrow | -0.122 ns | 2.463 ns | 0.097 ns | 8,308 | 1,455 | 70,710 µm² | 23.39 mW | 18.9 min |
| 5 | a registered read port; the gain sums for both signs registered after the gear select (`doc/failures/flow-gain-sums.md`) | -2.915 ns | 2.679 ns | 0.122 ns | 10,337 | 2,435 | 87,150 µm² | 27.75 mW | 23.6 min |
| 6 | the registered read port alone, with the gains of attempt 4 | 0.050 ns | 3.003 ns | 0.110 ns | 8,173 | 1,204 | 69,290 µm² | 24.53 mW | 14.5 min |
| 7 | the clock gates of the register block and the counter's window, beside attempt 6 (`doc/attempts/logic_power.md`) | -0.046 ns | 3.136 ns | 0.102 ns | 8,359 | 1,358 | 70,960 µm² | 10.11 mW | 19.7 min |
| 8 | attempt 7 with the repair's last gasp on (flow setting) | 0.049 ns | 3.128 ns | 0.093 ns | 8,352 | 1,348 | 71,100 µm² | 10.16 mW | 17.1 min |
| 9 | the decision stage of gears 0 and 1 and the pairs of gears 2 and 3, with a clock gate on the code registers for the pair's first edge (`doc/failures/flow-code-gate-skew.md`) | -0.069 ns | 3.004 ns | 0.144 ns | 8,756 | 1,432 | 75,380 µm² | 6.87 mW | 20.1 min |
| 10 | attempt 9 with the repair asked for 0.1 ns of setup margin (flow setting `SETUP_SLACK_MARGIN`, not kept) | -0.261 ns | 3.069 ns | 0.093 ns | 8,799 | 1,479 | 75,490 µm² | 6.99 mW | 21.5 min |
| 11 | no gate: the pair's first edge repeats the step of the edge before through the gain registers and a registered direction | -0.165 ns | 2.863 ns | 0.113 ns | 8,853 | 1,485 | 75,260 µm² | 8.72 mW | 27.8 min |
| 12 | attempt 11 with the bank register's held code selected inside the filter, so that the code path ends in one select | 0.059 ns | 2.836 ns | 0.105 ns | 8,384 | 1,087 | 72,210 µm² | 17.93 mW | 17.3 min |

Attempts 1 and 2 keep every edge of the filter bit-exact with the model's copy. The sequencer's two new edges (the band search's choice and the aided start's scaling) are in the model's copy too, and the logic bench passes on each. A random comparison of attempt 4 against the RTL before attempt 1 gave no mismatch in 400,000 edges of the whole design and 2,000,000 edges of the filter.

Attempts 9 to 12 ran on 24 December 2026 (folders `/tmp/fl1`, `/tmp/b1`, `/tmp/fl3` and `/tmp/fl4`). Each RTL step agreed with the model's bit-exact logic in `tests/test_rtl.py`, and the logic bench passed on each. A form of attempt 12 that held each filter instance's gain as 128 ± Kp, to take the rounding constant out of the code sum, put the handover sum's sign into 24 bits and stood at -1.05 ns after global routing (folder `/tmp/fl5`), so it was stopped and not kept.

Attempts 5 and 6 ran on 24 December 2026 (folders `/tmp/t5a` and `/tmp/t5c_full`). Their repair buffers are the instances that the resizer named `place`, `rebuffer`, `split` and `hold` in the final netlist. The registered read port returns `rdata` one edge after the edge that samples `addr`. The model's copy (`PllLogic.rdata`), the logic bench and the register replay of `tests/test_rtl.py` take the same latency, and both fail on the combinational port of attempt 4. The filter of attempt 5 agreed with that of attempt 4 on 2,000,000 random edges, with the mean set at random so that its wrap occurs. The logic bench passes on both attempts.

## What still misses

No setup path misses in attempt 12 with the gains as built, the RTL and settings as they stand (folder `/tmp/fl6` and the sign-off run of the clean-clone `.ci/run` of commit e1d28a0, 24 December 2026, both 0.071 ns). With global routing at 65 % of each layer (`doc/attempts/flow_cpu.md`, attempt 3), the same RTL meets it by 0.083 ns (folder `/tmp/fa/f1` and the sign-off run of commit 651a644). The slow corner's worst path is the filter's code path from the gain registers to the bank register. Before the stage and the pairs, attempt 8 had 0.049 ns on the same path (folder `/tmp/v2`). Attempt 7 differs from attempt 6 only by the clock gates, which move no logic path, yet the mapping of the filter moved by 0.1 ns, and the margin of either sign is of that size. The power column is the vectorless estimate with every input at 0.1, which does not converge on this design, so it does not compare between attempts (`doc/flow.md`, Locked power).

The flow's CPU time is over the bench's budget of 15 minutes in attempts 7 and 8. Detailed routing takes 12 CPU-minutes of the 17, in four passes from about 5,000 first-pass violations to none, and in attempt 7 a stubborn-tile pass added 4.5 minutes for six violations. Lowering `PLACE_DENSITY` to 0.40 gave -0.043 ns and 17.8 minutes, and raising it to 0.60 gave -0.166 ns and 18.1 minutes (folders `/tmp/v1` and `/tmp/v3`). The flow's time stands in `signoff/pending` (`flow_cpu_budget`), with its attempts in `doc/attempts/flow_cpu.md`.
