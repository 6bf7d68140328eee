# Charge kicks bunched in one part of the cycle

The first cut of the noise bench spaced its 48 kicks by a fixed 2193 ps, meant to walk them through the cycle. That is 7.07 cycles at tt (310.3 ps) but 6.985 cycles at ss (313.9 ps), so at ss each node's 16 kicks moved by only 0.045 of a cycle from one to the next and covered 0.72 of it. The 13-term Fourier fit of the ISF then extrapolated over the gap: the dc parts at tankp and tankn came out at +0.24·10^11 and +1.8·10^11 rad/C, where symmetry needs them equal, and the tail node's at -3.6·10^11 rad/C (signoff sim of dco_noise at ss, stopped before its figures).

The bench now runs the oscillator without kicks first (the nominal run, which pushing also uses), takes a rising crossing before the first kick and the period, and places each node's kicks at 16 evenly spread places of the cycle, the three nodes interleaved. The run with kicks is the same deck with the same time steps up to the first kick, so the planned places hold to within the tank's slow drift. `tests/test_dco_noise.py` checks the places at the tt and ss periods.
