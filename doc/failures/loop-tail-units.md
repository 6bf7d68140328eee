# Loop DCO died with the first bias

The first transistor loop at tt (`benches/loop.py`, open-loop part) showed the tank swing falling from 2.3 V to under 1 mV in 40 ns, and the divider stopped. The tail of `dco_core` had 40 units of pfet_01v8 W = 5 um, L = 1 um, sized for 100 uA a unit, while `bias` biases each unit at 25 uA because one unit can't carry 100 uA in saturation with 1.1 V across it. The tail carried 1 mA, below the start-up current. The tail now has 160 units, which gives 4.16 mA at tt with the real bias block.
