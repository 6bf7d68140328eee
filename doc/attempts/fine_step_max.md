# Largest fine step and the carries under mismatch

The rows ask for every fine step in the bands that cover 3.12 to 3.28 GHz to stay within 150 to 400 kHz, under mismatch. Each attempt is a run of `python3 benches/dco_fine.py --corner C` (schematic, trap, 1 ps maximum step, 10 fixed mismatch seeds) unless the row says otherwise.

| Attempt | Change | Largest step, tt / ss / ff | Carries under mismatch, tt / ss / ff |
|---|---|---|---|
| 1 | binary bank of nfet_01v8 units, one inv_2 a bit (first loop) | 414 / 349 / 487 kHz | 239 to 497 kHz at tt (10 seeds of the major carry) |
| 2 | 15 unary cells of 16 units with an inv_2 on each line and padded low bits (`doc/failures/dco-fine-driver-impedance.md`) | about 340 kHz unit steps, cell carries 160 to 180 kHz with inv_1 | 151.5 to 478.0 kHz at tt, sigma 61 kHz (bank alone) |
| 3 | units at twice the width, bank alone (would need twice the tank capacitance) | not run in the oscillator | 270.4 to 415.5 kHz at tt, sigma 28 kHz |
| 4, built | nfet_01v8_lvt units (`doc/failures/dco-fine-carry-mismatch.md`) | 399.4 / 322.5 / 450.3 kHz | 258.4 to 428.5 / 218.1 to 334.6 / 294.4 to 474.7 kHz |

The top of both rows is set by the cell carries of the highest bands at tt and ff, which the oscillator reads as 1.1 to 1.2 unit steps, while the bank alone under a driven sine reads a cell as 0.96 units. The next steps are to trim the cell's weight against the low bits and to read the top band's cell carry with longer windows, to separate the weight from the settling that the 1.08 ns slots cannot resolve.
