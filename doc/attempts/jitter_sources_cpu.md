# CPU of the jitter sources

The model bench estimates the jitter of the reference buffer, the divider and the detector at each corner with `benches/jitter_sources.py`. In the clean-clone sign-off run of commit 02d0d73 (`signoff run -j 4`, four simulations at once on 8 cores) that part took 119, 170 and 129 CPU-s at tt, ss and ff, of which the divider took 87, 133 and 96 s and its 10 or 11 kick runs 63 to 76 s. Every figure below comes from the schematic and is an estimate from `.noise` at bias points of the edge and simulated sensitivities. The runs are `build/venv/bin/python3 benches/jitter_sources.py --corner C` on this machine beside other simulations, so their CPU is lower than under sign-off load and compares only within a table.

## Kept

| Change | What it saves | What it moves |
|---|---|---|
| The divider's kick runs start 100 ps before the first kick, from every circuit node's voltage in the edge transient (`.ic`) | about 75 % of each kick run, which spent 2.1 of its 2.8 ns before the first kick | kick ratios by at most 0.002, white part 0.14524 to 0.14522 ps at tt, no change at ss or ff to four digits |
| A TSPC node's window opens no earlier than its lower bound | at ss 433 held instants become 112 | divider at ss 0.235 to 0.228 ps (`doc/failures/noise-window-before-clock.md`); tt and ff unchanged |
| One run kicks one free node of every divider stage, the rest in runs of every other stage | 6 or 7 kick runs instead of 10 or 11 | white part +0.00 % at tt, -2.4 % at ss, +0.3 % at ff; nearer the single-node kicks at ss (below) |
| The buffer's runs end once `ref` is through 90 % of the supply | about 40 % of the buffer's transients | nothing |
| The detector's shift and kick runs at 2 ps with 4 ps kicks, instead of 1 ps and 2 ps | about 35 % of the detector | jitter +0.5 % at tt, +0.7 % at ss, 0.0 % at ff |

Kicking each divider node in a run of its own shows the grouping's own error, since an upstream kick also reshapes the edge that a later kick lands on. Against those runs at tt the grouping of every other stage was off by up to 0.08 in a node's kick ratio and the new grouping by up to 0.06.

| Divider white part (ps) | tt | ss |
|---|---|---|
| Every other stage alone, as in commit 02d0d73 (ss with the window fix) | 0.1452 | 0.2174 |
| Free nodes of every stage together, kept | 0.1452 | 0.2121 |
| Each node alone, 20 or 21 kick runs | 0.1440 | 0.2106 |

| Jitter sources, CPU-s | tt | ss | ff |
|---|---|---|---|
| Commit 02d0d73: buffer, divider, detector | 8.2, 76.2, 18.3 | 8.2, 112.0, 21.9 | not run |
| Commit 70d6d86: buffer, divider, detector | 5.6, 33.3, 13.2 | 6.5, 43.2, 14.6 | 5.6, 26.6, 13.1 |

| Jitter estimate (ps), 02d0d73 against 70d6d86 | tt | ss | ff |
|---|---|---|---|
| Reference buffer | 0.0635, 0.0635 | 0.1166, 0.1166 | 0.0316, 0.0316 |
| Divider | 0.1530, 0.1530 | 0.2352, 0.2234 | 0.1467, 0.1471 |
| Detector | 0.1129, 0.1135 | 0.2193, 0.2209 | 0.0715, 0.0715 |

## Not kept

| Attempt | Result |
|---|---|
| The divider's edge transient at 2 ps instead of 1 ps (tt) | 5 s less CPU, but the white part rose from 0.1452 to 0.1558 ps and the flicker from 0.0311 to 0.0338 ps, because the held instants read the edges from coarser samples |
| The divider's edge transient at 2 ps up to 1.9 ns, then from those voltages at 1 ps (tt) | 15.3 CPU-s against 14.3 s, and the white part rose to 0.1500 ps |
| The detector's kick runs started 100 ps before the first kick, as the divider's | figures within 0.06 %, but 13.5 against 14 to 15.6 CPU-s at tt and 16.4 against 17.0 s at ss: the runs are cheap before the latch moves |
| The model bench's fine map at 2.5 ps instead of 2 ps (tt, band 19) | 49.8 CPU-s for both chains against 44 s at 2 ps in a model bench run under similar load; code 0 read 240 kHz lower, as the trapezoidal rule's warping predicts, the 127 to 128 step 286.6 against 287.3 kHz |
| One chain through codes 0, 63, 64, 127, 128, 191, 192 and 255 instead of the two chains at the band's ends (tt, band 19) | 37.5 CPU-s against 44 to 56 s, but the span read 66.96 against 67.46 MHz and code 128 283 kHz higher than the map derived from the ends' steps, which would change the model's plant |

## The model bench

The band search now measures only the neighbour on the target's side (two codes at tt and ff, three at ss, against three and four). The whole bench ran as `signoff sim signoff/pll.toml model --corner C` on commit 70d6d86, which also holds the detector deck at 4 ps and the shorter DCO noise runs, two corners at a time beside other simulations. Its fine map took within 10 % of the sign-off run's CPU, so the load was near the sign-off's.

| CPU seconds | tt, 02d0d73 | tt, 70d6d86 | ss, 02d0d73 | ss, 70d6d86 | ff, 02d0d73 | ff, 70d6d86 |
|---|---|---|---|---|---|---|
| Coarse band | 14 | 10 | 17 | 14 | 13 | 10 |
| Fine map and carry kicks | 57 | 56 | 60 | 56 | 67 | 61 |
| Detector offset | 36 | 18 | 35 | 20 | 40 | 25 |
| DCO noise | 255 | 155 | 205 | 144 | 271 | 165 |
| Jitter sources | 119 | 58 | 170 | 75 | 129 | 65 |
| Model | 52 | 59 | 57 | 51 | 54 | 52 |
| Whole bench | 535 | 356 | 545 | 360 | 574 | 378 |

The model's rows on the jitter sources of commit 70d6d86 alone, with every other block figure of the sign-off run (`python3 benches/model_bench.py --blocks` on that run's `blocks.toml` with the three sources replaced), are those of the sign-off run at tt and ff to the printed digit. At ss the relock's worst of 100 rises from 1.56 to 1.60 µs, the fallback falls from 8.99 to 8.98 µs and the jitter with gears from 1.002 to 1.000 ps; the relock moves with the window fix alone, which takes the divider from 0.235 to 0.228 ps.
