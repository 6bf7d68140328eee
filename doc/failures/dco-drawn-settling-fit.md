# Drawn core's band ends settled too slowly for the coarse bench's fit

The `dco_drawn` bench first ran each band end as the coarse bench does, 1.6 ns from the kick with the settling fit from 0.3 ns. On the extracted core at ss with every capacitor on, the fit failed with a residual of 233 kHz against the 50 kHz that it allows. The frequency of each cycle first rose, from 2.8472 to 2.8482 GHz over the first nanosecond, while the swing overshot from its kick, and only then fell as one exponential. A 3.2 ns run fitted from 0.3, 0.6 and 0.8 ns still failed (551, 96 and 50 kHz).

The deck now runs 3.2 ns and the fit starts at 1 ns. At ss the end with every capacitor on then settles at 2.8442 GHz with a time constant of 1.36 ns and a residual of 26 kHz, and the end with every capacitor off moved by 0.08 MHz (`signoff sim signoff/dco_core.toml dco_drawn --corner ss`, extracted and merged). Both ends lie tens of megahertz or more from the output range, so the settled value needs no closer fit. The two runs take about 6.5 CPU-s a corner on the merged netlist.
