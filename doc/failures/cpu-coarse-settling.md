# Coarse bench read the tank before it settled

The coarse bench ran each code pair for 3.6 ns and took the frequency over five cycles from 1.5 ns. An 8 ns run of the same deck at tt, coarse 0 and fine 0 (schematic, trap at a 1 ps step), settles at 3.503741 GHz over its last ten cycles, while the 1.5 ns window gave 3.503618 GHz, 0.12 MHz low. The frequency settles from the kick as one exponential with a time constant of about 0.5 ns at tt, as the amplitude settles, so a window that starts three time constants after the kick still reads part of the approach.

A longer settling time would have cost more CPU, which the bench could not afford. The bench now fits f - a exp(-(t - 0.3 ns)/tau) to the frequency of every cycle, rising and falling crossings apart, from 0.3 ns to the end of a 1.6 ns run, and takes f as the settled frequency. On the 8 ns run the fit gives 3.503765 GHz, 0.024 MHz above the settled value, with a worst residual of 4.4 kHz. The fit fails the run when its residual passes 50 kHz, when it moves the frequency by more than 0.2% from the last cycle, or when its time constant sits at the end of its range of 0.1 to 3 ns with anything left to settle.

Every code pair now also runs in one ngspice process, which reloads the circuit with `alterparam` and `reset` instead of loading the kit for each pair. At tt on the committed circuits the 64 pairs that the old bench measured before its 20-minute time-out moved by +0.08 to +0.15 MHz, under a hundredth of the 12.7 MHz coarse step, and no step moved by more than 0.001 percentage points (`python3 benches/dco_coarse.py --corner tt`, against the old bench under `signoff sim`).
