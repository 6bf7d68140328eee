# ISF dc part lost at a 4 ps step

To save CPU, the run with kicks, the nominal run and the pushing runs of the DCO noise bench were run at a 4 ps maximum step instead of 2 ps, with 8 ps kick triangles on the 4 ps grid (`python3 benches/dco_noise.py --corner tt --step-ps 4` on the header and cells of the clean-clone sign-off run of commit 02d0d73, schematic). The harmonics of the ISF stayed within 3% of the 2 ps run's, but its dc part fell by 12 to 14% at every node: -1.711, -1.763 and -1.754·10^11 rad/C at `tankp`, `tankn` and `ct`, against -1.966, -2.047 and -1.993·10^11 in the sign-off run. The flicker of the tail and of the bias block scales with the square of that dc part, so `pn_1mhz_dbc` fell from -117.24 to -117.87 dBc/Hz.

The error is in the simulated response and not in reading it. Taking the crossings as roots of cubics instead of straight lines moved the dc parts of the 4 ps run by 1.4% at most. The dc part is the phase that a kick leaves through the slow settling of the tank's common mode, and it shrinks with the step much faster than trap's (ωh)²/12: by 1.3% from 1 to 2 ps, 2% from 2 to 2.5 ps, 4.5% from 2 to 3 ps and 13% from 2 to 4 ps. Pushing, a difference of two settled frequencies, moved by only 0.2% at 4 ps (-42.16 against -42.24 MHz/mA at tt).

The run with kicks and the nominal run that places its kicks now use a 2.5 ps step, and the pushing runs 4 ps.
