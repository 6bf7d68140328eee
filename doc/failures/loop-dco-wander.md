# DCO drifted by a fine step during the closed run

A rerun of the landed loop bench at tt missed its lock row (5.28 ps from a 10.1 ps start) after the landed sign-off run had met it (0.38 ps), and a run with gear 2 at Kp = 1 and Ki = 1/16 ended at -8 ps after sixteen equal decisions. Both held codes near 3.2 GHz at the start. An open-loop run of the loop deck held at coarse 13, fine 174 for 250 ns showed the cause: in 10 ns windows the DCO rose from 0.06 to 0.5 MHz above 3.2 GHz in the first 15 ns and then wandered between 0.5 and 1.05 MHz, up to a fine step, with a period of about 100 ns. It went on with the reference and the divider stopped.

Two causes were found.

- The deck ran with `abstol` and `vntol` loosened a hundredfold and tenfold. With the default tolerances the same start gave a DCO 1 MHz faster and free of the wander, and the switch nodes of the coarse units that are on no longer crept from 0 to 0.1 V. Device bypass alone, at the default tolerances, moved the DCO by 0.3 MHz at tt and 2.3 MHz at ff, left a ripple of about 0.1 MHz between 5 ns windows, and let the switch nodes of the on units creep by up to 0.15 V at ff.
- Once the tank swings, the mean of every switch node of an off coarse unit falls at once by about 0.15 V (its junction capacitance is nonlinear and the node's charge is held), and then climbs back to the supply through the 150 kΩ bias path with a time constant of about 70 ns. The DCO followed it by about 0.4 MHz over the first 50 ns and kept rising through the run.

The loop deck now runs at the default tolerances without device bypass. The bench first runs the deck for 5 ns, measures how far each switch node's mean has fallen over the whole tank cycles from 2 to 5 ns, and starts every later run with each node that much higher, so that its mean sits near the settled level from the start. The open-loop runs then see a DCO that does not drift, and the closed run moves its own reference to the 8 ps start from the held period that it measures. That correction still left the held cycles drifting by 1.4 kHz/ns at ff, because the early mean rises by only about 0.77 of the start level's rise; the bench now takes a second 5 ns run from the first correction and a secant step for each node (failure note Loop comparison at ff: the held drift).

Two circuit changes were tried on the way and left out: a 5 pF decoupling capacitor on `vbp` moved the DCO by 3 MHz and kept it drifting, and 1.7 pF on `vref` made the reference loop oscillate. Both runs were made with the loosened tolerances.

Runs by hand also differed from sign-off at ss and ff, because they started ngspice without the kit's HSPICE compatibility mode (`set ngbehavior=hsa`), which sign-off sets. At tt the results were the same to the last digit. At ss and ff the bias block's operating point moved by 0.2 mV and the DCO by 1 to 3 MHz. Runs by hand now start in that mode too.
