# Divide-by-32

The divider is a ripple chain of five TSPC toggle stages followed by two retiming flops. Each stage is a nine-transistor TSPC flip-flop whose output `q` is fed back to its data input, so it toggles on every rising edge of its clock. Stage 0 is clocked by `clk` and stage k by the output of stage k-1, so the chain counts down by one on every rising edge of `clk`. The last stage's output `q4` is retimed twice: `xr1` samples it on the rising edge of `q1`, and `xr0` samples `xr1` on the rising edge of `q0`. `div` is the output of `xr0` through two inverters.

The retiming takes the ripple out of the divided edge. Without it, every stage's jitter and the buffer's added up in series, and the four small stages 1 to 4 carried most of it. With it, the rising edge of `div` depends only on the `clk` buffer, stage 0, `xr0` and the output inverters, as long as each flop's data has settled before its clock edge. The edge also comes earlier after its `clk` edge (0.36 ns instead of 1.02 ns at tt).

Each retiming flop is the stage's flip-flop with a data input `d` in place of its own output, so it stores the inverse of `d`. `xr1` therefore holds the inverse of `q4` and `xr0` holds `q4` again. A flop keeps its value through 15 of every 16 clock edges, unlike a toggling stage, so its output pull-down has a second clocked device driven through two inverters. It opens only after the precharged node has evaluated, and without it a flop that keeps a 1 pulled its output towards 0 at every clock edge (see the failure note on the retiming glitch).

`clk` can't retime `q4` directly. Through the whole chain the delay from a `clk` edge to `div` was 0.80 ns at ff and 1.36 ns at ss before the retiming (this bench at 3.28 GHz), a spread of almost two 305 ps `clk` periods, so at some point of the supply, temperature and process range `q4` would change inside the setup window of any fixed `clk` edge. `q0` is the earliest clock that leaves a fixed window at every corner. `q4` is sampled first on `q1` (period 1.22 ns at 3.28 GHz), three stage delays after the `q1` edge that launched it. `xr1` is then sampled on `q0` (period 610 ps), one stage delay and one flop delay after the `q0` edge that launched it.

While `rst_n` is low, the reset gate of every stage and flop holds its internal clock high. The clocked PMOS devices are then off, so the preset devices can set the internal nodes without a fight: the latch node is pulled low, the dynamic node is set to the inverse of the preset bit, and the output stage drives `q` to the preset bit. Stage k takes `preset`k. `xr1` takes the inverse of `preset4` and `xr0` takes `preset4`, so the flops agree with `q4` at release. No stage or flop sees a rising clock edge at release, so counting starts exactly from the preset.

## Ports

| Port | Direction | Description |
|---|---|---|
| `clk` | in | 3.2 GHz CMOS clock from `cml2cmos` |
| `rst_n` | in | active low, from a kit buffer; the state is loaded from `preset` while it is low |
| `preset4` .. `preset0` | in | static CMOS levels; `preset4` is the last stage's state |
| `div` | out | 100 MHz, rising edge once every 32 `clk` rising edges |
| `vdd`, `vss` | supply | 1.8 V at tt |

## First edge after release

Let P be the preset read as a binary number (`preset4` most significant). The first rising edge of `div` is caused by the N-th rising edge of `clk` after release, with

N = P + 7.

The chain wraps from 0 to 31 on `clk` edge P + 1. `xr1` takes the new `q4` on the next rising edge of `q1`, four `clk` edges later, and `xr0` takes it on the next rising edge of `q0`, two edges after that. For P of 16 and above, `div` is high at release and falls first, and for P of 26 and above the first rising edge comes more than 32 `clk` edges after release (N = 33 to 38).

Preset 9 puts the first rising edge 16 `clk` cycles after release, which is the detector's wrap point. The reset state of the logic (preset 0) gives N = 7. The logic must not use 9 as its starting value, and it searches the preset with the detector's sign instead.

The count refers to `clk` edges that arrive after the internal clocks are released. The gate delay from `rst_n` to the internal clock is a few tens of picoseconds, so a `clk` edge that falls within that window after `rst_n` crosses `vdd`/2 is not counted. The release is asynchronous to `clk`, which leaves the usual uncertainty of one `clk` cycle in where the first edge lands.

## Sizes

Stage 0 and `xr0` are built at four times the width of stages 1 to 4 (parameter `s`), because their edges reach `div`. `xr1` is built at twice the width, so that it drives the input latch of `xr0` well inside the `q0` period at ss.

| Device (stage and flop, width times `s`) | W (µm) | L (µm) |
|---|---|---|
| clock inverter N / P | 0.42 / 0.84 | 0.15 |
| clock NAND N (stacked) / P (`nck`) | 0.84 / 0.84 | 0.15 |
| latch P1, P2 / N3 | 0.84 / 0.42 | 0.15 |
| precharge P4, evaluate N5, N6 | 0.84 | 0.15 |
| output P7 / N8, N9 | 1.26 / 0.84 | 0.15 |
| flop only: delayed pull-down N8D | 0.84 | 0.15 |
| flop only: clock delay inverters N / P | 0.42 / 0.84 (not scaled), then 0.21 / 0.42 | 0.15 |
| preset devices, reset P of the NAND | 0.42, not scaled | 0.15 |

| Instance | `s` |
|---|---|
| stage 0 (`x0`) | 4 |
| stages 1 to 4 | 1 |
| `xr1` | 2 |
| `xr0` | 4 |
| output buffer | 1.26/2.52, then 2/4 µm |

