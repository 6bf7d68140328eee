# Lock on transistors at tt

Each attempt is a run of `python3 benches/loop.py --corner tt` (schematic, trap, 1 ps maximum step), closed in gear 2 for 20 reference cycles. The figure is the magnitude of the mean phase error at the detector's inputs over the last 8 cycles.

| Attempt | Change before the run | Start (ps) | Figure (ps) | What the run showed |
|---|---|---|---|---|
| 1 | first loop | 8.2 | 409 | the DCO ran 9.6 MHz fast with the codes held: the coarse bank's switch nodes started from the wrong state (`doc/failures/loop-bank-start.md`) |
| 2 | coarse bank nodes set at the start | 9.9 | 26.5 | phase slipped faster than the code allowed, and the detector said "lag" at -6.8 ps (`doc/failures/bbpd-edge-rate.md`) |
| 3 | reference loaded by the logic's clock pins | 7.7 | 22.2 | the integrator moved a whole step a cycle and gear 1 came back after 8 equal decisions (`doc/failures/loop-double-clock.md`) |
| 4 | loop started after 40 ns of settling | 6.1 | 14.9 | the same double clocking |
| 5 | one bridge threshold | 6.1 | 2.45 | the transistor loop follows the model within 17.8 %; gear 2 with Ki 1/2 rings through the window, and the model gives 2.37 ps for the same start |
| 5b | as 5, gear 2 programmed with Ki 1/8 | 6.1 | 9.76 | the DCO still drifts by a fraction of a step over the run, and the slower integrator leaves the phase near -10 ps |
| 6 | the held code measured by its own open-loop run; `signoff run` with the three corners at once | 7.2 | 3.58 | the model parts from the loop from cycle 1 (76.6 %), because the DCO settles by a fraction of a step during the run |
| 7 | bias nodes started from the bias block's own operating point | 8.65 | 0.38 | met; the last 8 cycles still swing from -6.5 to +6.4 ps, so the figure depends on where the window falls in the ring; model difference 30.0 % |

The start missed 8 ps in attempts 2 to 5 because the start phase was interpolated between two codes, whose steps are unequal. The bench now measures the held code itself before it closes the loop.
