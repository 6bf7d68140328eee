# Loop logic

The loop logic runs on the buffered 100 MHz reference. Its top, `pll_ctrl`, holds a start-up sequencer, a proportional-integral filter whose gains shift through four gears, a frequency counter, a coarse-band search, a divider alignment, a frequency-aided start for the fallback, and a register block. Each rising edge the filter takes the retimed detector decision `dec` and writes the fine code. One register stage drives every bank bit, so that all bits of a code step switch on the same edge.

The reset `rst_n` is asynchronous and active low. `pll_ctrl` releases it on the second reference edge after `rst_n` rises, so the first edge that acts is the third.

## Sequencer

After reset the sequencer turns on the bias, searches the coarse band, aligns the divider and closes the loop. In the fallback it runs the frequency-aided start before it closes the loop.

| State | Code in `status[7:5]` | What happens | Leaves when |
|---|---|---|---|
| idle | 0 | bias off, divider held in reset | the next edge (stays while `manual` is set) |
| bias | 1 | `bias_en` high, divider held, waits `bias_wait` edges | the wait ends |
| search | 2 | divider runs, `band_search` with the fine code at 128 | done, or `cal_fail` |
| align | 3 | `align` searches the divider preset | done |
| aided | 4 | fallback only: `aided_start` corrects the fine code | done |
| track | 5 | filter and gears run | `locked` rises |
| locked | 6 | filter and gears run | `locked` falls (back to track) |
| cal_fail | 7 | codes held (coarse at 0 or 31, fine at 128) | reset |

A loss of lock never restarts the search. It only sends the filter back to gear 0, whose gains pull a relock's frequency error in within a few cycles. Setting `manual` sends the sequencer to idle, and clearing it starts the sequence again from idle. Set `manual` only while the sequencer is in idle, track, locked or cal_fail, because a search or alignment in progress is not stopped.

## Band search and frequency counter

`freq_counter` counts rising edges of `div` in a 16-bit counter clocked by `div` itself. The count crosses to the reference domain in Gray code through two flip-flops, and a window of exactly 2048 reference edges is the difference of two samples. On frequency the count is 2048, and one count is 0.049%.

`band_search` measures coarse code 0 (the highest band) and then code 31 (the lowest) at fine code 128. A count below 2048 at code 0, or above 2048 at code 31, raises `cal_fail` and holds that code. Otherwise it halves the bracket until the two codes either side of the target are adjacent, and keeps the one whose count is nearer 2048 (the lower code on a tie). That last comparison takes one edge of its own after the last count, from the registered counts. Each measurement waits 9 edges after the code change and counts for 2048 edges, about 2,060 edges in all, so a search of 6 or 7 measurements takes about 12,400 or 14,400 edges.

## Alignment

`align` searches the 5-bit `div32` preset with the detector's sign. Each trial holds the divider in reset for two edges with the preset applied, releases it on an edge r, and reads at edge r+2 the decision that the detector took at edge r+1. The first trial uses preset 0. Its sign says in which direction the aligned preset lies, and four more trials bisect the 16 presets on that side. The preset kept is the first one whose edge lags the reference. The divider is then released once more with it, and the loop starts with the decision of the first reference edge after that release.

A sign alone can't tell which of the two presets either side of the reference edge is nearer. The residual is therefore between 0 and one DCO period late (0 to 312 ps at 3.2 GHz), not half a period. The band's remaining frequency error adds to it by the first decision. In the logic bench the phase at the first decision was 28.7 to 307.8 ps late over its nine cold starts.

## Frequency-aided start

In the fallback the final gains pull in only about 100 kHz, so `aided_start` sets the fine code before the loop closes. With the codes otherwise frozen it times one half beat (from one sign change of `dec` to the next) with the fine code at 128 - `aid_offset` (DCO fast), and one with the code at 128 + `aid_offset` (DCO slow). With half-beat lengths H1 and H2 in reference edges, the correction is

c = `aid_offset` · (H2 - H1) / (H2 + H1), rounded to the nearest step,