The divider has 158 MOSFETs. Junction areas are set on every device, and 1 to 2 fF of estimated wiring is placed on each stage's clock and output and on `div`.

## Results

Every figure comes from the schematic with `benches/div32_check.py`. `clk` comes from a real `cml2cmos` driven by a differential sinewave through 100 Ω a side. `rst_n` comes from a kit `sky130_fd_sc_hd__buf_2` driven through 50 Ω with a 100 ps edge. `div` is loaded with 5 fF (MIM) and a kit `sky130_fd_sc_hd__inv_1` as an estimate of the detector input. The maximum step is 4 ps, because the bench measures counts and edges, not frequency. The runs are `python3 benches/div32_check.py --corners tt --all-presets --periods 1` at 3.2 GHz and `python3 benches/div32_check.py --corners ss ff --all-presets --periods 1 --freq 3.28e9`.

Setup is the time from a data edge at the flop's input to the next rise of its internal clock `c`, and hold the time from the rise of `c` before it. The latch figure is the setup left once the flop's input latch node (`a`) has followed the data, so it holds the latch's own delay.

What each flop needs comes from `python3 benches/div32_check.py --window --corners tt ss ff`, which sweeps the data edge of one flop past its clock edge in 5 ps steps, with the clock and data driven through 50 Ω and an inverter of the size of the stage before, and the next stage as load. Setup is the least lead at which the flop takes the new value with a clock-to-output delay within 10 % of that of early data. Hold is the least lag at which the output keeps its old value within 20 % of the supply of its rail. A negative figure means that the data may change that much on the other side of the clock edge.

| Needed (ps), data rising / falling | tt | ss | ff |
|---|---|---|---|
| `xr1` setup | -16 / 81 | -24 / 99 | -10 / 71 |
| `xr1` hold | 31 / -60 | 44 / -73 | 25 / -49 |
| `xr0` setup | -13 / 75 | -20 / 89 | -13 / 63 |
| `xr0` hold | 29 / -54 | 36 / -63 | 23 / -42 |


| Figure, worst over the 32 presets | tt, 3.2 GHz | ss, 3.28 GHz | ff, 3.28 GHz |
|---|---|---|---|
| division ratio over every measured period | 32 | 32 | 32 |
| N for every preset P | P + 7 | P + 7 | P + 7 |
| `xr1` setup / hold (ps) | 747 / 442 | 541 / 600 | 829 / 338 |
| `xr1` setup after its latch (ps) | 653 | 486 | 641 |
| `xr0` setup / hold (ps) | 296 / 310 | 158 / 406 | 355 / 245 |
| `xr0` setup after its latch (ps) | 239 | 88 | 309 |
| delay, `clk` edge to `div` rising (ns) | 0.36 | 0.46 | 0.28 |
| largest dip or bump of `div` between its edges (mV) | 1 | 5 | 1 |
| divider power (mW) | 1.24 | 1.17 | 1.37 |
| CPU time of one run (s) | 12 to 31 | 11 to 28 | 14 to 32 |

Over both data edges, the least setup of `xr0` at ss (158 ps) is 69 ps more than the 89 ps that it needs there, and its least hold at ff (245 ps) is 222 ps more than the 23 ps that it needs. `xr1` has more than 300 ps in hand at every corner.

The divider power of 1.24 mW at tt is inside its 2 mW budget. It does not include the `cml2cmos` that drives `clk`. Stage 0 at 4x takes most of it, because it runs at the full clock rate.

## Jitter

The jitter bench (`benches/jitter_sources.py`, divider part) traces the rising edge of `div` back through `xr0`, `q0`, stage 0 and the `cml2cmos` that drives `clk`, and weights the noise of every node on that path. Stages 1 to 4 and `xr1` set no edge of `div`, so their noise does not count while the margins above hold. Random jitter is an estimate from `.noise` at bias points of the edge and simulated sensitivities. The figures are from the schematic, at tt and ff from the divider part of `python3 benches/jitter_sources.py --corner CORNER` and at ss from the bench `model` under sign-off (`signoff sim signoff/pll.toml model --corner ss`).

| Figure (ps rms, estimate) | tt | ss | ff |
|---|---|---|---|
| divider jitter, white and slow together | 0.153 | 0.235 | 0.147 |
| white part | 0.145 | 0.224 | 0.143 |
| flicker part | 0.031 | 0.057 | 0.016 |
| AC-coupled inputs of `cml2cmos` | 0.037 | 0.041 | 0.030 |
| before the retiming (README's sign-off run) | 0.378 | 0.524 | 0.369 |

What is left lies about evenly in the `cml2cmos` that drives `clk`, stage 0, `xr0` with `q0`, and the loop's clkbuf_4 after `div_raw` (see Divider jitter with retiming, which gives the split at ss and the sizing runs). The delayed pull-down of the flops raised the figure from 0.210 to 0.235 ps at ss.

With this divider the bench `model` at ss (`signoff sim signoff/pll.toml model --corner ss`, the model on blocks measured from the schematic) gives a worst fallback lock of 11.05 µs, a worst lock with gears of 1.56 µs and a worst relock of 1.50 µs. The detector bench there needs a later stop, described in the failure note on the retimed divider's first edge.

## Not yet covered

Release of `rst_n` at a swept phase of `clk` has not been run, and the retimed divider's highest clock frequency at ss has not been searched.
