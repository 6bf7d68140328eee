# Loop logic

The loop logic runs on the buffered 100 MHz reference. Each rising edge it takes the retimed detector decision, updates a proportional-integral filter and writes the DCO's fine code. A gear controller shifts the filter's gains from fast to slow and watches for loss of lock. A small register block holds the gains, the start codes and the status. At this stage the loop starts from preset codes. The sequencer, band search, frequency counter and alignment come later.

The reset is asynchronous and active low. `pll_core` releases it on the second reference edge after `rst_n` rises.

## Filter

A decision `dec` = 1 means the divided clock lagged the reference, so the DCO is slow and the filter lowers the fine code (less capacitance). With e = +1 for `dec` = 0 and e = -1 for `dec` = 1, every edge with `run` high does:

| Step | Operation |
|---|---|
| Integral | I ← clamp(I + e·Ki) to 0 … 255 + 255/256 |
| Proportional | fine ← clamp(⌊I + e·Kp + 1/2⌋) to 0 … 255 |

I has 8 integer and 8 fractional bits. Kp and Ki are 16-bit registers in the same 8.8 format. With Kp = 0.5 the code steps between the two codes either side of I. While `run` is low, I keeps its value (or takes the load value on a load strobe) and the fine code is ⌊I⌋.

The decision that the detector takes at reference edge n is retimed on the falling edge. The filter uses it at edge n+1, and the new code reaches the DCO before edge n+2. This is one cycle of latency. No other register is in the path.

## Gears

| Gear | Kp | Ki | Ends |
|---|---|---|---|
| 0 | 16 | 1 | `length0` (16) edges after its third sign change of `dec` |
| 1 | 4 | 1/4 | after `length1` (40) edges |
| 2 | 1 | 1/16 | after `length2` (40) edges |
| 3 | 0.5 | 1/64 | never |

Gains are in fine steps. Gears 0 to 2 keep Ki/Kp at 1/16. At Ki/Kp = 1/2 the integrator's zero sits on the crossover, where the one cycle of latency already costs about 45°, and gear 2 rang through the whole 20-cycle transistor run. Each gear starts its own count of edges, sign changes and equal decisions. When `run` is low, the gear returns to the start gear.

Sixteen equal decisions in a row within gear 2 or 3 are a loss of lock, and the next edge is in gear 1 with the integrator kept. Fifteen are not. With the fallback bit set the filter starts in gear 3 and stays there, and loss of lock is not acted on.

When gear 2 hands over to gear 3, the integrator is loaded with its mean over the last 16 edges of gear 2 (the sum of those 16 values shifted right by 4, so 8 fractional bits are kept). Without this, gear 3 can start from the edge of gear 2's limit cycle (for example 101.7 for a target of 100.25). Ki = 1/64 can't bring it back before 16 equal decisions trip loss of lock. If `length2` is below 16, no mean is loaded.

| Check, Python loop model, target code 100.25, 8 ps start in gear 2 | Loss-of-lock events in 400 cycles |
|---|---|
| `length2` = 40 … 47, handover with the mean | 0 for every length |
| `length2` = 40 … 47, integrator kept as it is | 4 or 5 for lengths 40, 41, 42, 45, 46 and 47. 0 for 43 and 44 |

## Status

| Flag | Asserted when | Cleared when |
|---|---|---|
| `locked` | 64 edges in a row in gear 3 without 16 equal decisions in a row | gear leaves 3, 16 equal decisions, or `run` low |
| `fine_rail` | the fine code stays at 0 or at 255 for 64 edges | one edge after the code leaves the rail |

## Modules

| Module | Function |
|---|---|
| `pll_core` | top of this stage, with the reset synchronizer |
| `pi_filter` | integrator, proportional path, rounding, clamp and the handover mean |
| `gear_ctrl` | gear schedule, loss of lock, `locked` and `fine_rail` |
| `pll_regs` | register block |
| `pll_cosim` | wrapper for ngspice's d_cosim |

