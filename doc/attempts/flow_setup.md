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

Attempts 1 and 2 keep every edge of the filter bit-exact with the model's copy. The sequencer's two new edges (the band search's choice and the aided start's scaling) are in the model's copy too, and the logic bench passes on each. A random comparison of attempt 4 against the RTL before attempt 1 gave no mismatch in 400,000 edges of the whole design and 2,000,000 edges of the filter.

## What still misses

In attempt 3 the worst paths at the slow view were the register read from `addr` to `rdata` (-0.84 ns, with ORFS's delay cells as port buffers on both ends), the rounding after the registered Kp into the fine cells (-0.71 ns), the handover sum into the integrator (-0.59 ns) and the aided product (about -0.3 ns). Attempt 4 removed most of the last and moved the rest. The flow's repair then runs on paths that it cannot fix, which brings its CPU to 18.9 minutes against the bench's budget of 15.

The next steps are a registered read port (one edge of read latency, which the host bus allows), the rounding constant folded into the registered Kp (128 ± Kp), and the handover sum over two edges in the sequencer's handover, each with the model's copy and the logic bench. The logic's power rose with the added registers and adders; clock gating of the register block and of the sequencer's idle blocks is the lever for it (`signoff/pending`, power_with_logic).
