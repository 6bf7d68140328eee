# Proportional path overflow at full-scale gain

`tests/test_rtl.py` replayed 1,860 edges of stimulus into `pll_core` in Icarus and compared every edge with `model/filter.py`. The first 1,800 edges agreed. At edge 1,801, in the segment that writes Kp = 0xFFFF to gear 1, the RTL gave fine code 0 where the Python copy gave 255.

The sum of the integrator and Kp reaches 131,070 and the rounding constant takes it past the 18-bit signed range, and the rounded value (up to 512) did not fit its 10-bit signed wire. Both wrapped negative and the clamp chose 0.

The proportional sum is now 19 bits wide and the rounded value 11 bits. The same replay then agreed on every edge.
