# DCO fine unit larger than planned

The first cut of the DCO used a 3 nH coil, sized for a fine unit of 0.25 fF a side. The tuning bench (`benches/dco_tune.py`, tt, coarse code 31, fine codes 0 and 255, schematic) gave 3.237 and 3.149 GHz, a fine step of 345 kHz near 3.19 GHz, too close to the 400 kHz limit once the ff corner and the top of the band are added.

The cause is the smallest switched unit. An nfet_01v8 of W = 0.42 um and L = 0.15 um with source and drain on the tank and the gate switched changes by 0.35 fF a side over the swing (0.45 fF small-signal at 0.7 V), not 0.25 fF. Junction and overlap capacitance does not shrink further at the minimum size.

The fix lowers the coil to 2.5 nH differential, so the tank carries about 1.2 times more capacitance and the step falls to about 300 kHz at 3.2 GHz. The coarse MIM unit and its switch were scaled up by the same factor (23 fF and 6.4 um) to keep the coarse range.
