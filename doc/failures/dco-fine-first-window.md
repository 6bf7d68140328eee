# Fine bench read the first step of a run from the tank's start

The fine bench fitted the first window of every chain run, from 2.8 ns to the first code change at 3.7 ns, with the settling term of the carries, whose time constant the fit chose once a run from 0.4, 0.5 and 0.6 ns. That window still follows the tank's start. The frequency approaches its settled value there as one exponential of about 0.6 ns (tt, coarse 27, from 1.1 ns on), and it still rises by about 0.2 MHz within the window. When a run's carries chose 0.4 or 0.5 ns, the first window's settled frequency was extrapolated with the wrong shape, and the first step of the run moved by about 20 kHz for each 0.1 ns. The first steps are the bit0 step at code 0, the cell carry 239 to 240 and the middle check's 126 to 127, so they set both the smallest and the largest fine step. At ff, coarse 10, the cell carry 239 to 240 read 361.6 kHz in the clean-clone sign-off run of 23 December 2026, against 257 to 304 kHz for the other steps at that end.

A run of the same chain with the first change at 8 ns, after the start has settled, gives 319.2 kHz for that carry (`chain_run` of `benches/dco_fine.py`, ff, coarse 10, codes 239 to 248, 2 ps step, schematic). The first window now starts at 2.0 ns, and the fit gives it a time constant of its own, chosen from 0.30 to 0.90 ns in steps of 0.05 ns together with the carries' one. The stored 1 ps waves of the sign-off run then give 320.1 kHz for that carry, and the largest fine step at ff falls from 361.6 to 334.3 kHz, which is the cell carry 15 to 16 of the same band. A window from 1.5 ns left a larger residual. A free time constant for a window that starts at 2.8 ns made the first steps scatter by up to 70 kHz, because 0.9 ns of a decaying tone can't separate the time constant from the frequency.

The cell carry 15 to 16 at the low end had the same weakness for another reason. Code 15 followed the jump from 8 and was held for one slot, so its settled frequency came from the kick's decay with the run's time constant. On the stored 1 ps waves of tt, coarse 12, the carry read 274.5, 301.3 and 328.1 kHz with the time constant held at 0.4, 0.5 and 0.6 ns. At ff, coarse 29, a 2 ps run chose 0.4 ns where the 1 ps run chose 0.5 ns, and the carry read 230.9 against 265.6 kHz, which moved the smallest carry under mismatch from 253.9 to 224.0 kHz. Code 15 is now held for two slots. A pair of runs of that chain at ff, coarse 29, started together, read the carry as 269.3, 277.1 and 284.8 kHz at 1 ps over the same three time constants, and both the 1 ps and the 2 ps run chose 0.5 ns (277.1 and 279.1 kHz).
