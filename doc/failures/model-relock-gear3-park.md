# Final gear parked off the threshold tripped a second loss of lock

In the model at tt (`tests/cases/model_blocks_tt_measured.toml`, the blocks that the model bench measured at tt at a 2 ps step, fine step 265 kHz), two of 100 relocks after a 0.1 % reference step lost lock twice and took 2.41 µs against 2 µs. The first loss is expected: 31 cycles after the step, gear 3 can't follow 10 ps a cycle and returns to gear 0. The second came 36 cycles after the loop had entered gear 3 again, with the phase within 4 ps of the threshold.

| Relock | Step | Lock code after the step | Integrator entering gear 3 | Parked code | Its offset from the stepped reference | Phase while parked | Second loss |
|---|---|---|---|---|---|---|---|
| 40 | +0.1 % at cycle 619 | 115.98 | 115.56 | 116 | -1.9 ppm | -2.2 to -1.0 ps | cycle 196 after the step |
| 83 | -0.1 % at cycle 627 | 140.11 | 140.45 | 140 | +9.1 ppm | +3.7 to +0.6 ps | cycle 196 after the step |

Both lock codes lie within 0.11 code of a whole code. With Kp 0.5 the final gear's two codes are the floor and the ceiling of the integrator, so one decision picks a code that runs almost exactly at the reference. A short run of the other code pushed the phase 1 to 4 ps off the threshold, where the 0.4 ps of input noise never flips the decision, and the near-exact code then held it there. Only the integrator moves the phase back, once it crosses the whole code and the next code appears. Gear 2 hands over the mean of its integrator, which its Kp of 1 leaves anywhere within half a code of the lock code, so the final gear started 0.44 and 0.45 code from the whole code. At 1/64 a cycle that crossing took 28 and 29 cycles, and the 31st equal decision called a loss. Gear 0 then kicked the phase by 15 ps and the whole gear sequence ran again.

The fix raises the final gear's Ki to 1/32 (register `ki3` = 0x0008), so the integrator crosses half a code in 16 cycles, well inside 31, and a parked phase returns before loss of lock is called. Gears 1 and 2 are shortened to 32 cycles as well (`length1`, `length2`). On the same blocks the worst relock falls to 1.61 µs with one loss in every relock, the lock with gears moves from 1.62 to 1.59 µs, the fallback's lock from 9.06 to 9.03 µs, and both jitter figures by under 0.01 ps (`python3 tools/model_gears.py --blocks tests/cases/model_blocks_tt_measured.toml --gains ki3_32 --lengths 16,32,32 --rows`, model, tt). The attempts and the other corners are in `doc/attempts/relock.md`.
