# Detector offset under mismatch

The first sign-off run of the detector's offset bench (`signoff sim build/bbpd/pll.toml bbpd --corner tt --samples 20`, schematic, first-cut sizes) missed the 3 ps row. Over 20 fixed-seed samples the signed offset ran from -5.03 to +3.70 ps with a sigma of 1.98 ps, and three samples were beyond 3 ps. The nominal offset was only -0.23 ps, so the spread came from mismatch.

A sensitivity run found the cause. Each device in turn was given a 20 mV gate offset in a copy of the detector, and the change of the nominal offset at tt was multiplied by the kit's sigma of threshold voltage for that device (3.356 mV um for n and 5.856 mV um for p, divided by the square root of the area, with the kit's own length and width factors).

| Device | First cut | Sigma of the offset (ps) | Resized | Sigma of the offset (ps) |
|---|---|---|---|---|
| latch n, `XN1` and `XN2` | 1/0.15 | 1.40 | 4/0.3 | 0.27 |
| input pair, `XIND` and `XINR` | 2/0.3 | 0.64 | 4/0.5 | 0.16 |
| first stage n, `XR1N` and `XD1N` | 4/0.15 | 0.49 | 8/0.3 | 0.22 |
| second stage p, `XR2P` and `XD2P` | 3/0.15 | 0.46 | 12/0.3 | 0.26 |
| precharge of x1 and x2 | 1/0.15 | 0.11 | 1/0.15 | under 0.05 |
| every other device | | under 0.05 | | under 0.05 |

Each figure is for one device. Both sides of the detector contribute alike, so the first cut sums to about 2.4 ps and the resized detector to about 0.65 ps.

The minimum-size latch devices of the first cut carried 20 mV of sigma, and a 1 um tail let the latch evaluate slowly, so it weighed ri and di near the top of their edges, where a small voltage error is worth many picoseconds. A 3 um tail, with a stronger clock driver (p 6/0.15), halved the referred error of the pair and the latch. The first two stages could then be given area as well. Only the n device of the first stage sets the timing of the rising pin edge, so its p device was reduced to 2/0.15. A first stage of n 10/0.3 and p 4/0.15 slowed the pin edge from 110 to 155 ps (10 to 90 %, tt) for no better offset, and n 8/0.3 with p 2/0.15 gives 130 ps.

Each attempt was run with the same bench, 20 samples a corner.

| Attempt | Change | Worst offset at tt, ss, ff (ps) | Sigma at tt (ps) |
|---|---|---|---|
| first cut | | 5.03, not run, not run | 1.98 |
| 1 | tail 3/0.15, clock p 6/0.15, pair 4/0.5, latch n 4/0.3, first stage n 10/0.3 and p 4/0.15, second stage p 12/0.3 | 1.69, 2.22, 1.21 | 0.71 |
| 2 | as 1, with first stage n 8/0.3 and p 2/0.15 | 1.66, 2.29, 1.22 | 0.69 |

Attempt 2 is built, because it meets the row as well as attempt 1 with a faster pin edge. Its results are in `doc/bbpd.md`. The sensitivity runs used a scratch script that is not kept. You can repeat one by hand by putting a 20 mV source in series with one gate and running `python3 benches/bbpd.py --corner tt`.
