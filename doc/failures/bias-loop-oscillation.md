# Reference loop oscillated

The first transient of `benches/bias_check.py` at tt showed the tail current wandering between 1.2 and 1.9 mA and the bias supply current swinging between -22 and 113 uA, against 4.0 mA and 146 uA at the .op. The threshold-reference loop (xm1, xm2, mirror) had no dominant pole. About 1 pF of NMOS gate (xcnb, W = L = 10 um) on nb, the high-impedance drain of xm1, made it settle with no ringing visible at 1 ns resolution.
