# Fine bench started the buffers' inputs from an aliased level

Each oscillator run of the fine bench starts the self-biased inputs of both cml2cmos buffers at the level that the run before it ended with, because they settle over about 3 ns. That level was the mean of `xbufadc.gp` and `xbufdiv.gp` over the last 1.07 ns of the run. The inputs are AC-coupled to the tank and carry about 0.3 V of its swing, and 1.07 ns is not a whole number of cycles, so the mean took part of a cycle of the swing. At tt the hand-off ranged from 0.812 to 0.893 V, while the mean over whole cycles lay at 0.843 to 0.851 V in the same runs (`signoff sim signoff/pll.toml dco_fine --corner tt`, 2 ps step, schematic). The high run of coarse 12 read the cell carry 239 to 240 as 285.3 kHz after a start at 0.812 V and 301.6 kHz after a start at 0.892 V, and the two runs' frequencies still differed by 36 kHz after 4 ns.

The level is now the mean over the last whole tank cycles within 1.08 ns, from rising crossing to rising crossing.
