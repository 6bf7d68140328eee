# Largest linearised bandwidth over the gears

The row asks for at most 10 MHz over every gear: the unity-gain frequency of the discrete-time loop with one cycle of latency, with the detector gain from the gear's own steady-state jitter. Every attempt below is a run of the model (`tools/model_gears.py` on the budget case `tests/cases/model_blocks_tt.toml`, 100 lock starts and 50 relocks), and the last is the sign-off run of the bench `model` on the blocks it measured at each corner.

| Attempt | Gains, gears 0 to 3 (Kp/Ki, fine steps) | Largest crossover | Lock | Relock |
|---|---|---|---|---|
| 1 | 16/8, 4/2, 1.5/0.094, 0.5/0.0156 (Ki/Kp = 1/2) | 10.0 MHz | 19 of 100 starts never settle | 27 of 50 never settle |
| 2 | 16/5.33, 4/1.33, 1.5/0.094, 0.5/0.0156 (Ki/Kp = 1/3) | 10.5 MHz | 3.46 µs | 4.10 µs |
| 3 | 16/6, 4/1.5, 1.5/0.047, 0.5/0.0156 (every gear under 10 MHz at the whole lock code) | 9.8 MHz | 8.15 µs | 6.24 µs |
| 4 | 16/2, 8/1, 1.5/0.047, 0.5/0.0156 (Ki/Kp = 1/8) | 10.6 MHz | 5.90 µs | 2.42 µs |
| 5 | 16/1, 4/0.25, 1/0.0625, 0.5/0.0156, measured blocks at tt, ss and ff | 13.11, 13.47 and 13.00 MHz | 1.42, 1.47 and 3.35 µs (before loss of lock moved to 31 decisions) | 1.14, 6.08 and 5.93 µs (the same) |
| 6, built | gears 0 and 1 a decision late, gears 2 and 3 paired: 16/1, 4/0.125, 0.8125/0.0547, 0.3125/0.03125; sign-off run of e1d28a0 | 8.91, 8.56 and 8.75 MHz, met | 1.85, 1.97 and 1.69 µs | 1.54, 1.44 and 1.46 µs |

With one cycle of latency, a gear whose spread is its own limit cycle has σ of about 0.96 Kp Kd, so its crossover is about 13 MHz whatever Kp is. Only a large Ki/Kp (0.37 or more, with 8 to 13° of margin) or the code's rounding at Kp of 1.5 or less widens σ enough, and the gears that do so ring for microseconds and miss the lock and relock rows. Attempts 1 to 5 left the row unmet with its best figure, 13.0 MHz at ff, and kept the gains that meet lock, relock and jitter. The reserve that the architecture names, a proportional step below one fine step switched for part of the reference period, is not built.

## Model study of a decision stage and paired updates

This study came before attempt 6, which builds its best set with other gains in gears 1 and 2 (next section).

A study on 24 December 2026 ran a copy of the model, outside the repository, on the blocks that the bench `model` measured at tt, ss and ff in the sign-off run of the clean-clone `.ci/run` of commit 3fd090a, and on the transistor loop's logs of that run. The copy adds two options to the bit-exact filter: a register stage between the decision and the filter, and paired updates, in which the filter adds two decisions and updates the code on every second edge, holding it on the edge between. About 150 candidates were run, each at the three corners with fixed seeds, over the rows below. The spread is the worst mean error over the last 8 of 20 cycles after the 8 ps step in gear 2, over 32 target positions and start errors of 6.75 to 9.25 ps, as `tools/loop_start_spread.py` computes it. None of these is built in the RTL or run in the transistor loop, so the row stays open.

| Scheme, gains Kp/Ki of gears 0 to 3 | Worst crossover, gears 0 / 1 / 2 / 3 (MHz) | Spread, tt / ss / ff (ps) | Lock, worst of 200 (µs) | Relock, worst of 100 (µs) | Jitter (ps) |
|---|---|---|---|---|---|
| as built, 16/1, 4/1/4, 1/1/16, 0.5/1/32 | 13.4 / 13.6 / 11.9 / 9.7 | 1.97 / 2.45 / 2.38 | 1.44 / 1.53 / 1.47 | 1.26 / 1.36 / 1.41 | 0.98 / 0.97 / 0.62 |
| stage in gears 0 and 1 only | 8.5 / 8.4 / 11.9 / 9.7 | as built | | | |
| stage in gears 0 to 2, gear 2 at 2/1/32 | 8.5 / 8.4 / 8.3 / 9.7 | 2.35 / 2.29 / 2.32 | | | |
| stage in gears 0 and 1, gear 2 paired at 1/1/16 | 8.5 / 8.4 / 8.7 / 9.7 | 2.15 / 2.00 / 1.90 | | | |
| stage in gears 0 and 1, gears 2 and 3 paired, 0.796875/7/128 and 0.3125/1/32 | 8.5 / 8.4 / 8.8 / 8.1 | 1.48 / 1.53 / 1.60 | 1.72 / 1.87 / 1.80 | 1.52 / 1.50 / 1.70 | 1.20 / 1.05 / 0.76 |
| every gear paired, 8/1, 2/1/4, 0.796875/7/128, 0.3125/1/32 | 8.7 / 8.7 / 8.8 / 8.1 | 1.48 / 1.53 / 1.60 | 1.87 / 2.49 / 1.85 | 1.69 / 1.54 / 1.48 | 1.20 / 1.05 / 0.76 |