and the corrected code is 128 + c. The fine step size cancels out, and the timing is fast at any band error, including zero, as long as the error is smaller than the offset. The product of the offset and the difference takes two edges, one for each half of the difference, and the division is a restoring divider of 20 edges. The start then waits, still at the slow code, for a sign change from early to late (a zero crossing rather than the wrap), loads the integrator with the corrected code plus one half, and closes the loop in gear 3. A half beat that is not seen within 2047 edges ends the start with the code at 128.

The default offset of 62 steps is about 0.6% at 312 kHz a step. In a sweep of the Python copy against the bench's plant with a 0.6% coarse step (band errors from -0.26% to +0.20%, detector noise 0.3 ps rms), the corrected code was within 0.5 step of the ideal, the aided start took 318 to 445 edges, and the 8-cycle mean phase stayed within 2 ps of its final value from 520 to 671 edges after the start. These figures come from `python3 benches/logic/sweep_aided.py`, a run of the Python copy of the logic and not of the schematic. The lock rows of the specification are judged by the model bench.

## Filter

A decision `dec` = 1 means the divided clock lagged the reference, so the DCO is slow and the filter lowers the fine code (less capacitance). With e = +1 for a decision of 0 and e = -1 for a decision of 1, each filter step does:

| Step | Operation |
|---|---|
| Integral | I ← clamp(I + e·Ki) to 0 … 255 + 255/256 |
| Proportional | fine ← clamp(⌊I + e·Kp + 1/2⌋) to 0 … 255 |

I has 8 integer and 8 fractional bits. Kp and Ki are 16-bit registers in the same 8.8 format. While the loop is held, I keeps its value or takes the start value, and the fine code is ⌊I⌋.

The decision that the detector takes at reference edge n is retimed on the falling edge and reaches the logic at edge n+1. How the filter takes it depends on the gear:

| Gears | Timing | Step |
|---|---|---|
| 0 and 1 | staged: the decision passes `dec_q`, one more flip-flop, and the filter uses it at edge n+2 | every edge, with e of the staged decision |
| 2 and 3 | paired: edges alternate between the first and the second of a pair | first edge: the code and I hold, and the decision is kept; second edge: if both decisions agree, one step with 2·Kp and 2·Ki, and if they differ, fine ← ⌊I + 1/2⌋ with I unchanged |

In a paired gear the new code reaches the DCO before the edge after the pair's second decision, so each code lasts two cycles. The first edge of a pair holds without a register enable: the filter repeats the proportional step of the edge before, in the same direction, with no integral step, which gives the same code and leaves I as it was. After a held loop it steps half a step down, which gives ⌊I⌋, the held code. A new gear, a loss of lock and a held loop all start a pair afresh, so the first edge in gear 2 or 3 holds. Gear 2 then ends on the second edge of a pair when `length2` is even, and its handover (below) acts on that edge; with an odd `length2` the handover loads I on a first edge, and the code follows on the next pair.

Both schemes lower the bandwidth of a gear whose spread is its own limit cycle, which one cycle of latency kept near 13 MHz whatever its gains (`doc/attempts/bandwidth.md`). The stage adds a cycle of latency. The pair halves the update rate and, through the sum of two decisions, gives a zero step when the decisions differ.

The bank register takes the filter's next code directly, so it adds no register to the path. Because `dec` arrives half a cycle late, the filter works out its next integrator, mean, code and fine cells for both decisions from registered values, and a decision only selects one of the two (see Timing). Three copies of the decision, each one mux from `dec`, do the selecting:

| Signal | Drives | Is |
|---|---|---|
| `dec_gear` | gear schedule, loss and lock counts | `dec_q` in gears 0 and 1, `dec` in gears 2 and 3 |
| `dec_code` | filter | as `dec_gear`, but the direction of the edge before (`dir_q`) on the first edge of a pair |
| `dec_bank` | bank register | `dec_code` in track, locked and manual mode, `dec` otherwise, for the aided start |

## Gears

| Gear | Timing | Kp | Ki | Ends |
|---|---|---|---|---|
| 0 | staged | 16 (0x1000) | 1 (0x0100) | `length0` (16) edges after its third sign change of the staged decision |
| 1 | staged | 4 (0x0400) | 1/8 (0x0020) | after `length1` (32) edges |
| 2 | paired | 0.8125 (0x00D0) | 7/128 (0x000E) | after `length2` (32) edges |
| 3 | paired | 0.3125 (0x0050) | 1/32 (0x0008) | never |

