# Largest fine step and the carries under mismatch

The rows ask for every fine step in the bands that cover 3.12 to 3.28 GHz to stay within 150 to 400 kHz, under mismatch. Each attempt is a run of `python3 benches/dco_fine.py --corner C` (schematic, trap, 1 ps maximum step, 10 fixed mismatch seeds) unless the row says otherwise.

| Attempt | Change | Largest step, tt / ss / ff | Carries under mismatch, tt / ss / ff |
|---|---|---|---|
| 1 | binary bank of nfet_01v8 units, one inv_2 a bit (first loop) | 414 / 349 / 487 kHz | 239 to 497 kHz at tt (10 seeds of the major carry) |
| 2 | 15 unary cells of 16 units with an inv_2 on each line and padded low bits (`doc/failures/dco-fine-driver-impedance.md`) | about 340 kHz unit steps, cell carries 160 to 180 kHz with inv_1 | 151.5 to 478.0 kHz at tt, sigma 61 kHz (bank alone) |
| 3 | units at twice the width, bank alone (would need twice the tank capacitance) | not run in the oscillator | 270.4 to 415.5 kHz at tt, sigma 28 kHz |
| 4 | nfet_01v8_lvt units (`doc/failures/dco-fine-carry-mismatch.md`) | 399.4 / 322.5 / 450.3 kHz | 258.4 to 428.5 / 218.1 to 334.6 / 294.4 to 474.7 kHz |
| 5 | inv_4 and 50 fF of MOS decoupling on every fine line, 2.25 nH coil and 755 fixed units (`signoff sim signoff/pll.toml dco_fine`, end bands only) | 328.8 / bench failed / 384.9 kHz | 222.2 to 325.5 / bench failed / 252.8 to 352.7 kHz |
| 6, built | clkinv_4 on every fine line, same tank (`doc/failures/dco-fine-gate-line-bounce.md`) | 330.6 / 290.2 / 362.1 kHz | 230.4 to 351.6 / 207.3 to 312.1 / 237.3 to 370.9 kHz |

Attempt 6 meets both rows at every corner. In attempt 5 the decoupling left a slow tail on every rising line, so the bit3 and cell steps moved by up to 80 kHz with the hold pattern of the run, and at ss a window after a slow landing held too few zero crossings for the fit; those figures are not a measure of the bank. The top of both rows is still set by the cell carry 239 to 240 of the top band at ff, which the oscillator reads as about 1.3 unit steps (362 kHz), and which leaves 29 kHz to the limit with mismatch.
