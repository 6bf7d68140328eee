# Logic flow

The loop logic (`pll_ctrl` and its modules under `rtl/`, without the cosimulation wrapper) goes through the stock OpenROAD-flow-scripts sky130hd platform by one script, `flow/flow.sh`. The bench `flow` runs that script from scratch and then judges the routed block itself, one Liberty corner at a time.

You run the flow alone with

    flow/flow.sh [BUILD_FOLDER] [TARGET]

where the build folder defaults to `build/flow` and the target to `finish`. Every file the flow writes lies under the build folder, and the flow's own installation (`$FLOW_HOME`) is only read. `make flow` runs the bench into `build/flow`, and the sign-off runs it as the bench `flow` in its own run folder.

## Settings

The configuration is `flow/config.mk` and the constraints are `flow/pll_ctrl.sdc`.

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | Yosys's own reader refuses the unpacked array ports of `aided_start` |
| `ADDER_MAP_FILE` | empty | Yosys's Kogge-Stone carries are faster than the ripple adders of the platform's map |
| `CORNERS` | `slow fast` | the flow repairs setup and hold at both views in one session |
| `SLOW_LIB_FILES` | `sky130_fd_sc_hd__ss_100C_1v60.lib` | stands in for the analog ss corner (1.71 V, 125 °C), which has no view of its own |
| `FAST_LIB_FILES` | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | faster than the analog ff corner (1.89 V, -40 °C) |
| `HOLD_SLACK_MARGIN` | 0.1 ns | covers the difference between the flow's estimate and the extracted result |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30 %, 0.50 | fewer violations in the router's first passes than at 40 % and 0.60 |
| `TNS_END_PERCENT` | 5 | setup repair works on the worst 5 % of failing endpoints, which bounds its time; its last gasp stays on, because it takes the filter's code path over its last 0.1 ns (see below) |
| `FASTROUTE_TCL` | `flow/fastroute.tcl`, 65 % of each layer for global routing | the platform's 80 % left the detailed router about 5,000 first-pass violations; 65 % left 4,200 and saved about a CPU-minute (`doc/attempts/flow_cpu.md`) |
| `PRE_GLOBAL_ROUTE_TCL`, `DETAILED_ROUTE_ARGS` | one access point a pin | pin access with the default of three took 4 CPU-minutes each time it ran |
| `NUM_CORES` | 1 | two threads cost about a third more CPU time for the same result |

The flow takes the SDC's derate of 5 % early and late on cells and nets, so its repairs already see the derate that the bench applies.

## Constraints

| Port | Constraint | Reason |
|---|---|---|
| `clk` | 10 ns clock, driven by a `clkbuf_8` | buffered 100 MHz reference |
| `div` | 9 ns clock, driven by a `clkbuf_8` | the divided DCO reaches about 109 MHz at the top of the ff band |
| `dec` | 0.2 to 1.0 ns after the falling edge of `clk` | the detector's retiming flop is clocked on the falling edge of the reference |
| `run`, `we`, `addr`, `wdata` | 0.3 to 3.0 ns after `clk` | host register port |
| `rdata`, `gear`, `locked`, `fine_rail`, `cal_fail` | 3.0 ns before `clk`, 20 fF | host register port, where `rdata` comes from a register one edge after `addr` |
| `fine_cells`, `fine_low`, `coarse`, `preset`, `div_rst_n`, `bias_en` | 3.0 ns before `clk`, 20 fF | the bank drivers, divider and bias must settle within the cycle |
| `rst_n` | at most 10 ns, no hold check | asynchronous, released through a two-flop synchroniser |

Every input other than the clocks is driven by a `buf_2`. The clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. The Gray-coded count crosses from `div` to `clk` through two flops, and the synchronised reset crosses from `clk` to `div`. Both crossings are held to 9 ns without clock latency and have no hold check.

## How the bench judges the result

The bench reads `6_final.odb` and the flow's extracted `6_final.spef` into a fresh OpenROAD session for each corner (slow, then fast), with only that corner's Liberty loaded. It reads the committed SDC, propagates the clocks and sets a derate of 0.95 early and 1.05 late on cell and net delays. It prints the worst setup and hold slack over both corners. The derate that it prints is read back from the tool: the data arrival of the worst register path is taken with the derate and again without it, and the smaller of the early and late ratios is reported.

