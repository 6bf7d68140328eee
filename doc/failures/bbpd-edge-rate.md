# Detector offset follows the edge rates

The second closed loop at tt (`benches/loop.py`) settled with the divided clock about 7 ps early: the detector still said "lag" at -6.8 ps and said "lead" only from -8 ps on. Its own bench had given -1.35 ps with a 57 ps divider edge and a reference loaded by 20 fF of logic clock pins. In the loop, the divider's output stage gave a 157 ps edge (10 to 90 %) and the reference had no logic load, so it rose in 103 ps.

A sweep of the real `div32` into `bbpd` at tt, with the reference loaded by the same 20 fF, put the change of decision between -0.5 and +1.7 ps rising and between +0.2 and +2.3 ps falling, so the detector holds no memory. A divider output stage three times stronger (65 ps edge) moved the change past +14 ps. The comparator weighs the two buffered edges at a level that is not their 50 % point, so its offset moves with the difference of the edge rates by several picoseconds for each ten picoseconds of edge.

The loop deck now loads the reference with the logic's clock pins, as the detector's bench does. The detector is kept, but its offset is sensitive to the edges that reach it, and the sign-off offset bench (mismatch and corners) must use the divider's and the reference buffer's real edges. That bench is not built yet.
