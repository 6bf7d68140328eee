# Logic clocked twice a reference cycle

In the first closed loops at tt (`benches/loop.py`) the integrator moved a whole fine step each cycle in gear 2, where Ki is half a step, and after eight equal decisions the gear controller fell back to gear 1 for loss of lock, which needs sixteen. The deck's input bridge had a 20 mV band between `in_low` and `in_high`, in which it gives an unknown state. Each reference edge crossed the band in about one time step, so the logic saw 0 to x and then x to 1, and Verilog counts both as rising edges. The bridges now use one threshold at half the supply.
