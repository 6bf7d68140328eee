# Closed loop ran away from a wrong bank start

The first closed loop at tt (`benches/loop.py`) started 8 ps late and then slipped by about 30 ps a cycle, reaching -447 ps after 20 cycles, although the logic moved the fine code by only a few steps. The DCO frequency rose by 13 MHz over 80 ns with the codes held. At the operating point the logic's outputs are unknown, so the bridges put every bank input at mid-supply, and the coarse bank's switch nodes started from the levels of that state. Those nodes settle through the 150 kohm bias resistors with a time constant of tens of nanoseconds, which is longer than the run. The deck now sets every bank and preset pin to its reset level with `.ic`, so the operating point is the one that the logic holds.
