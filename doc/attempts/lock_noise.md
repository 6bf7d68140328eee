# Lock time at ss with the measured jitter sources

The rows `lock_gears` (at most 3 µs) and `lock_fallback` (at most 30 µs) were met at every corner while the reference buffer's, divider's and detector's jitter were the budget's 0.15, 0.15 and 0.10 ps. The bench `model` now measures them, and at ss it finds 0.117, 0.524 and 0.219 ps. With those, the worst of 200 lock starts with gears takes 14.91 µs and the worst of 100 fallback starts 77.68 µs, while the medians stay at 1.09 and 9.5 µs.

The worst start with gears (start 165 of seed 11) is in gear 3 from cycle 171 and its 16-cycle mean phase is within 2 ps of its final value from cycle 90. At cycle 1,471 of the 1,500-cycle run the locked loop wanders to -4.4 ps for about 20 cycles, and its 16-cycle mean strays 2.11 ps from the final mean. The lock-time measure takes the last window outside 2 ps, so it reports that stray as the end of the lock. The fallback's 8,000-cycle runs meet the same stray. The loop is therefore locked long before the figure says, but the measure is the row's, and it is kept.

Each attempt below is a run of the model on the blocks that the bench measured at ss (the run folder's `blocks.toml`, `python3 benches/model_bench.py --blocks FILE`), with the final gear's gains changed in the registers.

| Attempt | Final gear, Kp / Ki (fine steps) | Lock with gears, worst / median | Fallback, worst / median | Relock | Jitter with gears, estimate | Final gear's crossover |
|---|---|---|---|---|---|---|
| 1, built | 0.5 / 1/64 | 14.91 / 1.09 µs | 77.68 / 9.47 µs | 1.84 µs | 1.02 ps | 5.74 MHz |
| 2 | 0.5 / 1/128 | 9.82 / 1.09 µs | 79.84 / 9.27 µs | 1.47 µs | 1.02 ps | 5.75 MHz |
| 3 | 0.25 / 1/64 | 8.10 / 1.11 µs | 77.04 / 12.59 µs | 9.83 µs | 0.78 ps | 3.14 MHz |
| 4 | 0.25 / 1/128 | 5.21 / 1.11 µs | 79.09 / 12.85 µs | 6.01 µs | 0.78 ps | 3.03 MHz |

| 5, built, sign-off run | 0.5 / 1/64, the final drivers (with junction areas) | 2.04 / 1.09 µs | 42.07 / 9.34 µs | 1.50 µs | 1.04 ps | 5.82 MHz |

Attempts 1 to 4 ran on blocks measured with the clkinv_4 cell instances. Attempt 5 is the bench `model` at ss in the clean-clone run of `.ci/run` on 23 December 2026, whose drivers are the same devices written with `m` and with junction areas. Its fine map differs by a few tens of kHz, and the lock with gears then meets 3 µs at ss. The fallback's worst start (start 72 of seed 11) closes the loop at cycle 504 and is locked from about cycle 900, but the 16-cycle mean strays 4 ps at cycle 4,190, so the figure is 42.07 µs.

None of the final gear's gains keeps the locked loop's 16-cycle mean within 2 ps over a whole run, and the lower gains lose the relock row. The stray comes from the divider's jitter, which is almost all in its four minimum-size ripple stages (`doc/model.md`). The next attempt is in the circuit: a retiming flop on the divided clock, clocked by the DCO's buffer, or larger stages 1 to 4, each checked again by the `loop` and `bbpd` benches.

| Attempt | Change | Divider jitter at ss, estimate | Fallback at ss, worst | Lock with gears at ss | Relock at ss |
|---|---|---|---|---|---|
| 6 | divided edge retimed on q1 and then q0, stage 0 and the last flop at 4x (`doc/div32.md`) | 0.235 ps | 11.05 µs | 1.56 µs | 1.50 µs |
| 7 | attempt 6 with the final gear's Ki at 1/32 and gears 1 and 2 at 32 edges (`doc/attempts/relock.md`) | 0.235 ps | 10.92 µs | 1.46 µs | 1.41 µs |

Attempt 6 is `signoff sim signoff/pll.toml model --corner ss` on the retimed divider, with the fine and noise benches of before the 2 ps step. Attempt 7 replays that run's block figures with the new reset values (`python3 benches/model_bench.py --blocks FILE`). Both are model runs on block figures from the schematic. The retiming removes the ripple stages from the divided edge, and the divider's jitter at ss falls below its former figure at tt.
