# Divider jitter with retiming

The divider's jitter at ss was 0.524 ps before retiming (bench `model` in the README's sign-off run), and the model's fallback lock at ss missed its row (42.07 µs). Every run below is the schematic. The jitter is an estimate from `.noise` at bias points of the edge and simulated sensitivities, from the divider part of `benches/jitter_sources.py` at the corner with the edge traced through `xr0` and stage 0. The power is from `benches/div32_check.py` at tt and 3.2 GHz.

| Attempt | Stage 0 / `xr1` / `xr0` (`s`) | Output inverters (µm) | Jitter tt / ss / ff (ps) | Power at tt (mW) |
|---|---|---|---|---|
| 1 | 2 / 1 / 2 | 0.84/1.68, 1/2 | 0.205 / 0.258 / 0.221 | 0.72 |
| 2 | 4 / 2 / 4 | 1.26/2.52, 2/4 | 0.146 / 0.210 / 0.139 | 1.20 |
| 3 | 4 / 2 / 6 | 2/4, 4/8 | not run / 0.209 / not run | not run |
| 4, built | as 2, with the flops' delayed pull-down | 1.26/2.52, 2/4 | 0.153 / 0.235 / 0.147 | 1.24 |

In attempt 1 at tt, `xr0` with `q0` gave 0.128 ps of the 0.197 ps white part, stage 0 0.092 ps, the output inverters with the clkbuf_4 after them 0.097 ps and `cml2cmos` 0.063 ps. Attempt 2 widened the three stages that carry the edge.

In attempt 2 at ss the white part of 0.201 ps split as follows, from a run of the same measurement that weights one group of nodes at a time.

| Nodes | White jitter at ss (ps) |
|---|---|
| `cml2cmos` stages | 0.089 |
| `clk` and stage 0 | 0.085 |
| `q0` and `xr0` | 0.099 |
| `r0`, `qb` and `div_raw` | 0.059, 0.041, 0.039 |
| internal node of the clkbuf_4 after `div_raw` | 0.087 |
| `div` | 0.035 |

Attempt 3 made `xr0` and the inverters faster, which took `r0`, `qb` and `div_raw` from 0.059, 0.041 and 0.039 ps to 0.043, 0.028 and 0.027 ps. The internal node of the clkbuf_4 after `div_raw` went from 0.087 to 0.108 ps white and from 0.033 to 0.048 ps flicker at the same time, so the total moved by 0.001 ps, and attempt 2 was kept.

Attempt 4 is attempt 2 with a second clocked device in each flop's pull-down, driven through two inverters, because the flops of attempts 1 to 3 pulled their output towards 0 at every clock edge while they kept a 1 (see the failure note on the retiming glitch). The attempts 1 to 3 figures come from those glitching flops. Attempt 4's ss figure is the bench `model` under sign-off (`signoff sim signoff/pll.toml model --corner ss`), and its fallback lock at ss is 11.05 µs.
