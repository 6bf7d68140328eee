# Kicks started before the tank had settled

To shorten the run with kicks, its first kick was moved from 6 ns to 4 ns after the start, with the bias points taken from the last cycle before it. At tt (coarse 16, fine 128, 2 ps step, `python3 benches/dco_noise.py --corner tt`) the ISF of `tankp` came out 12.5% of its peak away from the run with the first kick at 6 ns, its fit residual rose from 2.9·10^9 to 1.6·10^10 rad/C, and its third harmonic fell from 0.46 to 0.25·10^11 rad/C. The total at 1 MHz moved by only 0.003 dB, so the figure alone would not have shown it.

The cause is the tank's settling. At 4 ns the frequency still climbs by about 24 kHz every 0.5 ns, against about 1 kHz at 6 ns, and the first kick's fit window reaches back to 2.8 ns. The shared quadratic term of the fit follows a steady drift, but not the bend of an exponential settling, so the first kicks, all at `tankp` and `ct`, read part of the settling as their step.

The first kick stays at 6 ns.
