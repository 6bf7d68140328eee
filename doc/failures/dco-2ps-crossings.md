# Tank crossings interpolated by straight lines at a 2 ps step

At a 2 ps maximum step, the coarse and fine benches first found the tank's zero crossings by linear interpolation between samples, as at 1 ps. The differential tank carries a third harmonic, so it is curved at its crossings, and a straight line through two samples 2 ps apart misplaces each crossing by a part of a femtosecond that follows where the crossing falls between the samples. Over the short windows of the fine bench this moved single steps by up to 30 kHz: at tt, coarse 27, the step 239 to 240 read 201.0 kHz at 2 ps against 242.1 kHz at 1 ps, and the largest fine step fell from 328.1 to 297.5 kHz (`signoff sim signoff/pll.toml dco_fine --corner tt`, schematic). In the coarse bench the same error scattered the settled frequencies by -123 to -77 ppm against 1 ps, where trap's warping alone gives a smooth -103 to -90 ppm.

The time points themselves were uniform: 6134 of 6228 steps of that fine run were 2 ps, and every 1.08 ns slot held 546 steps with the same mean, so the simulator's step pattern did not differ between windows.

Both benches now take each crossing as the root of the cubic through the two samples on either side (`tank_crossings` in `benches/dco_coarse.py`). On the stored waves of both runs, the 2 ps and 1 ps steps then agree within 8 kHz when the fit takes the same settling time constant, a quintic through six samples gives the same steps within 1 kHz, and the coarse bench's frequencies move by -103 to -90 ppm at every code.
