# Divide-by-32

The divider is a ripple chain of five TSPC toggle stages. Each stage is a nine-transistor TSPC flip-flop whose output `q` is fed back to its data input, so it toggles on every rising edge of its clock. Stage 0 is clocked by `clk` and stage k by the output of stage k-1. The chain therefore counts down by one on every rising edge of `clk`, and `div` is the last stage's output through two inverters.

While `rst_n` is low, a NAND gate holds every stage's internal clock high. With the clock high, the flip-flop's clocked PMOS devices are off, so five small preset devices can set the internal nodes without a fight: the latch node is pulled low and the dynamic node is set to the inverse of the stage's `preset` bit, and the output stage then drives `q` to the preset bit. No stage sees a rising clock edge at release, so counting starts exactly from the preset.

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

N = P + 1.

`div` rises when the count wraps from 0 to 31, and every stage rises in turn, so the delay from that `clk` edge to `div` is the full ripple delay (about 1.0 ns at tt). For P of 16 and above, `div` is high at release and falls first.

| Preset | `preset4..0` | N | Measured N at tt |
|---|---|---|---|
| 0 | 00000 | 1 | 1 |
| 1 | 00001 | 2 | 2 |
| 15 | 01111 | 16 | not run |
| 16 | 10000 | 17 | 17 |
| 31 | 11111 | 32 | 32 |

Note that preset 15 puts the first rising edge 16 `clk` cycles after release, which is the detector's wrap point. The logic must not use 15 as its starting value. It searches the preset with the detector's sign instead.

The count refers to `clk` edges that arrive after the internal clocks are released. The gate delay from `rst_n` to the internal clock is a few tens of picoseconds, so a `clk` edge that falls within that window after `rst_n` crosses `vdd`/2 is not counted. The release is asynchronous to `clk`, which leaves the usual uncertainty of one `clk` cycle in where the first edge lands.

## Sizes

Stage 0 is built at twice the width of stages 1 to 4 (parameter `s`). Its sizes were taken from the swept FO4 delay of a 1/2 µm inverter (51 ps at tt, 64 ps at ss), aiming at a toggle limit of about 1.4 times 3.28 GHz at ss.

| Device (stage 0, `s` = 2) | W (µm) | L (µm) |
|---|---|---|
| clock inverter N / P | 0.84 / 1.68 | 0.15 |
| clock NAND N (stacked) / P (`nck`) | 1.68 / 1.68 | 0.15 |
| latch P1, P2 / N3 | 1.68 / 0.84 | 0.15 |
| precharge P4, evaluate N5, N6 | 1.68 | 0.15 |
| output P7 / N8, N9 | 2.52 / 1.68 | 0.15 |
| preset devices | 0.42 | 0.15 |
| output buffer | 0.42/0.84, then 1/2 | 0.15 |

The divider has 106 MOSFETs. Junction areas are set on every device, and 1 to 2 fF of estimated wiring is placed on each stage's clock and output and on `div`.

## Results

Every figure comes from the schematic with `python3 benches/div32_check.py` (tt, presets 0, 1, 16 and 31, three `div` periods each) and `python3 benches/div32_check.py --corners ss ff --presets 0 31 --freq 3.28e9 --periods 2`. `clk` comes from a real `cml2cmos` driven by a differential sinewave through 100 Ω a side. `rst_n` comes from a kit `sky130_fd_sc_hd__buf_2` driven through 50 Ω with a 100 ps edge. `div` is loaded with 5 fF (MIM) and a kit `sky130_fd_sc_hd__inv_1` as an estimate of the detector input. The maximum step is 4 ps, because the bench measures counts and edges, not frequency.

| Figure | tt, 3.2 GHz | ss, 3.28 GHz | ff, 3.28 GHz |
|---|---|---|---|
| division ratio over every measured period | 32 | 32 | 32 |
| N for presets 0 / 31 | 1 / 32 | 1 / 32 | 1 / 32 |
| delay, `clk` edge to `div` rising (ns) | 1.02 | 1.36 | 0.80 |
| `div` rise / fall, 20 to 80% (ps) | 48 / 35 | 58 / 49 | 41 / 27 |
| `div` duty cycle (%) | 49.4 | 49.2 | 49.5 |
| divider power (mW) | 0.51 | 0.48 | 0.56 |
| CPU time of one run (s) | 27 to 37 | 23 to 28 | 24 to 40 |

The divider power of 0.51 mW at tt is well inside its 2 mW budget. It does not include the `cml2cmos` that drives `clk`.

At ss the chain still divides by 32 with `clk` at 4.5 GHz (`--corners ss --presets 5 --freq 4.5e9 --periods 1`). That run reports N = 7 instead of 6, because a `clk` edge arrives 15 ps after `rst_n` crosses `vdd`/2, inside the release window described above. At 5.5 GHz the chain fails, and the `clk` from `cml2cmos` no longer reaches the rails there either (this run used the earlier 4/10 µm output inverter of `cml2cmos`). The toggle limit of the first stage at ss therefore lies between 4.5 and 5.5 GHz.

## Not yet covered

Release of `rst_n` at a swept phase of `clk`, and the jitter that the ripple chain adds, have not been run.
