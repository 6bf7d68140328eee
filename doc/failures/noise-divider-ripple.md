# The divider's jitter breaks the model's lock at ss

The first estimate of the divider's jitter weighted every node on the edge by -1/I, the shift of its crossing per unit charge. The model bench (`signoff sim signoff/pll.toml model --corner ss`, and tt) then gave 0.87 ps for the divider at ss and 0.57 ps at tt, against 0.13 and 0.07 ps for the reference buffer and 0.22 and 0.11 ps for the detector. At ss the lock with gears took 15 µs (two of 200 starts unsettled), the relock 14.25 µs and the fallback 80 µs, and at tt the fallback took 75.3 µs. The same block figures with the budget's 0.15, 0.15 and 0.1 ps met every lock row (1.63, 1.50 and 10.9 µs at ss, `python3 benches/model_bench.py --blocks` on the run's own `blocks.toml`). With only the divider's figure changed, ss met the rows at 0.45 ps and missed them at 0.6 ps (lock 6.2 µs, relock 6.0 µs, fallback 73.6 µs), and tt met them at 0.43 ps (relock 1.8 µs).

The gears themselves ran as before. In the ten slowest starts with gears at ss (a design run of `scenarios.lock`'s starts on the run's `blocks.toml`), the loop reached gear 3 after 155 to 186 cycles without a loss of lock, and the final code then moved over 2 codes. What the rows missed is the phase: with about 0.9 ps of white noise a cycle at the detector's input, the loop follows the noisy divided edge within its bandwidth, and the 16-cycle mean of the phase wandered by more than 2 ps from its final value (5 to 7 ps peak to peak over the last 512 cycles) for 400 to 1400 cycles.

The cause was the estimate. Kicks of single nodes (`check_kicks`, tt and ss) moved the divided edge by 0.68 to 0.96 of -1/I at the TSPC stage nodes and by 0.43 to 0.49 at the buffer's first stage, because the next stage answers to the whole waveform, not only to its crossing. The bench now scales each node's weight by its own kick (`doc/model.md`, Noise sources), which gave 0.38 ps at tt, 0.52 ps at ss and 0.37 ps at ff. The lock rows are met again at tt and ff; at ss the lock with gears (14.91 µs) and the fallback (77.7 µs) still miss, and the relock meets its row (1.84 µs).

The margin stays small. The ripple's four minimum-size TSPC stages (1 to 4) carry most of the divider's jitter (with the first weights at tt they gave 0.50 ps of the 0.56 ps white part, stage 0 0.18 ps, the buffer 0.12 ps and the output inverters and clkbuf_4 0.10 ps), and the model's lock at ss breaks between 0.45 and 0.6 ps, where the kicked estimate lies. Not fixed here: a retiming flop on the divided clock, clocked by the buffer's output, would leave one stage's jitter; larger stages 1 to 4 would lower their variance about as their current rises.
