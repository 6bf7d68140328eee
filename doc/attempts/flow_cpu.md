# Flow CPU time

The flow bench's budget is 15 CPU-minutes for the flow. Every figure below comes from `python3 benches/flow.py --folder FOLDER` on the RTL of commit 1ec057d, one flow a folder on one thread, on an 8-core machine shared with other runs (load 4 to 10), on 24 December 2026, unless it says otherwise. CPU time moves by about a minute between runs of the same inputs with the load: the sign-off runs of commits e1d28a0 and 1ec057d, identical flows, took 17.19 and 18.14 minutes.

## Attempts

| # | Flow setting | Setup, slow | Hold | Area | First-pass violations | Flow CPU |
|---|---|---|---|---|---|---|
| 0 | as in commit 1ec057d | 0.071 ns | 0.149 ns | 73,560 µm² | about 5,000 | 17.19 and 18.14 min (sign-off runs), 17.50 (folder `/tmp/fa/f6`) |
| 1 | `PLACE_DENSITY` 0.40 (run before the stage and the pairs) | -0.043 ns | | | | 17.8 min |
| 2 | `PLACE_DENSITY` 0.60 (the same) | -0.166 ns | | | | 18.1 min |
| 3 | global routing keeps 65 % of each layer, against the platform's 80 % (`flow/fastroute.tcl`) | 0.083 ns | 0.112 ns | 73,900 µm² | 4,219 | 16.83 min |
| 4 | the same at 50 % | -0.073 ns | 0.105 ns | 75,540 µm² | 3,754 | 17.01 min |
| 5 | antenna repair after global routing with a 20 % margin on each ratio | 0.041 ns | 0.149 ns | 73,570 µm² | 5,535 | 18.18 min |
| 6 | attempts 3 and 5 together | 0.073 ns | 0.112 ns | 73,900 µm² | 4,302 | 16.33 min |
| 7 | attempt 3 with `-no_pin_access` in detailed routing | | | | | the router aborted (signal 6) in its second pass, after the antenna diodes |

Attempts 1 and 2 are those of `doc/attempts/flow_setup.md`. Attempt 3 stands in `flow/config.mk`, because it keeps the most setup slack of those that save time. The flow is deterministic for the same inputs, so the sign-off's flow repeats its slack, hold and area. The sign-off runs of commits 651a644 and 54221cd took 16.89 and 15.96 CPU-minutes for it. The form that now stands, which sources the platform's script and then sets the 65 % (folder `/tmp/fa/f8`, 24 December 2026), gave the same slack, hold, area and power in 15.14 CPU-minutes, on a machine that ran nothing else. So about 1.7 of the minutes that the loaded runs take come from the load.

## Where the time goes

In attempt 3 the flow took 16.8 minutes: 11.6 in the route step, 2.6 in global routing, 0.4 in clock tree synthesis, 0.8 in placement, 0.4 in synthesis and 0.4 in the final reports. The route step holds two passes of the detailed router. The first runs pin access (1.1 minutes with one access point a pin) and four iterations from 4,219 violations (7.3 minutes). The antenna check then finds six antennas, inserts diodes, and the router runs pin access again on every pin (1.2 minutes) and a short second pass (1.1 minutes). Global routing runs a third pin access (1.0 minute) and the repair of timing (0.8 minutes).

The antenna margin of attempt 5 gives more diodes before detailed routing, but the router still leaves one to six antennas, so the second pass stays. Attempt 7 shows that the second pass can't skip pin access, since the new diodes have none. The router's iterations cost about the same however many violations they start from, so fewer first-pass violations save only the last iterations.

## What still misses

The best flow takes 16.3 to 16.8 CPU-minutes, 1.3 to 1.8 over the budget. What is left to try is in the design rather than the settings: fewer cells for the router (the repair inserts about 1,100 buffers), or a smaller block.