Gains are in fine steps, per decision. A paired gear's step when both decisions agree is twice the table's gains. The reset values are set once, in `rtl/bbpll_pkg.sv`, and were chosen on the model's map at tt, ss and ff (`doc/attempts/bandwidth.md`). Gear 2's gains are the ones whose rounding keeps the transistor loop's 20-cycle run within 2 ps from every target position and start error, and gear 1's Ki of 1/8 gives it 10 to 16° of linearised margin against 8 to 12° with 1/4. Gear 3's Ki is 1/32 and gears 1 and 2 last 32 edges: with 1/64 and 40 edges, the final gear could park the phase a few picoseconds off the threshold on a code next to the lock code and lose lock again, which made two of 100 relocks at tt take 2.41 µs (failure note Final gear parked off the threshold tripped a second loss of lock). Each gear starts its own count of edges, sign changes and equal decisions. While the loop is held, the gear returns to the start gear (gear 3 with the fallback bit set). The fallback runs gear 3 paired, as the gear schedule does.

Thirty-one equal decisions in a row within gear 2 or 3 are a loss of lock, and the next edge is in gear 0 with the integrator kept. Thirty are not. The model chose both. Entering gear 1 with a relock's 10 steps of error excited its orbit, and the worst relock took 1.87 us on the budget case against 1.15 us through gear 0. With 16 equal decisions the DCO's own noise tripped false losses in gears 2 and 3: on the blocks measured at ff the worst lock took 3.35 us and the worst relock 3.5 us, against 1.37 and 1.41 us with 31 (`python3 benches/model_bench.py --blocks` on the blocks that `--corner ff` saved). When gear 2 hands over to gear 3, the integrator is loaded with its mean over the last 16 edges of gear 2. If `length2` is below 16, no mean is loaded.

Changes while the loop runs act as follows:

| Change | Effect |
|---|---|
| fallback bit set | gear 3 from the edge after the write, integrator kept, loss of lock no longer acted on |
| fallback bit cleared | gear 1 from the edge after the write, integrator kept, then the gear schedule |
| gain or length written | used from the edge after the write |

## Status

| Flag | Asserted when | Cleared when |
|---|---|---|
| `locked` | 64 edges in a row in gear 3 without 31 equal decisions in a row | gear leaves 3, 31 equal decisions, or the loop is held |
| `fine_rail` | the fine code stays at 0 or at 255 for 64 edges | one edge after the code leaves the rail |
| `cal_fail` | the band search finds the target beyond code 0 or 31 | reset |

## Modules

| Module | Function |
|---|---|
| `pll_ctrl` | top: reset synchroniser, sequencer, bank register |
| `band_search` | coarse search, `cal_fail` |
| `freq_counter` | divided clock count over 2048 edges, Gray-code crossing |
| `align` | divider preset search and release |
| `aided_start` | frequency-aided start of the fallback |
| `pi_filter` | integrator, proportional path, rounding, clamp and the handover mean |
| `gear_ctrl` | gear schedule, loss of lock, fallback changes, `locked` and `fine_rail` |
| `pll_regs` | register block |
| `bbpll_pkg` | reset values of the gains, lengths and sequencer settings |
| `pll_cosim` | `pll_ctrl` in manual mode for ngspice's d_cosim |

`model/pll_ctrl.py` is a bit-exact Python copy of `pll_ctrl`, built on the filter copy in `model/filter.py`. `PllLogic(regs).clock(dec, div_edges, run, we, addr, wdata)` advances it one reference edge and returns its outputs. `div_edges` is the number of rising edges of `div` since the previous reference edge.

## Ports of `pll_ctrl`

