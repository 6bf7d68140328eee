# d_osc misses part of a frequency step

`python3 benches/loop_behavioural.py --case long` ran 300 reference cycles from gear 0 with the DCO 0.3% slow. The ngspice phase drifted away from the Python loop model by 0.08 to 0.41 ps at each large code step in gear 0. By cycle 81 a decision differed, and the two runs parted. The 20-cycle case from gear 2 agreed within 0.1 fs.

A bench of `d_osc` alone, stepped by a PWL source from code 100 to 60 at 1.05 ns and at 1.3 ns, put every later edge 0.29 ps and 0.13 ps early. The error equals the new frequency applied back to the oscillator's last output transition (112 ps and 50 ps before the step). It did not change between maximum time steps of 20 ps and 1 ps, or with breakpoints placed at each code change. A `d_osc` at 32 times the frequency with a prescaler was worse. The start phase then moved between two runs that differ only in the reference phase, so its error also depends on when the model is called.

The bench keeps the 3.2 GHz `d_osc`, because its error is bounded by half a DCO period times the code step. The long case only has to show every gear acting. Exact agreement is required only for the 20-cycle case. An exact DCO stand-in (an integrated phase with exact edge times) is still open.
