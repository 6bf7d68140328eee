# One bench run simulated two circuits

The loop deck included `circuits/dco_core.sp` and `circuits/pll_top.sp` from the source tree at every ngspice start, while the leaf cells come from the copy that sign-off makes when the bench starts. The bench runs for over half an hour of CPU. An edit of the DCO core during a run (more fixed capacitance, meant for a smaller coil) reached the open-loop runs after the closed run but not the coil, and an open-loop run held at coarse 20, fine 127 ran at 3.026 GHz, against about 3.200 GHz for the same code earlier in the same bench.

The bench now copies both files into its run folder when it starts and includes the copies, so that every run of one bench simulates the same circuit.