The stage alone brings gears 0 and 1 to 8.4 to 8.5 MHz. In gear 2 it misses the spread at every gain tried (2.35 to 4.17 ps), and so does every schedule that ends the transistor run in gear 3 (2.31 to 6.46 ps). Paired updates put gear 2 at 8.0 to 9.8 MHz for every gain tried, but only Kp of 0.78 to 0.80 with Ki of 3/64 to 1/16 meets the spread at every corner, because the code's rounding sets the step sizes. Gear 3 as built crosses at 10.00 and 10.02 MHz at tt with two of four noise seeds, and paired at 0.3125/1/32 it stays at 7.5 to 8.2 MHz over the four. Dropping the proportional step on the edge between, in place of holding the code, gave 10 to 11.7 MHz.

The best set meets every row in the model with little margin. With the held frequency 30 kHz off the search's fraction its spread is 1.60, 1.78 and 1.96 ps, and with fine steps 10 % smaller the spread at ss is 2.01 ps. The linearised phase margins fall to 7 to 17°, from 13 to 40°. In the RTL it needs two flip-flops and a mux ahead of the decision's retiming for the stage, a toggle flip-flop, a second pair of gain registers and a clock gate on the filter and bank registers for the held edge, and an even `length2`, with no new adder. On these logs the gears as built give a spread of 2.45 and 2.38 ps at ss and ff, over 2 ps, against the 1.98, 2.51 and 1.93 ps at tt, ss and ff of the earlier schematic loop runs that the README cites.

## Attempt 6: the stage and the pairs, built

Attempt 6 builds the study's best scheme in the RTL, the model's bit-exact logic and the logic bench (`doc/logic.md`, Filter and Gears). Gears 0 and 1 take each decision through one more flip-flop, and gears 2 and 3 step the code once in two edges by the sum of two decisions. Two gains differ from the study's set. Gear 1's Ki is 1/8 in place of 1/4, which raised its linearised margin from 8 to 12° to 10 to 16° and cut the worst relock from 1.70 to 1.74 µs to 1.44 to 1.54 µs, with lock at 1.69 to 1.97 µs (model runs of `tools/model_gears.py`'s kind on the blocks that the bench `model` measured in the clean-clone sign-off run of commit cb91bf1, 200 lock starts and 100 relocks). Gear 2's Kp is 0.8125 (0x00D0) in place of 0.796875 (0x00CC), because the transistor loop's start spread, with the switch delay that the loop bench now measures, reached 2.21 ps at tt with the study's gains (failure note Model beside the transistor loop parted at ss after a two-code step).

Gear 2's gains came from a grid of Kp 0.766 to 0.906 and Ki 1/32 to 9/128 on the three loop runs' maps, thresholds and switch delays (`python3 tools/loop_start_spread.py LOG... --gear2 KP KI` on the logs of `signoff sim signoff/pll.toml loop --corner C` at tt, ss and ff, run with the study's gains, whose maps, thresholds and delays do not depend on gear 2). The surface is rough, because the code's rounding sets the steps: one count of Kp or Ki either way moves the worst start by up to 0.7 ps. The chosen gains give the lowest worst start over the three corners:

| Gear 2, Kp / Ki (counts of 1/256) | Worst start, tt / ss / ff (ps) | With the held frequency 30 kHz off (ps) |
|---|---|---|
| 208 / 14, built | 1.46 / 1.68 / 1.35 | 2.25 / 1.91 / 2.01 |
| 204 / 14, the study's | 2.19 / 1.68 / 1.66 | 2.25 / 1.91 / 2.00 |
| 204 / 16 | 1.52 / 1.68 / 1.45 | 2.32 / 1.91 / 2.01 |
| 208 / 12 | 2.19 / 1.68 / 1.71 | 2.33 / 1.91 / 2.22 |
| 212 / 14 | 1.52 / 1.97 / 1.45 | 2.32 / 1.97 / 2.01 |

In the sign-off run of the clean-clone `.ci/run` of commit e1d28a0 (24 December 2026) every gear crossed under 10 MHz at every corner, the largest being gear 2's at 8.91, 8.56 and 8.75 MHz, and `signoff/pll.toml` ended SIGNOFF PASS. The start spread was 1.45, 1.42 and 1.59 ps on the model bench's map and 1.46, 1.71 and 1.34 ps on the loop's, the random jitter 1.20, 1.05 and 0.76 ps (estimates), against 0.98, 0.97 and 0.62 ps before, and the mean phase error of the transistor loop 0.02, 0.73 and 0.34 ps. The price is margin: at the worst lock-code fraction the linearised phase margins are 7 to 8° in gear 0, 10 to 13° in gear 1, 7 to 10° in gear 2 and 12 to 17° in gear 3, and the final gear's closed loop peaks by 5 to 6 dB (datasheet, Loop bandwidth).
