# Coarse bench settling at the cold crossings

The coarse bench (`benches/dco_coarse.py`, deck `benches/dco_coarse.sp`) starts the tank from a fixed kick of 0.12 V, runs each pair of codes for 1.6 ns and fits one exponential to the frequency of each cycle from 0.3 ns. It fails a run whose fit leaves a residual over 50 kHz or a correction over 0.2 % from the last cycle. At ss_cold and ff_rc_high the tail carries less current, the tank settles to a smaller swing than the kick gives, and the correction passes its guard (failure note Coarse bench stops at the cold crossings with high resistors). The pending row `crossings_coarse_settling` asks for one run length that serves at every corner and crossing.

## Attempts

| # | Change | tt | ss | ff | ss_cold | ff_rc_high |
|---|---|---|---|---|---|---|
| 1 | longer runs at the two crossings only (`--stop 2.0` and `2.4`, set in `mk/crossings.mk`) | 1.6 ns, met | 1.6 ns, met | 1.6 ns, met | met at 2.0 ns; 2.4 ns trips the residual guard (51.9 kHz) | met at 2.4 ns |
| 2 | a 4 ns probe at coarse 16 and fine 128 scales the kick by its settled over its start swing, for every pair | met | stops: residual 53.4 kHz at coarse 31 fine 255 (kick 110.6 mV) | met | met at 1.6 ns (kick 109.9 mV) | met at 1.6 ns (112.0 mV) |
| 3 | two 3.5 ns probes, at coarse 0 and 31, and the kick of each code on the line between them | met (117.5 and 115.9 mV) | stops: residual 76.8 kHz at coarse 31 fine 255 (114.2 and 107.7 mV) | met (119.4 and 119.3 mV) | met at 1.6 ns (111.6 and 108.4 mV) | met at 1.6 ns (112.8 and 111.6 mV) |

Attempts 2 and 3 ran on 24 December 2026 on the working tree of commit 1ec057d, with `signoff sim signoff/pll.toml dco_coarse --corner C --out FOLDER` at tt, ss and ff and `make crossing-C-dco_coarse` at the crossings (extracted core). In attempt 2 the ff_hot_low and ss_rc_low crossings were met too (kicks 119.1 and 122.2 mV). Where both forms met, their figures agreed with the fixed kick's within 2 kHz at the band ends and 0.002 steps of overlap. The bench stands as in attempt 1.

## Why it still misses

At ss, coarse 31 and fine 255, the frequency settles in two parts: the swing's exponential, about 0.55 ns, and a slower part of about 0.1 MHz in the other direction. The per-cycle frequencies from the rising crossings of the three runs:

| Kick | 0.51 ns | 0.85 ns | 1.19 ns | 1.53 ns |
|---|---|---|---|---|
| 120 mV (sign-off run) | 2946.33 MHz | 2947.95 MHz | 2948.45 MHz | 2948.49 MHz |
| 107.7 mV (attempt 3) | 2947.85 MHz | 2948.42 MHz | 2948.47 MHz | 2948.36 MHz |

With the fixed kick the first part is 2 MHz and hides the second under the fit's guard. A kick that matches the settled swing leaves the second part alone, and one exponential can't follow a rise and a fall. A kick that suits the crossings thus breaks the fit at ss, and the fixed kick that suits the sign-off corners breaks it at the crossings. The next step is a fit of two exponentials, or a fit whose guard follows the size of the correction, each to be checked against long runs at every corner; neither has been tried.
