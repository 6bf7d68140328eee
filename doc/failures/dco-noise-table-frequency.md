# Noise table refused for a rounded carrier

The first run of the noise bench with every bias point in one deck stopped at tt with a 1 ps step on "bias point 0: noise at the wrong frequencies". The deck's carrier comes from a `.param` line, which the bench writes with six significant digits, while the check compared the table's frequency with the unrounded carrier to one part in a million. The 2 ps run had passed only because its carrier rounded closer.

The check now allows one part in 10^5. A table from a wrong analysis or a stale plot is off by far more, so the check still catches it.
