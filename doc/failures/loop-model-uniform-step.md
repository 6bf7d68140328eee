# Model parted from the loop across a cell carry

The loop bench compared the transistor loop with a loop model of its own, which moved the DCO by one uniform step of -285.7 kHz a code, the mean over codes 120 to 136 from the bench's open-loop search. At tt the held code, 127 + 137/256, dithers across the carry from 127 to 128, where one unary cell replaces the 15 binary units. Open-loop runs of the loop deck at the codes that the closed run visited measured -282.4 kHz from 126 to 127, -325.7 kHz across the carry and -282.2 kHz from 128 to 129 (the closed run of the loop bench at tt on the schematic of commit e7417aa, and open-loop runs of the same deck after it). The uniform step was 40 kHz short across the carry, so in every cycle at 128 or 129 the model's divided clock ran about 0.12 ps ahead of the loop's, and the 4-cycle means of the two parted by 18.2 % of the 8 ps step against a limit of 20 %.

The bench now runs the phase-domain model of `model/` (its plant, its run and the bit-exact filter), with a fine map that open-loop runs of the same deck measure at every code the closed run visits. From the same closed run the two agree within 2.9 %.