| `pll_core` port | Direction | Width | Description |
|---|---|---|---|
| `clk` | in | 1 | buffered reference |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `dec` | in | 1 | retimed detector decision |
| `run` | in | 1 | loop closed when high |
| `addr` | in | 5 | register address |
| `wdata` | in | 16 | write data |
| `we` | in | 1 | write enable, sampled at the rising edge |
| `rdata` | out | 16 | read data for `addr`, combinational |
| `fine` | out | 8 | fine code |
| `coarse` | out | 5 | coarse code |
| `preset` | out | 5 | `div32` preset |
| `gear` | out | 2 | current gear |
| `locked` | out | 1 | lock flag |
| `fine_rail` | out | 1 | fine code held at a rail |

## Registers

Gains are unsigned 8.8 fixed point. A write takes effect at the edge that samples `we`, and the loop uses the new value from the next edge.

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0x00 | `kp0` | 15:0 | 0x1000 | Kp of gear 0 (16) |
| 0x01 | `ki0` | 15:0 | 0x0100 | Ki of gear 0 (1) |
| 0x02 | `kp1` | 15:0 | 0x0400 | Kp of gear 1 (4) |
| 0x03 | `ki1` | 15:0 | 0x0040 | Ki of gear 1 (1/4) |
| 0x04 | `kp2` | 15:0 | 0x0100 | Kp of gear 2 (1) |
| 0x05 | `ki2` | 15:0 | 0x0010 | Ki of gear 2 (1/16) |
| 0x06 | `kp3` | 15:0 | 0x0080 | Kp of gear 3 (0.5) |
| 0x07 | `ki3` | 15:0 | 0x0004 | Ki of gear 3 (1/64) |
| 0x08 | `length0` | 7:0 | 16 | edges of gear 0 after its third sign change |
| 0x09 | `length1` | 7:0 | 40 | edges of gear 1 |
| 0x0A | `length2` | 7:0 | 40 | edges of gear 2 |
| 0x0B | `mode` | 1:0 | `START_GEAR` | start gear |
| 0x0B | `mode` | 2 | `FALLBACK` | fallback: gear 3 only |
| 0x0C | `coarse` | 4:0 | `COARSE` | coarse code |
| 0x0D | `preset` | 4:0 | `PRESET` | `div32` preset |
| 0x0E | `load_value` | 15:0 | `INTEG_LOAD` | integrator load value, 8.8 |
| 0x0F | `load` | write only | | any write loads `load_value` into the integrator at the next edge |
| 0x10 | `status` | 1:0, 2, 3, 15:8 | | gear, `locked`, `fine_rail`, fine code (read only) |
| 0x11 | `integ` | 15:0 | | integrator (read only) |

The integrator and the fine code reset to `INTEG_LOAD` and its integer part. A length of 0 means that gear never ends.

## Cosimulation wrapper

`pll_cosim` has one input vector and one output vector. The nodes of a vector port are listed most significant bit first.

| Vector | Bits, most significant first |
|---|---|
| `in_vec[3:0]` | `clk` `rst_n` `dec` `run` |
| `out_vec[21:0]` | `fine_n[7:0]` `coarse_n[4:0]` `preset[4:0]` `gear[1:0]` `locked` `fine_rail` |

`fine_n` and `coarse_n` are the complements of the codes, because every bank bit is driven through one kit inverter. The register port is tied off. Start values come from parameters that you set when you compile:

| Parameter | Default | Sets the reset value of |
|---|---|---|
| `INTEG_LOAD` | 25600 (100.0) | integrator, in 8.8 fixed point |
| `COARSE` | 16 | coarse code |
| `START_GEAR` | 0 | start gear |
| `FALLBACK` | 0 | fallback bit |
| `PRESET` | 0 | `div32` preset |
| `KI2` | 16 (1/16) | Ki of gear 2, in 8.8 fixed point |

```
iverilog -g2012 -s pll_cosim -o pll_cosim.vvp -Ppll_cosim.INTEG_LOAD=25664 -Ppll_cosim.START_GEAR=2 rtl/*.sv
```

