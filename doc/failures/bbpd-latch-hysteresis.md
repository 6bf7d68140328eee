# Decision hysteresis from the output latch

With the comparator outputs driving a kit NAND latch directly, `benches/bbpd_check.py` at tt (schematic, maximum step 2 ps) decided 0 at a delay of 0 ps in the coarse sweep, which rose from -10 ps, and 1 at the same delay in the fine sweep, whose earlier decisions were all 1. Resolution times in the fine sweep showed no sign of a nearby change of decision.

Each NAND input presents a capacitance that depends on the latch's stored state, so the comparator's two output nodes were loaded unequally in favour of the last decision.

A kit inverter now sits between each comparator output and the latch, which is built of kit NOR gates. The fine sweep was also changed to take its delays in alternating order, and the rerun at tt and ss changed decision at one delay.
