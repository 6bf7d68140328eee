# Relock with gears

The relock row asks for at most 2 µs after a 0.1 % reference step, worst of 100 steps, with no band search. With the reset gains of gears 0 to 3 at 16/1, 4/0.25, 1/0.0625 and 0.5/0.0156 (Kp/Ki in fine steps) and gears 1 and 2 at 40 cycles, the model gave 2.41 µs at tt on the block figures that the model bench measured at a 2 ps step. Two of its 100 relocks lost lock twice (`doc/failures/model-relock-gear3-park.md`). The schedule that meets the row at every corner raises the final gear's Ki to 1/32 and shortens gears 1 and 2 to 32 cycles. Gear 2 keeps Kp 1 and Ki 1/16, the gains that the transistor loop runs.

| Register | Before | After |
|---|---|---|
| `ki3` | 0x0004 (1/64) | 0x0008 (1/32) |
| `length1` | 40 | 32 |
| `length2` | 40 | 32 |

Every figure below comes from the model on block figures of the schematic. The cases are `tests/cases/model_blocks_tt_measured.toml`, `model_blocks_ss_measured.toml` and `model_blocks_ff_measured.toml`, which are the `blocks.toml` files that `signoff sim signoff/pll.toml model --corner C` wrote at each corner at a 2 ps step (fine spans 67.45, 67.49 and 69.11 MHz, divider jitter estimates 0.378, 0.524 and 0.369 ps). `model_blocks_ss_divider_tt.toml` is the ss case with the divider's jitter set to its tt figure, and the budget case is `tests/cases/model_blocks_tt.toml`. A row at a corner is printed by

```
python3 tools/model_gears.py --blocks tests/cases/model_blocks_C_measured.toml --gains GAINS --lengths 16,L1,L2 --rows
```

which runs the model bench's figures (200 lock starts, 100 relocks, 100 fallback starts, about a minute of CPU a row). `--step-khz 210` or `320` replaces the fine map by the budget case's equal steps. Rows marked "tool" come from the shorter output of the same command without `--rows`, with `--starts 200`, and with `--fallback` where a fallback lock is given.

## Attempts

| # | Ki of gear 3, lengths 1 and 2 | Case | Lock with gears | Fallback lock | Relock (median) | Jitter with gears, fallback | Largest bandwidth (gear) |
|---|---|---|---|---|---|---|---|
| 1 | 1/64, 40, 40 (reset) | tt | 1.62 µs | 9.06 µs | 2.41 µs (1.03), 102 losses | 0.97, 0.97 ps | 13.31 MHz (0) |
| 1 | 1/64, 40, 40 | ss | 1.54 µs | 10.82 µs | 4.80 µs (1.03) | 1.10, 1.10 ps | 13.46 MHz (1) |
| 1 | 1/64, 40, 40 | ff | 1.55 µs | 8.64 µs | 1.74 µs (1.00) | 0.65, 0.65 ps | 13.14 MHz (0) |
| 1 | 1/64, 40, 40 | tt, 210 kHz, tool | 1.79 µs | | 1.54 µs | 0.85 ps | |
| 1 | 1/64, 40, 40 | tt, 320 kHz, tool | 1.82 µs | | 1.84 µs | 1.35 ps | |
| 1 | 1/64, 40, 40 | ss, divider 0.378 ps | 1.54 µs | 9.03 µs | 1.86 µs (1.03) | 1.05, 1.05 ps | 13.46 MHz (1) |
| 2 | 1/32, 40, 40 | tt | 1.62 µs | 9.03 µs | 1.47 µs (1.02) | 0.97, 0.97 ps | 13.31 MHz (0) |
| 2 | 1/32, 40, 40 | ss | 1.54 µs | 72.95 µs | 1.82 µs (1.03) | 1.10, 1.10 ps | 13.46 MHz (1) |
| 2 | 1/32, 40, 40 | ff | 1.54 µs | 8.59 µs | 1.42 µs (0.99) | 0.65, 0.66 ps | 13.14 MHz (0) |
| 2 | 1/32, 40, 40 | tt, 210 kHz | 1.79 µs | 15.94 µs | 1.55 µs (1.11) | 0.85, 0.85 ps | 13.25 MHz (0) |
| 2 | 1/32, 40, 40 | tt, 320 kHz | 1.69 µs | 7.53 µs | 1.34 µs (0.98) | 1.35, 1.35 ps | 13.45 MHz (1) |
| 2 | 1/32, 40, 40 | ss, divider 0.378 ps | 1.54 µs | 9.00 µs | 1.76 µs (1.02) | 1.05, 1.05 ps | 13.46 MHz (1) |
| 3 | 1/64, 32, 32 | tt, tool | 1.60 µs | | 2.20 µs | 0.97 ps | |
| 4 | 3/128, 40, 40 | tt | 1.55 µs | 8.99 µs | 1.82 µs (1.03) | 0.97, 0.97 ps | 13.31 MHz (0) |
| 4 | 3/128, 40, 40 | ss, tool | 1.54 µs | 38.82 µs | 1.84 µs (1.03) | 1.10 ps | |
| 5 | 5/256, 40, 40 | ss, tool | 1.54 µs | 38.82 µs | 1.43 µs (1.03) | 1.10 ps | |
| 6 | 1/32, 40, 32 | tt | 1.55 µs | 9.03 µs | 1.66 µs (1.02) | 0.97, 0.97 ps | 13.31 MHz (0) |
| 6 | 1/32, 40, 32 | ss | 1.54 µs | 72.95 µs | 1.82 µs (1.02) | 1.10, 1.10 ps | 13.46 MHz (1) |
| 7, chosen | 1/32, 32, 32 | tt | 1.59 µs | 9.03 µs | 1.61 µs (1.00) | 0.97, 0.97 ps | 13.31 MHz (0) |
| 7 | 1/32, 32, 32 | ss | 1.64 µs | 72.95 µs | 1.61 µs (1.03) | 1.10, 1.10 ps | 13.46 MHz (1) |
| 7 | 1/32, 32, 32 | ff | 1.44 µs | 8.59 µs | 1.34 µs (0.99) | 0.65, 0.66 ps | 13.14 MHz (0) |
| 7 | 1/32, 32, 32 | tt, 210 kHz | 1.75 µs | 15.94 µs | 1.44 µs (1.11) | 0.85, 0.85 ps | 13.25 MHz (0) |
| 7 | 1/32, 32, 32 | tt, 320 kHz | 1.50 µs | 7.53 µs | 1.30 µs (0.96) | 1.35, 1.35 ps | 13.45 MHz (1) |
| 7 | 1/32, 32, 32 | ss, divider 0.378 ps | 1.67 µs | 9.00 µs | 1.60 µs (1.02) | 1.05, 1.05 ps | 13.47 MHz (1) |
| 7 | 1/32, 32, 32 | budget case, tool | 1.27 µs | 7.56 µs | 1.31 µs (1.07) | 1.16 ps | |
| 3 | 1/64, 32, 32 | budget case, tool | 1.27 µs | 7.52 µs | 1.34 µs (1.10) | 1.16 ps | |