The instance and model in ngspice are as follows. `ivlng` is found in `/usr/local/lib/ngspice`, next to `ivlng.vpi`.

```
alogic [ref rst_n dec run]
+ [fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0
+  coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+  preset4 preset3 preset2 preset1 preset0 gear1 gear0 locked fine_rail] logic
.model logic d_cosim simulation="ivlng" sim_args=["pll_cosim.vvp"] delay=10e-12
```

Note that the async reset only acts on a falling edge of `rst_n` in Icarus. Hold `rst_n` high for the first picosecond and then pull it low, so that the outputs are known from the start. A `rst_n` that is low from time 0 leaves the outputs unknown until the first clock edge. Every XSPICE gate and bridge in the bench has its delay set (1 ps, 10 ps for the logic), because they default to 1 ns.

## Behavioural loop

`benches/loop_behavioural.sp` closes the loop around the compiled RTL. A `d_osc` stands in for the DCO (3.2 GHz at code 100.25, -210 kHz a code), `d_fdiv` divides by 32, and two `d_dff` form the detector (`div` sampled at the reference's rising edge, `dec` = `div` still low, retimed on the falling edge). `benches/loop_behavioural.py` compiles the wrapper into a run folder, runs a short calibration to place the reference edge 8 ps ahead of the divided edge, runs the loop, and compares every cycle with the Python loop model from the same start. Run it with `make behavioural`.

Results of `python3 benches/loop_behavioural.py`, case `short` (gear 2, integrator 100.25, divided clock 8 ps late, 20 cycles):

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Phase (ps) | 8.000 | 7.836 | 7.016 | 5.539 | 4.063 | 1.931 | -0.202 | -2.990 | -3.810 | -4.630 |
| `dec` | 1 | 1 | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| Code | 100 | 99 | 98 | 98 | 97 | 97 | 96 | 99 | 99 | 100 |

| Cycle | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 |
|---|---|---|---|---|---|---|---|---|---|---|
| Phase (ps) | -4.795 | -4.959 | -4.466 | -3.974 | -2.826 | -1.677 | 0.128 | 1.933 | 2.425 | 2.261 |
| `dec` | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 1 |
| Code | 100 | 101 | 101 | 102 | 102 | 103 | 103 | 101 | 100 | 100 |

The code is the one that drives the DCO from that edge to the next. The mean phase over the last 8 cycles is -0.7745 ps in both ngspice and the model. Every decision and code agrees, and the phase differs by at most 0.0001 ps.

Case `long` (gear 0, DCO 0.3% slow, 8 ps start, 300 cycles) shows every gear acting in ngspice. Gear 1 starts at cycle 42 and gear 2 at cycle 82. Loss of lock at cycle 98 returns the filter to gear 1, gear 2 follows at 138 and gear 3 at 178, and `locked` is high for the last 58 cycles. The model follows until cycle 81 and then parts from ngspice, because `d_osc` applies a frequency step back to its last output transition. The phase error it adds is up to 0.41 ps in this run (see `doc/failures/logic-dosc-phase.md`). The long case is therefore checked for gears, not against the model.

## Verification

| Test | What it checks | Result |
|---|---|---|
| `tests/test_filter.py` | known codes, half-up rounding, floor while held, gear lengths, gear 0 end, loss of lock at 16 and not 15, clamps and `fine_rail`, `locked`, loop sign, handover for `length2` = 40 … 47 | 20 pass |
| `tests/test_rtl.py::test_rtl_matches_python` | 1,860 edges of fixed-seed stimulus (closed-loop runs with noise, random decisions, loss of lock, handover, both rails, fallback, register writes and reads) replayed in Icarus and compared edge by edge with `bbpll/filter.py` | pass |
| `tests/test_rtl.py::test_reset_leaves_no_unknown_output` | no x or z on any `pll_cosim` output in reset, after release and while running | pass |

Run them with `make test-logic`. They take under one second. A missing `iverilog` fails the RTL tests.
