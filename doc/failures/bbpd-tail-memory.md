# Decision memory in the comparator tail

`benches/bbpd_check.py` at tt (schematic) starts with one cycle in which div lags ref by 2 ns. In the next cycle div led by 10 ps, and the detector still decided that div lagged, while every later cycle at the same distance decided correctly.

The tail node of the StrongARM latch floated between decisions. While div was high and ref low, the div-side input device charged the tail node from the precharged drain, so the next evaluation started late and from an unbalanced state. The same charge appears whenever div's falling edge trails ref's, so the offset would have depended on the divider's duty cycle.

A 0.42 um device gated by the inverted reference now holds the tail node at ground between decisions, with a copy on the div side to keep both first stages equally loaded.
