# Start spread scanned the fraction on a fixed map

The first scan of the loop bench's lock error over starts (`tools/loop_start_spread.py`) kept each run's held code and fine map and changed only the integrator's fraction. The target frequency then stayed where the run had found it, and the load moved away from it. At tt the target lies 1.02 steps past the held code, so the held code ran 1.02 steps fast in every start and the load lagged the target by 0.05 to 1.02 steps, always on the same side. The scan put 23 % of the starts at tt over 2 ps (up to 3.23 ps) and none at ss, and both figures came from the method.

The scan now moves the map as a whole with the target, over 32 positions between two codes, and loads the integrator at the target's position, so that every start is on its locked code. The held frequency's error against the search's fraction is scanned apart. On the same tt log the worst start gives 1.98 ps and none is over 2 ps, while at ss 2.1 % of the starts are over 2 ps (2.51 ps at most).