Every relock had one loss of lock, as a 0.1 % step must give in the final gear, except the two double losses of attempt 1 at tt. No relock entered the band search. Attempt 3 shows that shorter gears alone keep the double losses. Attempts 4 and 5 move half a code of the final gear's integrator in 21 and 26 cycles, which is close to the 31 decisions of a loss of lock. Attempt 4 relocks slower than 1/32 at tt, and both already give 38.82 µs in the fallback at ss.

## Lock-code fraction

The fraction of the lock code after the step decides whether one code runs almost exactly at the stepped reference, which is the case that parks the final gear. With the whole fine map moved by eighths of a step (`--fractions`, 50 relocks at each of 8 fractions), the worst relock over the fractions is:

| Schedule | tt | ss | ss, divider 0.378 ps | ff |
|---|---|---|---|---|
| 1/64, 40, 40 | 2.41 µs (whole code) | 14.57 µs (5/8) | | |
| 1/32, 40, 40 | 1.47 µs | 14.62 µs (3/8) | 14.57 µs (5/8) | 7.58 µs (1/4) |
| 1/32, 32, 32 | 1.61 µs | 13.93 µs (3/4) | 1.51 µs | 1.39 µs |

The chosen schedule stays within 1.7 µs at every fraction at tt and ff and on the ss case with the tt divider. At ss with the measured divider jitter, every schedule has single relocks of 9 to 15 µs at one to three fractions, each with a single loss of lock. With the divider at its tt figure the chosen schedule's worst falls to 1.51 µs, so the divider's jitter sets these relocks, as it sets the fallback's lock at ss (`doc/attempts/lock_noise.md`). These runs were not traced. The cause of the 7.58 µs relock at ff with gears 1 and 2 at 40 cycles was not traced.

## Effect on the other rows

The lock with gears stays within 1.44 to 1.75 µs over the corners and the fine-step spread. Both jitter rows and the largest bandwidth (13.31, 13.46 and 13.14 MHz at tt, ss and ff, from gears 0 and 1) do not move, because gear 3 carries neither: its own crossover rises from 6.20 to 6.44 MHz at tt and stays under gears 0 and 1 at 320 kHz (9.05 MHz). The fallback's lock does not move at tt and ff or on the ss case with the tt divider (9.00 against 9.03 µs). At ss with the measured divider jitter it rises from 10.82 to 72.95 µs (median 8.18 µs), and it is 38.82 µs at Ki 3/128 and 5/256. These starts were not traced, but with the divider at its tt figure the rise is gone, so the divider's jitter sets it. The fallback row at ss already missed at this divider jitter in the last sign-off run (42.07 µs), and it waits on the divider's jitter in either schedule.
