# A retiming flop that keeps a 1 pulls its output low at every clock edge

The first retimed divider used the chain's TSPC stage as its flop, with a data input in place of the stage's own output. In the chain every clock edge toggles the stage, but a retiming flop keeps its value through 15 of every 16 clock edges. When it keeps a 1, the precharged node `b` is still high as the clock rises, so the output stage's pull-down (clocked N8 over N9, gated by `b`) conducts until `b` has evaluated. In `benches/div32_check.py` at tt (preset 0, schematic) `r0` then fell below half the supply at each rising edge of `q0` while it was meant to stay high (13 rises of `r0` for 2 of `div`), and `div` dipped to 1.53 V at tt and 1.33 V at ss between its edges. `r1` dipped to 0.89 V at ss. The division ratio still read 32, because no dip of `div` crossed half the supply.

The sweep of the flop's data edge (`--window`) showed the same dip on its own: the output of `xr0` fell to 0.44 V for about 50 ps at tt.

The fix keeps the pull-down off until `b` has evaluated. A second clocked device in the pull-down stack takes the clock through two inverters, so the stack opens about two gate delays after the clock rises, while the undelayed device still shuts it at once when the clock falls and `b` precharges. Delaying the clock on the single clocked device instead moved the dip to the falling edge, where `b` precharges while the delayed clock is still high, and left `q` floating at 1.58 V. With the two devices, `div` stays within 1 mV of its rails between edges at tt. The output's rising edge, which the detector uses, still comes through the output stage's PMOS and does not wait for the delay.
