# Model beside the transistor loop parted at ss after a two-code step

With the paired gears, the loop bench at ss missed its `model_agreement` row: the largest 4-cycle difference between the model and the transistor loop was 35.27 % of the 8 ps step, against at most 20 % (`signoff sim signoff/pll.toml loop --corner ss`, schematic, 24 December 2026; 2.93 % and 1.28 % at ff and tt in the same runs). Both runs took the same codes up to cycle 13, where the transistor loop's phase was -0.27 ps and the model's +0.04 ps, 0.002 ps past the detector threshold of the run. The two decisions differed, and from there the pairs stepped the code two codes apart for four cycles.

The model had drifted 0.31 ps from the transistors over the three cycles before. Every cycle that followed a code change moved the transistor loop's phase by less of the new code's step than the model's did: 0.18 ps less after the two-code step from 223 to 225, and 0.06 to 0.07 ps less after each one-code step. At the same code for a whole cycle the two agreed to 0.01 ps. The model let each new code act from the reference edge. In the deck the tank's frequency steps 0.2 ns after the logic's edge, and the divided edge that ends each cycle lags the tank edges that it counts by the divider's delay, so a new code acts on the measured phase as if it came 0.6 to 0.9 ns late.

The model now takes that delay: for the first cycle after a change it counts the old code's periods over the delay (`model/run.py`, `switch_delay_ps` of the plant). The loop bench finds the delay at each code change of its closed run from the phase step against the map's, as it finds the detector threshold from the run's own decisions, takes the median and prints it as `switch_delay_ns`, with the tank's own step time (`tank_step_ns`) beside it. The model beside the loop and the start spread on the loop's map both use it. The same runs then gave 0.65, 2.93 and 0.84 % at tt, ss and ff, with delays of 0.62, 0.89 and 0.54 ns (the medians of the printed steps).

The delay also moved the loop's start spread. With gear 2 at Kp 0.796875 and Ki 7/128 the worst start at tt rose from 1.70 to 2.21 ps, over its limit of 2 ps, so gear 2's Kp was raised to 0.8125 on the three runs' maps (`python3 tools/loop_start_spread.py` over a grid of gains; `doc/attempts/bandwidth.md`). The model bench's own plant has no delay, because no block bench measures it.
