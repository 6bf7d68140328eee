# Quick kick plan aliased by the kicks' places

With the 2.2 ns nominal run, the bench first placed its kicks from 6 ns at whatever phase the tank had there, because each kick's place is measured again from the run. The model bench's quick plan (6 kicks at each node, ISF to the second harmonic) then read the dc part of the `ct` ISF at tt as -1.82·10^11 rad/C, against -2.04·10^11 in the sign-off run's quick plan and -1.99·10^11 in the full plan, and the model's `pn_1mhz_dbc` fell from -116.96 to -117.47 dBc/Hz (`signoff sim signoff/pll.toml model --corner tt`, schematic). At ff the full plan's tank ISFs moved by 4 to 7% of their peak against the sign-off run, where the 2 ps step alone had moved them by about 1.4% at tt.

The cause is aliasing. Six evenly spaced samples cannot tell the sixth harmonic from the dc part, and the tail node's sixth harmonic holds 0.19·10^11 rad/C at tt, so its share of the dc part depends on where the first kick falls in the cycle. The full plan's 8 kicks at a tank node fold its higher harmonics onto the lower ones in the same way, with much smaller terms.

The kicks are again placed from a rising crossing: the nominal run's last one, carried forward by whole settled periods, which misses the tank's phase at 6 ns by about 0.002 of a cycle. Every kick then falls where the sign-off run had it, and the quick plan agrees with the full plan as it did there.
