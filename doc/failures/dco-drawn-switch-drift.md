# Drawn band end with no settling fit at ss

On the extracted core at ss, the run of `dco_drawn` with every capacitor on kept drifting by a few hundred kHz over its 3.2 ns window (2948.5 to 2948.1 MHz over the last cycles), because the coarse switch nodes, which now carry about 3.8 fF a unit of wiring, settle through their bias resistors (about 110 kohm at 125 C) with a time constant near 10 ns. The coarse bench's settling fit then found its time constant at the end of its 3 ns range and the post script failed, so the row `drawn_coverage` had no value (`signoff sim signoff/dco_core.toml dco_drawn --corner ss`).

The band end needs no 50 kHz accuracy, since its margin is about 170 MHz. Where the fit's time constant runs out of its range, `benches/dco_drawn.py` now takes the last cycle's frequency and counts the spread of the window's later half (189 kHz here) against the margin, on its worse side. Every other failure of the fit still fails the bench. The coarse bench, whose steps need the fit, settled at ss on the same core with its own window.
