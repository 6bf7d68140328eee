# DCO fine cell weight set by the line driver

With an inv_1 on every fine line, a cell was worth only 15.3 low units in the first cut of the unary bank, so the carry into a cell was a fraction of a normal step.

The cause is the line driver's output impedance. An on unit couples the tank to its gate line through its channel. A cell line carries 32 unit gates that all see the tank, while a low line carries at most 16 and holds the rest as padding to ground. A weak driver lets the cell line bounce with the tank's swing, the gate-to-channel voltage of its units falls over part of the cycle, and the cell loses capacitance against the low bits.

The fix puts an inv_2 on every line, cells and low bits alike, so that the lines keep equal loads and land together. The oscillator run below repeats the check with the present lvt bank.

| Drivers | Step 15 to 16 (cell carry) | Other steps 0 to 8 | Largest kick | Latest line at mid-supply |
|---|---|---|---|---|
| inv_1 | 242.9 kHz | 316.2 to 340.2 kHz | 0.134 ps | 137 ps after the logic's edge |
| inv_2 | 356.5 kHz | 292.7 to 342.4 kHz | 0.080 ps | 90 ps after the logic's edge |

Run: the low-end run of `benches/dco_fine.py` (`chain_run` on codes 0, 1, 2, 3, 4, 7, 8, 15, 16) at coarse 16, tt, schematic, 29 CPU-s each, once with the cell netlist from `cells_with` of `benches/dco_fine_mismatch.py` and a copy of `bank_drivers` that uses inv_1 on the fine lines. The kick is the phase advance at the logic's edge between the phase lines fitted before and after the step.