The router's violation count is the detailed router's count after its last iteration (`5_2_route.log`). The antenna count comes from `check_antennas` on the routed database. Area is the cell area of every instance except well taps and fillers. Power comes from `report_power` at the typical view (`tt_025C_1v80`) with the extracted parasitics. The figure `power_mw` is OpenSTA's vectorless estimate with every data input toggling on 10 % of clock cycles. That propagation does not converge on this design (it stops at its pass limit), so its combinational part can move by several mW between netlists that behave alike. The locked power is simulated instead (section Locked power). The extraction has one RC corner, which serves both timing corners.

A report or section that is missing or can't be read fails the bench. The parsers have their own tests in `tests/test_flow.py` (`make test-flow`). To judge a flow already run into a folder, use `python3 benches/flow.py --folder FOLDER --judge-only`.

## Locked power

The locked power (`power_locked_mw`) comes from a gate-level simulation of the routed netlist `6_final.v` in lock. The bench compiles the netlist in Icarus Verilog (`iverilog -g2012`) with the kit's functional cell models (`primitives.v` and `sky130_fd_sc_hd.v`, with `FUNCTIONAL` and `UNIT_DELAY=#1`) and the testbench `benches/flow/tb_power.sv`, and runs it in the folder `power` of the run folder. The gates have zero delay and the flops one unit of delay, so the simulation holds no glitches, and the combinational part leaves out the power of glitches.

The testbench releases `rst_n` after four edges of the 100 MHz clock, sets the mode register's `manual` bit through the host port and raises `run`. Manual mode skips the bias wait, the band search and the alignment. In lock the filter and the gear logic run as they do in automatic mode, and the start-up blocks are idle in both. A behavioural plant closes the loop:

| Input | Behaviour in the testbench |
|---|---|
| `dec` | sign of the DCO phase plus Gaussian noise of 1 ps rms, 0.5 ns after the falling edge of `clk` |
| DCO phase | advances by (fine code − 137.3) × 0.975 ps on each edge, that is 312 kHz a step over 10 ns at 3.2 GHz |
| `div` | 100 MHz, rising 1 ns after `clk` while `div_rst_n` is high |
| `we`, `addr`, `wdata` | one write, then idle at address 0, changing 2 ns after `clk` |
| `run` | high from 2 ns after the edge that follows the write |

Once `locked` is high, the testbench waits 500 edges and then dumps a VCD of the netlist over the next 2,000 edges, starting 3.5 ns after an edge. On every edge of that window `locked` must be high and `gear` must be 3. A fresh OpenROAD session loads the typical Liberty, the SDC and the SPEF, reads the VCD with `read_vcd -scope tb_power/dut` and reports the power. At least 99 % of the pins must take their activity from the VCD (`report_activity_annotation`), and the pins left over are the antenna diodes, which have no simulation model. OpenSTA warns that the VCD's period of `div` (10 ns) differs from the SDC's 9 ns. This is expected, because the SDC bounds the top of the band and the divided clock runs at the reference frequency in lock.

The bench fails on a missing netlist, a testbench that does not compile or run, no lock within 4,000 edges of `run`, a window that leaves lock or gear 3, a VCD whose span is not the window or that holds an unknown value, an annotation under 99 % and a power report that can't be parsed. It prints the locked power with its sequential, combinational and clock parts, the share of edges on which `dec` changed in the window, and the vectorless locked estimate (`power_locked_vectorless_mw`, host port and `run` idle, `dec` toggling on half the edges) for comparison only. The simulation, its check and its power session take about 7 CPU-seconds.

