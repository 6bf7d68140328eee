# ISF steps read off a drifting tank

The first cut of the noise bench fitted a straight line to the zero crossings of the tank voltage before each charge kick and another after it, and took the phase step as the gap between the two lines at the kick. At tt (coarse 16, fine 128, 48 kicks of 5 fC, 111 ns) the crossings after a kick kept bending away from the line by 3 fs a cycle, up to 27 fs over six cycles, against steps of 50 to 200 fs.

The cause is the tank's own slow drift. The switch nodes of the off coarse units fall when the tank starts to swing and climb back through their 150 kΩ bias path over about 70 ns, so the period still shortens by about 1 fs a cycle when the kicks begin at 6 ns. Two separate straight lines turn that curvature into a false step of 10 to 20%.

The bench now fits the crossings before and after each kick together, with a shared quadratic term for the drift and one step term for the kick (`phase_steps` in `benches/dco_noise.py`). The crossings of the first nanosecond after the kick, while the amplitude settles, are left out. Moving the start of the after-window from 1.0 to 1.3 ns changed the steps by 2 to 4% of the ISF's peak, and `tests/test_dco_noise.py` checks the fit on a drifting tone with known jumps.
