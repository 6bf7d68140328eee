# Lock time taken from an 8-cycle mean ran to the end of the run

With the phase averaged over 8 reference cycles, the model's lock time with gears came out at 1980 cycles for the worst of 100 starts, which was the length of the run, although every start had settled into gear 3 by cycle 150. The final gear dithers between two codes, and its integrator moves 1/64 of a step a cycle, so the phase wanders by about 3.5 ps over 60 to 100 cycles. An 8-cycle mean follows part of that wander and crossed the 2 ps band now and then, late in the run. The model now averages over 16 cycles, which spans more than one period of the final gear's dither, and counts the lock time to the end of the first window that stays in the band. With 16 cycles the worst of the same 100 starts was 125 cycles and the 95th percentile 118 (budget case, reset gains).
