# Start-up gain halved by the KLU solver

The DCO noise bench's deck was switched from the Sparse solver to KLU (`.options klu`) to speed up its transients. The start-up deck, an operating point and an AC sweep of the tank's differential impedance, then gave a loss of 10.24 and 11.30 mS a side at coarse 0 and 31 at tt, against 5.20 and 6.25 mS with Sparse, and start-up gains of 2.07 and 1.87 against 4.07 and 3.39 (`python3 benches/dco_noise.py --corner tt --step-ps 2.5`, schematic). The operating point was the same (gm 21.18 mS, tail 4.00 mA). The transients agreed with Sparse: a 6.2 ns run gave the same supply current and swing to six digits.

KLU gives a wrong AC solution on this netlist, as it does for `.noise`. The deck keeps Sparse in its `.options` line and switches to KLU with `option klu` only in the transient branch of its control section. The start-up gains now agree with the sign-off run to 0.01%.
