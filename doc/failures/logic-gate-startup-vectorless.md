# Clock gates of the start-up blocks raised the vectorless power

With a clock gate on each of `band_search`, `align`, `aided_start`, the counter's window and the bias wait, besides the register block, the locked power of run `/tmp/p1B` was 22.92 mW against 13.40 mW before the gates. The sequential part fell from 3.16 to 3.04 mW and the clock part from 3.28 to 2.69 mW, but the combinational part rose from 6.96 to 17.20 mW. With the register block and the counter's window alone (run `/tmp/p1C`) the locked power was 10.30 mW.

The locked figure is OpenSTA's vectorless propagation, and it does not converge on this design. It starts every register at duty 0, carries each register's data activity to its output once a pass, and stops after its limit of 49 passes with changes of over 100 % a pass still left (`sta::set_debug power_activity 1` on the synthesised netlist). The free-running counters are enough to keep it from settling, because the duty of a counter's low bit flips every pass. A register is only updated in a pass in which one of its input pins changed by more than 1 %, so many registers keep early values. A gate whose enable comes from the sequencer's state changes its gated clock's activity every pass, which updates every register behind it in every pass, and the sequencer and the aided start's arithmetic then show activity in the estimate that they do not have in lock. The locked power of the design after clock tree synthesis varied as follows with the set of gates (`flow/flow.sh FOLDER cts` on a copy of the RTL, then the bench's `report_power` at tt after `estimate_parasitics -placement`, in folders under /tmp/p1 that are not kept). These figures run about 1 mW below the routed ones.

| Gates besides the register block and the counter | Locked power (mW) | Combinational part (mW) |
|---|---|---|
| none | 9.54 | 5.26 |
| `band_search` | 16.93 | 11.59 |
| bias wait | 14.39 | 10.12 |
| `aided_start`, without the timeout count in its enable | 12.08 | 8.95 |
| `align`, with the divider reset on the free clock | 14.84 | 10.76 |
| `aided_start` and `align` as above | 15.19 | 10.46 |

The register block alone gave 12.97 mW. The sequential and clock parts fell with every gate added (to 1.46 and 1.68 mW with the aided start gated), so the rise is the estimate's and not the design's. An earlier form of the register block, in which the gated words took `wdata` without a hold in their data path, also raised the estimate, because the propagation copies a register's data duty to its output regardless of its gate, so every word appeared to load the write data on every edge.

The RTL now gates the register block and the counter's window, and each gated register keeps its hold in the data path. A locked power from simulated activity (a SAIF or VCD of the logic bench in lock, read into the same report) would measure the start-up blocks' gates, which the vectorless figure can't.
