# DCO fine carry mismatch from units near threshold

The fine bank's major carries (one cell on, the four low bits off) spread from 151 to 478 kHz over ten mismatch seeds, with a sigma of 61 kHz on a nominal unit step of 340 kHz. That misses the 150 to 400 kHz window by a wide margin.

The cause is the unit's bias. Each unit is an nfet_01v8 with its gate on the line at the supply and its source and drain on the tank. At the tank's peak (about 1.3 V) the gate is only about 0.5 V above the channel, which is near the device's threshold. Over that part of the cycle the unit's capacitance follows its threshold voltage, so the minimum-size device's threshold mismatch appears almost in full in its capacitance. A smaller swing does not cure it (0.50 V a side gave a sigma of 56.8 kHz), and units of twice the area only give the square-root gain (28.1 kHz) and would need twice the tank capacitance.

The fix makes every unit and padding device an nfet_01v8_lvt of the same size. An on unit then stays in strong inversion over the whole swing. The carries spread from 297 to 361 kHz with a sigma of 12.0 kHz. The unit falls from 0.401 to 0.365 fF a side, so the step falls by about 9%, and the bank's total capacitance falls, which raises every band by about 0.65% at tt (coarse 16, fine 0 went from 3.2650 to 3.2861 GHz).

| Unit | Sigma of the major carries | Range over 10 seeds |
|---|---|---|
| nfet_01v8 0.42/0.15 um | 61.0 kHz | 151.5 to 478.0 kHz |
| nfet_01v8 0.42/0.15 um, swing 0.50 V a side | 56.8 kHz | 179.3 to 487.1 kHz |
| nfet_01v8 0.84/0.15 um | 28.1 kHz | 270.4 to 415.5 kHz |
| nfet_01v8_lvt 0.42/0.15 um | 12.0 kHz | 296.6 to 360.6 kHz |

Run: `python3 benches/dco_fine_mismatch.py --corner tt --seeds 10` with the trial netlist given by `--fine-bank`, schematic, tt with the kit's mismatch switch, seeds 1 to 10. The bank and its drivers are driven alone by a sine of 0.61 V a side around 0.64 V at 3.2 GHz, and the carries are expressed at a 340 kHz unit step.
