# Earlier divider release moved the detector's offset

Every detector run spends about 1.5 ns of its 2 ns before the div edge, while `div32` ripples from its release. A trial released the divider at 0 instead of 0.25 ns and moved the reference 0.3125 ns earlier with it, so that the div edge came one clock period sooner. That cut each run's time points by about 15%.

At tt the offset without mismatch stayed within 0.003 ps (`python3 benches/bbpd.py --corner tt`). At ss the div edge moved by 5.8 ps more than the clock period, and the offset moved from -0.13 to -0.37 ps, a whole step of the search's resolution. The edge that reaches the detector therefore depends on how the divider was released, and the release stays at 0.25 ns, where every offset of the bench was taken.