| Port | Direction | Width | Description |
|---|---|---|---|
| `clk` | in | 1 | buffered reference |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `dec` | in | 1 | retimed detector decision, 1 when `div` lags |
| `div` | in | 1 | divided clock from its own buffer, for the counter |
| `run` | in | 1 | loop closed when high, in manual mode only |
| `addr` | in | 5 | register address |
| `wdata` | in | 16 | write data |
| `we` | in | 1 | write enable, sampled at the rising edge |
| `rdata` | out | 16 | read data for the `addr` of the previous edge, registered |
| `bias_en` | out | 1 | bias block enable |
| `div_rst_n` | out | 1 | `div32` reset, active low |
| `preset` | out | 5 | `div32` preset |
| `coarse` | out | 5 | coarse bank code |
| `fine_cells` | out | 15 | fine bank unary cells, cell i on when fine[7:4] > i |
| `fine_low` | out | 4 | fine bank binary bits, fine[3:0] |
| `gear` | out | 2 | current gear |
| `locked` | out | 1 | lock flag |
| `fine_rail` | out | 1 | fine code held at a rail |
| `cal_fail` | out | 1 | band search failed |

`coarse`, `fine_cells` and `fine_low` come from one register stage clocked by the same reference edge.

| Parameter | Default | Sets the reset value of |
|---|---|---|
| `INTEG_LOAD` | 0x8000 (128.0) | integrator and fine code, 8.8 |
| `COARSE` | 16 | coarse code |
| `START_GEAR` | 0 | start gear |
| `FALLBACK` | 0 | fallback bit |
| `MANUAL` | 0 | manual bit |
| `PRESET` | 0 | preset register |
| `KP2`, `KI2` | 0x00D0, 0x000E | gains of gear 2 |

## Registers

Gains are unsigned 8.8 fixed point. A write takes effect at the edge that samples `we`, and the logic uses the new value from the next edge.

The read port is registered. The edge that samples `addr` loads `rdata`, so the data appears one edge after the address and holds until the next edge. It shows the register as it was before that edge, so a read and a write of the same address on one edge return the old value.

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0x00 to 0x07 | `kp0`, `ki0` … `kp3`, `ki3` | 15:0 | see the gear table | gains of gears 0 to 3 |
| 0x08 | `length0` | 7:0 | 16 | edges of gear 0 after its third sign change |
| 0x09 | `length1` | 7:0 | 32 | edges of gear 1 |
| 0x0A | `length2` | 7:0 | 32 | edges of gear 2; keep it even, so that gear 2 ends on the second edge of a pair |
| 0x0B | `mode` | 1:0 | `START_GEAR` | start gear |
| 0x0B | `mode` | 2 | `FALLBACK` | fallback: gear 3 only, aided start |
| 0x0B | `mode` | 3 | `MANUAL` | manual: sequencer bypassed |
| 0x0C | `coarse` | 4:0 | `COARSE` | coarse code in manual mode |
| 0x0D | `preset` | 4:0 | `PRESET` | `div32` preset in manual mode |
| 0x0E | `load_value` | 15:0 | `INTEG_LOAD` | integrator load value in manual mode, 8.8 |
| 0x0F | `load` | write only | | in manual mode, any write loads `load_value` at the next edge |
| 0x10 | `status` | 15:0 | | fine code (15:8), state (7:5), `cal_fail` (4), `fine_rail` (3), `locked` (2), gear (1:0) |
| 0x11 | `integ` | 15:0 | | integrator (read only) |
| 0x12 | `bias_wait` | 15:0 | 12000 | edges in the bias state; 6 time constants of the tail gate filter |
| 0x13 | `aid_offset` | 7:0 | 62 | fine offset of the aided start |
| 0x14 | `found` | 12:8, 4:0 | | preset from the alignment, coarse code from the search (read only) |
| 0x15 | `count` | 15:0 | | last frequency count (read only) |
| 0x16 | `aided` | 7:0 | | corrected code of the last aided start (read only) |

A length of 0 means that gear never ends. In manual mode `bias_en` and `div_rst_n` are high, the codes and preset come from the registers, and `run` closes the loop.

## Cosimulation wrapper

`pll_cosim` puts `pll_ctrl` in manual mode for the transistor loop. It has one input vector and one output vector, and the nodes of a vector port are listed most significant bit first.

| Vector | Bits, most significant first |
|---|---|
| `in_vec[3:0]` | `clk` `rst_n` `dec` `run` |
| `out_vec[31:0]` | `fine_cells_n[14:0]` `fine_low_n[3:0]` `coarse_n[4:0]` `preset[4:0]` `gear[1:0]` `locked` |

