# DCO fine cell carry raised by the gate-line bounce

With an inv_2 on every fine line, the oscillator read a carry into a cell as 1.3 unit steps at ff (426 kHz at codes 15 to 16 of coarse 11, against 331 and 353 kHz for the steps 0 to 1 and 1 to 2 of the same run), which put the largest fine step at 450 kHz and the carries under mismatch at up to 475 kHz. The bank alone, driven with a purely differential sine, read the same carry as about one unit step.

An on unit couples its gate line to the tank through its channel. The two sides of the tank cancel on the line, but their common mode, which swings about 37 mV at twice the frequency at ff, does not. A cell line couples 32 units while a low line couples 2 to 16 and holds the rest of its load as padding to ground, so the cell line bounces most (89 mV peak to peak with an inv_2, against 42 mV on `fine3`), and the bounce changes its units' capacitance. The bank-alone bench could not see it, since its sine had no common mode.

The fix gives every fine line a sky130_fd_sc_hd__clkinv_4, whose pull-up is 6 um wide against 2 um in an inv_2. The table compares the options on the first tank (2.5 nH, fixed capacitor `m` 610), at ff, coarse 11, with codes 14, 15, 16 and 17 held 2 ns each.

| Line driver | Kit MOSFETs a line | Step 15 to 16 (cell carry) | Steps 14 to 15 and 16 to 17 | Kick at the cell carry | Cell line bounce, peak to peak |
|---|---|---|---|---|---|
| inv_2 (before) | 4 | 426.4 kHz | 331.1, 353.0 kHz (0 to 1, 1 to 2) | +0.009 ps | 89 mV |
| inv_4 | 8 | 411.3 kHz | 335.8, 330.8 kHz | -0.023 ps | 72 mV |
| clkinv_4, adopted | 10 | 391.6 kHz | 332.0, 328.1 kHz | -0.018 ps | 57 mV |
| inv_4 and 50 fF of MOS decoupling | 9 | 384.8 kHz | 339.3, 324.4 kHz | +0.132 ps | 25 mV |
| inv_8 | 16 | 376.3 kHz | 333.7, 334.0 kHz | -0.036 ps | 46 mV |
| clkinv_8 | 20 | 366.9 kHz | 329.7, 331.3 kHz | -0.025 ps | 34 mV |
| inv_4 and 100 fF of MOS decoupling | 9 | not resolved | | | 15 mV |

Runs: `chain_run` of `benches/dco_fine.py` at ff (schematic), with a trial `bank_drivers` in the cell netlist and the slot held 2 ns; the inv_2 row comes from the standard low-end run (slots of 1.08 ns). The decoupling is a nfet_01v8 of 3 x 1 um with `m` 2 (about 50 fF) or 4, gate on the line.

The carry falls with the strength of the pull-up that holds the on line, and less than in proportion to the bounce, so the bounce's amplitude alone does not set it. The MOS decoupling held the line best, but it leaves a tail of tens of millivolts on a rising line for several hundred picoseconds (the pull-up charges 70 fF), and the units at the tank's peak sit near their threshold, so the tail moves the frequency while the next window is fitted. With inv_4 and 50 fF, the same bands gave bit3 and cell steps that moved by up to 80 kHz when the code after a jump was held one slot or two (ff, coarse 10: 247 to 248 read 345 and 385 kHz), and 100 fF could not be resolved at all. clkinv_4 lands in about 50 ps and its fits are clean. inv_8 and clkinv_8 hold the carry 15 to 25 kHz lower, but they cost 16 and 20 kit MOSFETs a line against 10, and the drivers are simulated in every deck that holds the DCO (inv_8 took twice the CPU of inv_2 in two runs of the same chain started together).

The unit step was lowered by about 10% at the same time (a 2.25 nH coil with 145 more fixed capacitor units, in the DCO's document), so that the cell carry leaves room for mismatch. On that tank, clkinv_4 read the top ff band (coarse 10) at 330.7 kHz for the carry 15 to 16 and 362.5 kHz for 239 to 240, against 262 to 331 kHz for the other steps of the band.

The bank-alone bench now adds the tank's common mode at twice the frequency, with its measured amplitude and phase, through 10 ohm a side.