The routed block of flow run `/tmp/m1` (the RTL as it stands, with the repair's last gasp still off) gave the figures below, copied to `/tmp/g1` and judged with `python3 benches/flow.py --folder /tmp/g1 --judge-only`. They come from the extracted layout at the tt Liberty, with the activity of the zero-delay simulation.

| Figure | Simulated | Vectorless |
|---|---|---|
| Locked power | 5.17 mW | 15.25 mW |
| Sequential part | 1.90 mW | 2.26 mW |
| Combinational part | 0.60 mW, without glitches | 10.29 mW |
| Clock part | 2.67 mW | 2.69 mW |
| Share of edges on which `dec` changes | 0.29 | 0.5 |
| Pins annotated from the VCD | 99.99 % | |
| Power with every input toggling on 10 % of the edges | | 10.11 mW |

The clock parts agree, so the window's length and the clock's activity are read as intended. The vectorless combinational part is 17 times the simulated one. With the testbench's detector noise set by hand between 0.3 and 30 ps rms (`dec` changing on 0.23 to 0.46 of the edges) and its target code between 136.9 and 137.5, the simulated locked power of the same netlist stayed between 5.16 and 5.24 mW.

## Results

Every figure below comes from the routed and extracted layout of the logic, from the bench `flow` in the sign-off run of the clean-clone `.ci/run` of commit 651a644 (24 December 2026), which runs `python3 benches/flow.py`. The bench has no transistor corner, and sign-off lists it at tt. `signoff sim signoff/pll.toml flow` runs it alone.

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack, 5 % derate (ns) | 0.083 | 2.695 | `flow_setup`, met |
| Worst hold slack, 5 % derate (ns) | 0.232 | 0.112 | `flow_hold`, met |
| Derate read back (%) | 5.00 | 5.00 | `flow_derate`, met |
| Router violations after the last iteration | 0 | | `flow_route`, met |
| Antenna violations | 0 | | `flow_antenna`, met |

| Figure | Value |
|---|---|
| Cell area, without taps and fillers | 73,896 µm² in 8,614 cells |
| Locked power at tt, simulated activity, estimate without glitches | 5.80 mW (clock 2.76, sequential 2.08, combinational 0.96) |
| Power at tt, input activity 0.1, vectorless (not converged) | 18.93 mW |
| Share of edges on which `dec` changed in the locked window | 0.30 |
| CPU time of the flow | 16.89 min |
| CPU time of the bench's own timing and power | 0.39 min |

Flow run `/tmp/fa/f1`, on the same RTL and settings, gave the same slack, area and power in 16.83 CPU-minutes. The settings of commit 1ec057d, with the platform's 80 % of each layer for global routing, gave 0.071 ns of setup slack, 0.149 ns of hold slack and 73,560 µm² in 8,523 cells, with the flow taking 17.19 and 18.14 CPU-minutes in two sign-off runs. The flow is over its budget of 15 CPU-minutes (`signoff/pending`, `flow_cpu_budget`, `doc/attempts/flow_cpu.md`). The setup margin at the slow corner is 0.083 ns on the filter's code path (section Timing closure and `doc/attempts/flow_setup.md`, attempts 9 to 12, which brought in the decision stage and the paired gears).

## Timing closure

The first routed block missed setup by 6.35 ns at the slow corner (run `/tmp/flowhelper/b5`). The worst path of each group at the slow corner, with the derate, was as follows (the same run, timed again in `openroad` on its `6_final.odb` and `6_final.spef` with the committed SDC).

| From | Through | To | Slack (ns) |
|---|---|---|---|
| `dec`, falling edge | integral sum, clamp, proportional sum, rounding, clamp, cell decoder | `fine`, `fine_cells` | -6.34 |
| `gears.gear` | gain select, then the same filter path | `fine_cells` | -5.63 |
| `counter.count` | comparison and bracket update in `band_search` | `search.coarse` | -5.26 |
| `aid.slow` | product of offset and half-beat difference in `aided_start` | `aid.dividend` | -5.25 |
| `dec`, falling edge | integral sum and clamp | `filter.integ` | -3.87 |
| `dec`, falling edge | handover sum | `filter.sum` | -2.41 |
| `addr` | register read select | `rdata` | -1.12 |

No flow setting recovers 6 ns on a 10 ns period, so the fixes are in the RTL, and the section Timing of Loop logic describes them. Each run below is `python3 benches/flow.py --folder RUN` on the RTL of that step, with the flow settings unchanged. Cells exclude fill and tap cells. In runs `/tmp/t5a` and `/tmp/t5c_full` the repair buffers are the instances that the resizer named `place`, `rebuffer`, `split` and `hold` in the final netlist.

| Run | RTL step | Setup, slow (ns) | Setup, fast (ns) | Hold (ns) | Cells | Repair buffers | Area (µm²) | Power (mW) | Flow CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| `/tmp/flowhelper/b5` | before | -6.345 | 0.516 | 0.136 | 6,162 | 1,557 | 54,120 | 12.21 | 16.5 |
| `/tmp/rtltiming/b1` | `dec` last in the filter and bank register, registered gains, folded filter sums | -2.867 | 2.159 | 0.100 | 7,715 | 1,807 | 64,920 | 24.79 | 13.5 |
| `/tmp/rtltiming/b2` | filter sums without shared partial sums, band search choice on its own edge, aided product over two edges | -0.600 | 2.287 | 0.113 | 7,771 | 1,452 | 66,340 | 21.70 | 17.2 |
| `/tmp/rtltiming/b3` | `dec` last in `align` and `gear_ctrl`, cells decoded ahead of the selects, registered half-beat sum, Gray decode in four levels | -0.845 | 2.208 | 0.106 | 8,499 | 1,625 | 69,820 | 24.63 | 17.2 |
| `/tmp/rtltiming/b7` | aided product of three digit products, differences taken from the borrow | -0.122 | 2.463 | 0.097 | 8,308 | 1,455 | 70,710 | 23.39 | 18.9 |
| `/tmp/t5a` | registered read port, gain sums for both signs registered after the gear select | -2.915 | 2.679 | 0.122 | 10,337 | 2,435 | 87,150 | 27.75 | 23.6 |
| `/tmp/t5c_full` | registered read port, gains as in `/tmp/rtltiming/b7` | 0.050 | 3.003 | 0.110 | 8,173 | 1,204 | 69,290 | 24.53 | 14.5 |
| `/tmp/m1` | as `/tmp/t5c_full`, with the clock gates of the register block and the counter's window | -0.046 | 3.136 | 0.102 | 8,359 | 1,358 | 70,960 | 10.11 | 19.7 |
| `/tmp/v2` | as `/tmp/m1`, with the repair's last gasp on | 0.049 | 3.128 | 0.093 | 8,352 | 1,348 | 71,100 | 10.16 | 17.1 |

Run `/tmp/t5c_full` had 0.050 ns of setup slack at the slow corner, and 17 endpoints lay within 0.2 ns. A second run into `/tmp/t5c_rep` gave the same figures, with 15.2 flow CPU-minutes against 14.5. The clock gates (section Clock gates of Loop logic) moved the mapping of the filter by a few tenths of a nanosecond, and run `/tmp/m1` missed by 0.046 ns on the path from `gain_kp` through the code sum to `fine_cells`. With the repair's last gasp on, as the configuration now has it, run `/tmp/v2` met setup with 0.049 ns at the slow corner, and its flow took 17.1 CPU-minutes, over the bench's budget of 15. In `/tmp/m1` the detailed router spent 4.5 CPU-minutes on six violations in a stubborn-tile pass, which `/tmp/v2` did not need. The power column up to `/tmp/t5c_full` is the vectorless estimate with inputs at 0.1, which does not converge (section Locked power). The closest paths of `/tmp/t5c_full` at the slow corner were these:

| From | Through | To | Slack (ns) |
|---|---|---|---|
| `gain_ki` | code sum, clamp | `fine` | 0.050 |
| `filter.sum` | handover code sum, wrap correction, clamp | `fine` | 0.083 |
| `search.count_high` | nearer-band choice in `band_search` | `search.coarse` | 0.120 |
| `filter.sum` | handover sum and selects | `filter.integ` | 0.154 |
| `aid.dividend` | division step in `aided_start` | `aid.remainder` | 0.187 |

Port buffering inserts the kit's delay cell `clkdlybuf4s15_1` at every input and output (the placement log's RSZ-0027 and RSZ-0028), which adds about 1 ns to every path from or to a port at the slow corner. The host's read path from `addr` to `rdata` missed by 1.12 ns in the first run and by 0.84 ns in run `/tmp/rtltiming/b3`. With the read port registered, the path from `addr` to the read register has 1.62 ns of slack and the output 3.42 ns. Folding the gains into registers after the gear select (run `/tmp/t5a`) made the block worse (failure note Gain sums registered after the gear select). The logic's power at the typical corner rose from 12.2 mW to between 21.7 and 27.8 mW with the added arithmetic and registers.