The bank bits are complemented, because one kit inverter a bit drives the bank. The output vector must stay at 32 bits, because d_cosim with Icarus hangs on a wider one (`doc/failures/loop-cosim-width.md`). The parameters `INTEG_LOAD`, `COARSE`, `START_GEAR`, `FALLBACK`, `PRESET`, `KP2` and `KI2` set the reset values as before (`INTEG_LOAD` defaults to 25600 here). Compile with the package first:

```
iverilog -g2012 -s pll_cosim -o pll_cosim.vvp -Ppll_cosim.INTEG_LOAD=25664 rtl/bbpll_pkg.sv rtl/<the other files>.sv
```

Note that the async reset only acts on a falling edge of `rst_n` in Icarus. Hold `rst_n` high for the first picosecond and then pull it low, so that the outputs are known from the start. Set the delay of every XSPICE gate and bridge (1 ps, 10 ps for the logic), because they default to 1 ns.

The transistor loop (`benches/loop.sp`, `benches/loop.py`) and the behavioural loop (`benches/loop_behavioural.sp`) both use this 32-bit wrapper, with the package compiled first.

## Logic bench

`python3 benches/logic.py` builds `benches/logic/tb_logic.sv` around `pll_ctrl` with `iverilog -g2012` and runs the cocotb cases in `benches/logic/test_logic.py` (`--case NAME` runs one). A phase-domain plant (`benches/logic/plant.py`) closes the loop in Python. Its DCO runs at f_top·(1 - 0.0045)^coarse at fine code 128, and each fine step lowers it by 312 kHz. Its divider releases 1.5 ns after the edge that raises `div_rst_n`, gives its first edge P + 1 DCO cycles later plus 1.0 ns, and divides by 32. Its detector has an offset of 1 ps and 0.3 ps rms of noise with a fixed seed. The number of divided edges in each reference period is sent to `div` as short pulses in the second half of the period. In every case `model/pll_ctrl.py` runs beside the RTL and every output, including `rdata`, is compared at every edge. Every output bit is also checked for unknowns at every edge. The bench prints `cases`, `failures` and `reset_unknowns`, and one line for each missed case.

| Case | What it checks |
|---|---|
| `reset_unknowns` | reset with every input unknown, then 200 edges: no unknown output bit |
| `cold_start_middle`, `_top`, `_bottom` | search, alignment and lock with gears, 3.2 GHz near coarse 16, 1.5 and 29.4: nearest band within one code and a count, lock, mean phase within 3 ps of the offset |
| `cold_start_fallback` | the same in the fallback: aided start, corrected code within 3 steps, gear 3 only |
| `relock_reference_step` | 0.1% faster reference after lock: relock without a new search, coarse code kept |
| `loss_of_lock` | 400 ps phase jump after lock: gear 0, `locked` falls, relock without a new search |
| `decision_timing` | 256 edges in lock: the code moves only on every second edge; then a 400 ps phase jump: in gear 0 every code step away from the rails goes against the decision of two edges before; relock |
| `fine_rail` | reference ramped 5 steps past code 0: fine code 0, `fine_rail`, no restart; ramped back: relock |
| `fallback_toggle` | fallback set in lock: gear 3 on the next edge with the integrator kept; a `kp3` write; fallback cleared: gear 1 with the integrator kept, relock |
| `reset_while_locked` | reset in lock with unknown inputs: reset values, then the whole sequence again |
| `cal_fail_too_fast` | DCO above 3.2 GHz at code 31: `cal_fail`, coarse 31, fine 128 held |
| `cal_fail_too_slow` | DCO below 3.2 GHz at code 0: `cal_fail`, coarse 0, fine 128 held |

Results of the bench `logic` in the sign-off run of the clean-clone `.ci/run` of commit 651a644 (RTL in Icarus 13 around the plant, no transistor corner), 51.0 s of simulation CPU on a loaded machine:

| Figure | Result |
|---|---|
| `cases` | 13 |
| `failures` | 0 |
| `reset_unknowns` | 0 |

