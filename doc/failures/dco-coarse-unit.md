# DCO coarse step too large at ss

The coarse bench (`benches/dco_coarse.py --corner ss --codes 0,1`, schematic) gave a step of 0.639% between coarse codes 0 and 1 at fine 0 (3.48176 to 3.45966 GHz), and 0.630% at fine 128, against a limit of 0.6%. The coarse MIM unit was 3.23 um square.

The cause is the spread of the two kinds of capacitor. At ss the kit's high capacitor corner makes the MIM units about 18% larger, while the thin-oxide MOS fill, which holds half of the tank, hardly moves. The relative step therefore grows at ss, and it is largest in the top band at fine 0, where the tank holds the least capacitance.

The fix shrinks the MIM unit to 2.9 um square (18.6 fF against 22.8 fF). The switch and its bias devices are unchanged. Each step below comes from the same bench at ss, coarse codes 0 and 1, and each lowest frequency from one run of its deck at ff, all on the schematic with the fine bank of that time.

| MIM unit | Step at fine 0 | Step at fine 128 | Lowest frequency at ff (coarse 31, fine 255) |
|---|---|---|---|
| 3.23 um | 0.639% | 0.630% | not run |
| 3.0 um | 0.549% | not run | 3.019 GHz |
| 2.9 um, kept | 0.512% | not run | 3.040 GHz |

The 3.0 um unit met the limit by only 8%, about as little as the 3.05 um unit of an earlier trial had at fine 128 (0.558%), so the 2.9 um unit was kept. The whole sweep at every corner, run after the fine bank moved to lvt units, gives a largest step of 0.521% at ss and a lowest frequency of 3.061 GHz at ff (`doc/dco.md`).
