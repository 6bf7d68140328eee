# Loop comparison at ff: the held drift

The sign-off run of the `loop` bench at ff (the clean-clone `.ci/run` of 23 December 2026, schematic, 1 ps maximum step) gave a model difference of 20.81 % against at most 20 %, where tt and ss gave 2.41 and 12.04 %. The model followed the transistors to within 0.1 ps for the first seven cycles at fine 133. From cycle 8, at fine 135, it fell 0.03 ps a cycle behind, and at cycle 14 the transistors sat at -0.40 ps and the model at +0.20 ps, on either side of the detector's threshold of +0.08 ps. The two loops then decided differently and parted.

The fine map was not the cause. Its steps, from 4 ns open-loop runs of the same deck, matched the slopes of the closed run itself (133 to 135 is -514 kHz in both). The closed run's DCO ran about 10 kHz above the map, whose held code was anchored at the frequency of the held cycles, because the deck still drifted upwards by 1.4 kHz/ns (`held_drift_khz_per_ns`).

## Cause

The drift came from the coarse bank's switch nodes. At coarse 19, bits 2 and 3 are off and their switch nodes sit at the supply through the 150 kΩ bias path. Once the tank swings, each node's mean falls at once, and it then climbs back to its bias level over about 50 ns. The bench ran the deck for 5 ns from the bias levels and started every later run with each node higher by the fall that it measured (159 and 183 mV on the `a` nodes of bits 2 and 3). That does not put the mean at its settled level, because the fall grows with the start level. In the sign-off run's closed deck the `a` node of bit 2 still read 45 mV below the supply from 2 to 5 ns and 4 mV below at 25 to 35 ns, and the DCO followed it:

| Held window of the sign-off run at ff (ns) | 2.0 to 5.5 | 5.5 to 15.5 | 15.5 to 25.5 | 25.5 to 35.5 | 35.5 to 45.5 |
|---|---|---|---|---|---|
| DCO at fine 134 (GHz) | 3.200059 | 3.200150 | 3.200174 | 3.200185 | 3.200191 |
| Mean of bit 2's `a` node less the supply (mV) | -44.8 | -24.8 | -9.5 | -3.7 | -1.4 |
| Mean of bit 3's `a` node less the supply (mV) | -28.5 | -21.0 | -13.0 | -8.1 | -5.0 |

## Fix

The early mean (over the whole tank cycles from 2 to 5 ns) moves by only 0.72 to 0.85 of a change in a node's start level. The bench therefore runs the 5 ns deck twice, first from the bias levels and then from the first correction, and takes one secant step for each node from the two runs, so that its early mean lands on its bias level. The search, the closed run and the map runs all start from those levels. The bench prints the largest distance of an early mean from its bias level in the closed run (`switch_start_error_mv`).

| Start levels of bits 2 and 3 at ff, `a` nodes | Start above the supply | Early mean less the supply |
|---|---|---|
| Bias level | 0 | -159 and -183 mV |
| Measured fall added, as before | +159 and +183 mV | -44.8 and -28.4 mV |
| Secant step | +222 and +216 mV | under 0.2 mV |

These levels and the second row below come from `signoff sim signoff/pll.toml loop --corner ff` on the bench of commit e2d6559 (schematic, 2 ps maximum step, `LOOP_PARALLEL=1`, with tt and ss at the same time). With the cubic tank crossings of commit b2c5eb8 the same run reads 0.012 kHz/ns. The frequency of each held window comes from the tank's zero crossings in the closed run. After the fix the held cycles are flat to 1 kHz, and at tt and ss the drift fell from 1.371 and 1.502 kHz/ns to 0.116 and 0.120 kHz/ns.

| Held windows at ff (ns) | 2 to 5.5 | 5.5 to 15.5 | 15.5 to 25.5 | 25.5 to 35.5 | 35.5 to 45.5 | Drift |
|---|---|---|---|---|---|---|
| Sign-off run, 1 ps step, fine 134 (GHz) | 3.200059 | 3.200150 | 3.200174 | 3.200185 | 3.200191 | 1.420 kHz/ns |
| Secant levels, 2 ps step, fine 133 (GHz) | 3.200103 | 3.200162 | 3.200162 | 3.200163 | 3.200163 | 0.029 kHz/ns |

The window from 2 ns to reference edge 0 still reads 60 kHz low, because the tank's amplitude is still settling from its start. No measured window starts before 4 ns. The absolute frequency at a 2 ps step is about 0.01 % lower than at 1 ps (the trapezoidal rule's warping of the tank), so the held code moved by one.

The same run showed a second fault, in the held frequency itself: the divided edges of the first held cycles read the DCO too fast, because the divider's delay is still settling (see the failure note Held frequency read from the divided edges). The bench now takes the held frequency from the tank. The agreement figures after both fixes are in Phase-domain model, section Comparison with the transistor loop.