| Case | Band (nearest) | First phase (ps) | Edges from track or aided to locked |
|---|---|---|---|
| `cold_start_middle` | 16 (16) | 22.1 | 159 |
| `cold_start_top` | 1 (2) | 217.5 | 190 |
| `cold_start_bottom` | 30 (30) | 61.0 | 164 |
| `cold_start_fallback` | 7 (7) | 192.1 | 562, of which 325 in the aided start (code 120 against 119.80) |

In `cold_start_top` the count of code 1 and code 2 differ from 2048 by almost the same amount, so the search kept code 1. The edges to locked include the 64 edges that the lock flag counts. After the reference step the loop was locked again 211 edges later, and after the phase jump 217 edges later. In `decision_timing` gear 3 moved the code on edges 1, 7, 13, 17, 23 and 27 of its window, always two or more apart, and 57 edges of gear 0 followed the decision of two edges before. These runs check the logic, and the lock rows of the specification are judged by the model.

### Planted fault

`tests/faults/band_search_farther.patch` is a deliberate test bug that the sign-off applies to a copy: the band search's last comparison has its two distances swapped, so that it keeps the farther of the two bands either side of the target. In the sign-off run of commit e1d28a0 the logic bench then missed 9 of its 13 cases, each at the edge where the search ends, with the RTL one band off the model's copy (`cold_start_middle` ends on coarse 17 against 16). `cold_start_top` still passes, because its two last bands lie equally far from the target and a tie keeps the lower code either way. The reset case and both `cal_fail` cases never reach the comparison. The fault adds one logic bench run, about 0.6 CPU-minutes, to a sign-off run.

## Synthesis

`make rtl-synth` reads `rtl/` with `yosys` `read_slang`, synthesises `pll_ctrl` flattened to sky130_fd_sc_hd at tt_025C_1v80 (without the `lpflow` cells), and fails on a latch, a multiple driver or an unmapped cell.

| Figure, `make rtl-synth` | Result |
|---|---|
| cells | 5388 |
| flip-flops | 722 (671 `dfrtp_1`, 51 `dfstp_1`) |
| clock gates | 18 `dlclkp_1` |
| cell area | 48,011 µm² |
| latches, `check` problems | 0 |

## Timing

The logic runs on the buffered 100 MHz reference and must meet setup and hold at the kit's slow (`ss_100C_1v60`) and fast Liberty views with a 5 % derate. The section Timing closure of Logic flow gives the routed results. Four choices in the RTL shorten its paths. The first three keep every edge's arithmetic as it was, and the fourth adds one edge of read latency.

