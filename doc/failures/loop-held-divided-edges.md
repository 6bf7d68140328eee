# Held frequency read from the divided edges

With the coarse switch nodes started at their settled levels, the `loop` bench at a 2 ps step gave a model difference of 32.12 % at tt, 15.67 % at ss and 4.58 % at ff (`signoff sim signoff/pll.toml loop --corner C` with `LOOP_PARALLEL=1`, three corners at once, schematic). At tt the model's phase fell 0.80 ps a cycle at the held code, and the transistors' phase 0.75 ps. The model ran 19 kHz fast from the first cycle.

The model's held code was anchored at the frequency of the divided edges of held edges 1 to 4. The tank's zero crossings over the same 30 ns read lower, because the delay from a tank zero crossing to the divided edge still shrinks over the first held edges. The table gives that delay, less whole tank periods, from the closed runs:

| Divided edge | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| tt (ps) | 34.25 | 32.26 | 32.09 | 32.08 | 32.08 |
| ss (ps) | 143.09 | 138.26 | 137.71 | 137.65 | 137.65 |
| ff (ps) | 67.82 | 67.04 | 67.01 | 67.00 | 67.00 |

Over edges 1 to 4 the delay falls by 0.18, 0.62 and 0.04 ps, which the divided edges read as 19.1, 65.6 and 4.6 kHz of extra frequency (`held_divided_offset_khz`). From edge 3, where the comparison starts, the delay is settled to 0.01 ps. The settling inside the divider path was not traced further. The sign-off runs at 1 ps had the same offset (17 kHz at tt), and at tt the DCO's upward drift in those runs made up for part of it.

The map is measured on the tank, so the bench now takes the held frequency from the tank's zero crossings between divided edges 1 and 4, the same held cycles. The deck's own move of the reference to the 8 ps start then still used the divided edges 1 and 2, which left the start error within the 2 ps grid and this settling (7.5 to 8.9 ps). With one held cycle fewer it now times the tank's period instead (Phase-domain model, section Comparison with the transistor loop). The same closed runs analysed again with the tank's held frequency, with every ngspice run skipped, gave 5.27 % at tt, 7.17 % at ss and 2.16 % at ff, and the bench rerun in full at the three corners gave the same figures.
