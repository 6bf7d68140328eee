# Largest linearised bandwidth over the gears

The row asks for at most 10 MHz over every gear: the unity-gain frequency of the discrete-time loop with one cycle of latency, with the detector gain from the gear's own steady-state jitter. Every attempt below is a run of the model (`tools/model_gears.py` on the budget case `tests/cases/model_blocks_tt.toml`, 100 lock starts and 50 relocks), and the last is the sign-off run of the bench `model` on the blocks it measured at each corner.

| Attempt | Gains, gears 0 to 3 (Kp/Ki, fine steps) | Largest crossover | Lock | Relock |
|---|---|---|---|---|
| 1 | 16/8, 4/2, 1.5/0.094, 0.5/0.0156 (Ki/Kp = 1/2) | 10.0 MHz | 19 of 100 starts never settle | 27 of 50 never settle |
| 2 | 16/5.33, 4/1.33, 1.5/0.094, 0.5/0.0156 (Ki/Kp = 1/3) | 10.5 MHz | 3.46 µs | 4.10 µs |
| 3 | 16/6, 4/1.5, 1.5/0.047, 0.5/0.0156 (every gear under 10 MHz at the whole lock code) | 9.8 MHz | 8.15 µs | 6.24 µs |
| 4 | 16/2, 8/1, 1.5/0.047, 0.5/0.0156 (Ki/Kp = 1/8) | 10.6 MHz | 5.90 µs | 2.42 µs |
| 5, built | 16/1, 4/0.25, 1/0.0625, 0.5/0.0156, measured blocks at tt, ss and ff | 13.11, 13.47 and 13.00 MHz | 1.42, 1.47 and 3.35 µs (before loss of lock moved to 31 decisions) | 1.14, 6.08 and 5.93 µs (the same) |

With one cycle of latency, a gear whose spread is its own limit cycle has σ of about 0.96 Kp Kd, so its crossover is about 13 MHz whatever Kp is. Only a large Ki/Kp (0.37 or more, with 8 to 13° of margin) or the code's rounding at Kp of 1.5 or less widens σ enough, and the gears that do so ring for microseconds and miss the lock and relock rows. The row is left unmet with its best figure, 13.0 MHz at ff, and the gains that meet lock, relock and jitter are kept. The reserve that the architecture names, a proportional step below one fine step switched for part of the reference period, is not built.
