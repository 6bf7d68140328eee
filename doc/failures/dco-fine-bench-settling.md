# DCO fine bench read drift and settling as steps

The first cut of the fine bench stepped the whole chain of codes of a band (0 to 16, then 127 and 128, then 239 to 248) through one run with a new code every nanosecond. Its steps scattered from -490 to +2380 kHz, and steps that should be alike differed by 150 kHz.

There were three causes. The buffers' self-biased inputs settle over about 3 ns and the coarse switch nodes over tens of nanoseconds after the tank starts, and on the way they moved the frequency by up to 0.3 MHz (a run held at code 128, tt, coarse 16, 60 ns). A jump of 111 codes (35 MHz) rang for 1 to 2 ns and moved those slow nodes again. A carry that switches several lines kicks the tank's amplitude, and the frequency then settles with a time constant of about 0.5 ns, by up to 150 kHz in its first cycles.

The deck now starts the slow nodes at their levels under the swing (`bias_in`, `drop_off`, `drop_on`), every run covers one end of a band only, and every window of the fit carries an exponential settling term with one time constant for the run. With 1.5 ns windows the steps 126 to 129 agreed with a run of 3 ns windows within 9 kHz (tt, coarse 16: 331.7, 349.7 and 318.9 kHz against 330.4, 353.4 and 328.1 kHz).
