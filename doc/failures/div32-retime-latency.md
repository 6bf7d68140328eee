# The retimed divider's first edge comes six clock cycles later

The retiming flops take `q4` on the next rising edge of `q1` and then on the next rising edge of `q0`, so the first rising edge of `div` now follows the `N = P + 7`-th `clk` edge after release instead of the `P + 1`-th. At tt and 3.2 GHz the edge comes six `clk` periods (1.88 ns) later, less the 0.66 ns that the shorter delay from `clk` to `div` saves (0.36 ns instead of 1.02 ns), so about 1.2 ns later for the same preset.

Decks that release the divider with preset 0 and stop a few hundred picoseconds after the first edge then miss it. The divider part of the jitter bench traces the edge through stages 1 to 4, which no longer set it, so it would weight the wrong nodes. Given the path through `xr0`, its kick runs failed with "no wave of xdiv.r0", because they write only `clk`, `q0` to `q4` and `div`. The detector's offset deck stops at 3.5 ns. At tt (`signoff sim signoff/pll.toml bbpd --corner tt`) its first mismatch samples failed at the first step of the search ("meas tran resolved ... out of interval"), since `div` now reaches the pin at about 2.98 ns and the latch decides up to 3.55 ns.

The fix belongs in the benches, not in the divider. The jitter bench must trace the edge through `xr0` and stage 0, write `r0` in its kick runs and stop at 4.5 ns, and the figures in the Jitter section of Divide-by-32 come from that path. The detector's deck needs a later stop: with 5 ns the bench `model` at ss ran, and the bench `bbpd` at tt gave a worst offset of 1.09 ps over its 20 mismatch samples (schematic). A loop deck that keeps its divided edge where preset 4 put it needs preset 0, since 7 × 312.5 ps + 0.36 ns is within about 35 ps of 5 × 312.5 ps + 1.02 ns at tt.
