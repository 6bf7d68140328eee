# Loop comparison at ff: the held drift

The sign-off run of the `loop` bench at ff (the clean-clone `.ci/run` of 23 December 2026, schematic) gave a model difference of 20.81 % against at most 20 %, where tt and ss gave 2.41 and 12.04 %. The model follows the transistors to within 0.1 ps for the first seven cycles at fine 133. From cycle 8, at fine 135, it falls 0.03 ps a cycle behind, and at cycle 14 the transistors sit at -0.40 ps and the model at +0.20 ps, on either side of the detector's threshold of +0.08 ps. The two loops then decide differently and part.

The fine map is not the cause. Its steps, from 4 ns open-loop runs of the same deck, match the slopes of the closed run itself: 133 to 135 is -514 kHz in both. The closed run's DCO runs about 10 kHz above the map, whose code 134 is anchored at the frequency of the held cycles. The deck still drifts upwards by 1.4 kHz/ns (`held_drift_khz_per_ns`), so the held cycles read the DCO lower than it runs later in the closed run.

The run's saved waves were analysed again with the held frequency taken from other held cycles (the bench's own analysis with its ngspice runs skipped). Every other figure stays the same:

| Held edges for the start frequency | tt | ss | ff |
|---|---|---|---|
| 1 to 4, as built | 2.41 % | 12.04 % | 20.81 % |
| 2 to 4 | 8.87 % | 9.94 % | 21.72 % |
| 3 to 4 | 8.40 % | 13.12 % | 4.49 % |

The figure moves by up to 16 points for a few kHz of start frequency, because the two loops part at the first decision that falls on opposite sides of the threshold. The tank's zero crossings rise monotonically over the held cycles at every corner (3.200263 to 3.200281 GHz from 15 to 55 ns at tt), yet at tt the last held cycle's divided edges read 11 kHz below their three-cycle mean. The anchor therefore stays as built, and no other is chosen only because it passes.

The fix is not built. Either the deck starts nearer its settled state, so that the drift falls well under a kHz per ns, or the model takes the measured drift as a slow ramp of the whole map. The row stays in the pending list until one of them is run at every corner.
