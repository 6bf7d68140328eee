# Coarse bench stops at the cold crossings with high resistors

`benches/dco_coarse.py` stopped at two crossings of the specification's ranges, ss_cold (ss, 1.71 V, -40 °C, high R and C) and ff_rc_high (ff, 1.89 V, -40 °C, high R and C), before it printed a figure. At ss_cold coarse 0 fine 128 the settling fit put the settled frequency 6.95 MHz from the last cycle, and at ff_rc_high coarse 0 fine 0 6.92 MHz, both over the bench's guard of 0.2 % (about 6.8 MHz). The block oscillated and settled in every run. Only the bench's guard tripped.

The deck starts the tank with its ends 0.12 V apart, which gives the energy of the swing at the sign-off corners. At these two crossings the bias block's reference resistor is at its high corner, so the tail carries 3.0 mA (ss_cold) and 3.57 mA (ff_rc_high) against 3.34 to 4.89 mA at the sign-off corners (`bias_check.py` at each crossing). The settled swing is therefore smaller than the start. At ss_cold coarse 0 fine 0 the differential peak falls from 1.346 V in the first cycle after 0.3 ns to 1.224 V in the fifth, and the frequency rises from 3.4367 to 3.4744 GHz as the fixed MOS capacitor depletes less at the troughs. Each cycle the gap shrinks by about 0.6 (a time constant near 0.57 ns, one exponential as the fit assumes), but 1.3 ns after the fit's start about 7 MHz is still left. At ff_hot_low and ss_rc_low the tail carries 4.5 and 4.4 mA, and the first cycle after 0.3 ns lies within 0.15 % of the last.

The fix lengthens the runs at these two crossings only, through a new `--stop` option of the bench (default 1.6 ns, as under sign-off). With 2.4 ns ff_rc_high passed. At ss_cold 2.4 ns tripped the fit's 50 kHz residual guard at coarse 14 fine 255 (51.9 kHz), and 2.0 ns passed with every run inside both guards. `mk/crossings.mk` holds both settings. Two forms of a start kick scaled by probe runs passed both crossings at 1.6 ns and stopped at the sign-off's ss corner instead (`doc/attempts/coarse_settling.md`). The sign-off bench is unchanged.