| Choice | Where | Reason |
|---|---|---|
| `dec` last | `pi_filter`, `gear_ctrl`, `align`, `aided_start`, bank register | `dec` is retimed on the falling edge and arrives about 6 ns into the cycle. Every register that follows it has its next value worked out for both decisions, and `dec` selects one of the two. The selects take `dec_gear`, `dec_code` or `dec_bank` (section Filter), each one mux from `dec` with its select and other input registered. |
| registered gains | `gain_kp`, `gain_ki` in `pll_ctrl`, one pair for each decision | They hold the gains that the next edge takes, for each of its two decisions (taken from the register block's next values), so a gain write acts on the same edge as before. On a pair's second edge they hold 0, or twice the gear's gains for the decision that repeats the pair's first one, and on a first edge the proportional gain of the edge before and no integral gain, so the pairs need no adder and no hold of their own. |
| folded sums | `pi_filter` | Each code is one sum of registered operands with the rounding and the handover's shift folded in, and no two sums share a partial sum, so each is one carry-save tree and one carry chain. The cells are decoded ahead of the selects. |
| registered read port | `pll_regs` | The edge that samples `addr` loads `rdata`. The host's read path, with the port buffers at both ends, then ends at a flop. |

Two sequencer steps take one more edge than before, so `model/pll_ctrl.py` takes them as well: the aided start's product of offset and half-beat difference (PREPARE, then SCALE), and the band search's choice of the nearer band (CHOOSING, after the last count).

## Clock gates

The register block and the frequency counter's window take their clock through the kit's integrated clock gate, `sky130_fd_sc_hd__dlclkp_1`, which latches the enable while the clock is low. `rtl/clock_gate.sv` holds the one instance. Under `SYNTHESIS` it is the kit cell, and otherwise a latch and an AND gate that Icarus and Verilator simulate. Both synthesis runs read the Liberty before the sources (`make rtl-synth` with `read_liberty -lib`, the flow in its `synth_stdcells.tcl`), and `read_slang` defines `SYNTHESIS` and resolves the instance to that cell, so the latch stays inside a kit cell and the latch check still passes.

| Gate | Flip-flops | Opens on |
|---|---|---|
| one for each gain word (8) | 16 each | a write to its address |
| `length0`, `length1`, `length2`, `aid_offset` | 8 each | a write to its address |
| `mode`, `coarse`, `preset` | 4, 5, 5 | a write to its address |
| `load_value`, `bias_wait` | 16 each | a write to its address |
| the counter's window (`freq_counter`) | 78 | the band search busy, a count start, busy or done |

Every word of the register block keeps its hold in the data path, so a gate only removes edges on which the word would hold. The counter's synchronised Gray count holds while the gate is shut, which does no harm because it is read only at a count's start and end, and the band search is busy for several edges before its first count. The register gates have no reset term, because their registers reset asynchronously.

In the flow the clock tree synthesis treats each gate's clock pin as a macro sink of `clk` and builds one tree for each gated net, and it inserts delay buffers on the ungated flip-flops' branch to balance the latency through the gates. OpenSTA checks each gate's enable for setup and hold against its clock pin.

The start-up blocks (`band_search`, `align`, `aided_start`) and the bias wait are idle in lock and could be gated the same way. They are not, because with their gates the vectorless estimate of the locked power rose to 22.9 mW, against 10.3 mW without them, although their clock and sequential power fell (failure note Clock gates of the start-up blocks raised the vectorless power).

| Figure, `python3 benches/flow.py` | Before the gates, run `/tmp/fb0` | With the gates, run `/tmp/p1F1` |
|---|---|---|
| locked power, vectorless, tt | 13.40 mW | 12.02 mW |
| power with inputs at 0.1 | 23.39 mW | 6.98 mW |
| sequential part, locked | 3.16 mW | 2.02 mW |
| clock part, locked | 3.28 mW | 2.66 mW |

The combinational part of the vectorless figure moves by several milliwatts with changes that do nothing in lock, so treat a difference of less than about 2 mW as unresolved. The bench now takes the locked power from a gate-level simulation of the routed netlist in lock instead (`doc/flow.md`, Locked power): 6.03 mW at tt in the sign-off run of the clean-clone `.ci/run` of commit e1d28a0, of which 2.99 mW is the clock tree and 2.07 mW the flip-flops (5.17, 2.67 and 1.91 mW before the stage and the pairs, commit 3fd090a). Gates on the start-up blocks would cut the last two and have not been judged by that figure yet. The attempts and their figures are in `doc/attempts/logic_power.md`.

## Verification

| Test | What it checks |
|---|---|
| `tests/test_filter.py` | known codes of paired gears (agreeing and mixed pairs), half-up rounding, floor while held, gear lengths, gear 0 end with the staged decision, loss of lock at 31 and not 30, clamps and `fine_rail`, `locked`, loop sign, handover for `length2` = 40 … 47 |
| `tests/test_rtl.py` | 1,986 edges of fixed-seed stimulus replayed into `pll_ctrl` in manual mode and compared edge by edge with `model/filter.py` (codes, gear, lock, rail, integrator and every register read below the sequencer's status registers, one edge after its address), and the reset test of `pll_cosim` |
| `tests/test_logic_sequencer.py` | Gray code, thermometer, counter window (a factor of 2 fails), search order and nearer band on both sides, `cal_fail` at both ends, alignment for seven aligned presets, aided start within 1.5 steps, manual mode against the filter copy, fallback and gain writes while running, garbled inputs |
| `tests/test_logic_bench.py` | one cocotb case through `benches/logic.py`, its results reader, garbled, empty and missing results, and a missing simulator |

Run them with `make test-logic`. They take about 5 s.
