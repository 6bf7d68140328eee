# A divider node's noise window opened at the start of the run at ss

At ss the divider's noise estimate held 433 instants where tt held 93, and its held `.noise` took 30 of the divider's 133 CPU-s in the clean-clone sign-off run of commit 02d0d73 (`model` bench at ss). Of its 21 nodes on the edge, one set the count: `xdiv.xr0.a`, the retiming flop's first node, crosses half the supply 1.5 ps after its clock `xdiv.q0`, so its crossing lies inside the 5 ps that the bench allows before the clock edge. The node sits off its rail from there to its crossing, the search for the last instant near the rail found nothing after the lower bound, and the window fell back to the first instant of the transient. Its window then ran from 0 to 2.57 ns, and its kick went in at 1.54 ns, where it moved nothing (-0.04 of -1/I). At tt and ff the node has no crossing after the clock and takes no part.

A window now opens no earlier than its lower bound, which for a TSPC node is 5 ps before its clock's rising edge. At ss the node's window is 6.5 ps long, the held instants fall from 433 to 112, and the divider's white part falls from 0.2244 to 0.2174 ps (flicker 0.0569 to 0.0565 ps), so its jitter estimate falls from 0.235 to 0.228 ps (`build/venv/bin/python3 benches/jitter_sources.py --corner ss` on commit 3d4c081, schematic, with the kick runs of every other stage that the bench used then). The tt and ff figures do not move.
