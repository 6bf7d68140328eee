# Lock on transistors at tt

Each attempt is a run of `python3 benches/loop.py --corner tt` (schematic, trap, 1 ps maximum step), closed in gear 2 for 20 reference cycles. Attempts 1 to 7 ran gear 2 at Kp = 1 and Ki = 1/2, the later ones at Ki = 1/16 unless the row says otherwise. The figure is the magnitude of the mean phase error at the detector's inputs over the last 8 cycles.

| Attempt | Change before the run | Start (ps) | Figure (ps) | What the run showed |
|---|---|---|---|---|
| 1 | first loop | 8.2 | 409 | the DCO ran 9.6 MHz fast with the codes held: the coarse bank's switch nodes started from the wrong state (`doc/failures/loop-bank-start.md`) |
| 2 | coarse bank nodes set at the start | 9.9 | 26.5 | phase slipped faster than the code allowed, and the detector said "lag" at -6.8 ps (`doc/failures/bbpd-edge-rate.md`) |
| 3 | reference loaded by the logic's clock pins | 7.7 | 22.2 | the integrator moved a whole step a cycle and gear 1 came back after 8 equal decisions (`doc/failures/loop-double-clock.md`) |
| 4 | loop started after 40 ns of settling | 6.1 | 14.9 | the same double clocking |
| 5 | one bridge threshold | 6.1 | 2.45 | the transistor loop follows the model within 17.8 %; gear 2 with Ki 1/2 rings through the window, and the model gives 2.37 ps for the same start |
| 5b | as 5, gear 2 programmed with Ki 1/8 | 6.1 | 9.76 | the DCO still drifts by a fraction of a step over the run, and the slower integrator leaves the phase near -10 ps |
| 6 | the held code measured by its own open-loop run; `signoff run` with the three corners at once | 7.2 | 3.58 | the model parts from the loop from cycle 1 (76.6 %), because the DCO settles by a fraction of a step during the run |
| 7 | bias nodes started from the bias block's own operating point | 8.65 | 0.38 | met; the last 8 cycles still swing from -6.5 to +6.4 ps, so the figure depends on where the window falls in the ring; model difference 30.0 % |
| 8 | none; the landed bench rerun by hand | 10.14 | 5.28 | missed: the phase sat near -9 ps for six cycles of equal decisions, because the DCO ran about a step faster than its open-loop measurement (`doc/failures/loop-dco-wander.md`) |
| 9 | plain deck, the deck moves its own reference to the start error, gears at Ki/Kp = 1/16, open-loop frequency over 10 to 31 ns | 8.13 | 6.91 | missed: the held code started 1.75 steps fast, and Ki = 1/16 could not follow |
| 10 | open-loop frequency over the held cycles (15 to 45 ns) | 7.58 | 9.23 | missed: the DCO wandered by up to a step during the run; with gear 2 at Kp = 1.5, Ki = 3/16 the same start gave 1.16 ps but a 6.5 ps swing |
| 11 | default tolerances without device bypass; the coarse bank's switch nodes started higher by their measured fall; open-loop frequency over 5 to 17 ns | 7.97 | 0.48 | met, with a 2.8 ps swing over the last 8 cycles and the model within 17.3 %; the same bench gave 0.35 ps at ff and 3.57 ps at ss, where the detector's threshold sits about 4 ps late; under `signoff run`, which starts ngspice in the kit's HSPICE compatibility mode, tt gave the same 0.48 ps, ss 4.12 ps and ff 0.22 ps |
| 12 | shorter runs for the CPU budget: the switch-node fall measured over whole tank cycles from 2 to 5 ns of a 5 ns run, open-loop runs of 12 ns with the frequency from 4 ns on, the loop started at reference edge 3 instead of 4 | 8.16 | 0.54 | met, with a 2.8 ps swing; the model differs by 21.1 %, because from cycle 6 the detector decided "early" at +0.4 to +1.1 ps, which the model, deciding at zero, does not; the bench took 12.7 CPU-minutes against 16.9; under `signoff run` tt gave the same 0.54 ps in 13.4 CPU-minutes, ss 4.29 ps and ff 0.42 ps |
| 13 | the model beside the loop is the phase-domain model of `model/`, over a fine map measured at every code that the closed run visits | 7.77 | 0.18 | met, with a 4.5 ps swing; the model differs by 2.9 %, against 18.2 % for the earlier model with one uniform step (`doc/failures/loop-model-uniform-step.md`) |

The start missed 8 ps in attempts 2 to 5 because the start phase was interpolated between two codes, whose steps are unequal. From attempt 9 on, the closed deck measures its own held period just before the start edge and moves the reference so that the start is 8 ps to within the 1 ps grid of the reference edges and the DCO's drift over one cycle.

## Comparison with the model

The model beside the transistor loop is the phase-domain model that carries the lock, jitter and bandwidth rows: the plant and run of `model/`, with the bit-exact copy of `pi_filter` and `gear_ctrl` in the same gear, gains and loaded integrator as the RTL in the deck. It starts from the phase error that the deck measures at the start edge and from the frequency of the held cycles before it. It decides at the detector threshold found from the deck's own decisions, and it has no noise, no metastable window and no carry kicks (the fine bench puts the largest kick near 0.15 ps).

The fine map comes from the loop's own deck. After the closed run, the bench reads the fine code of each cycle from the logic's bank lines, runs the deck open-loop for 4 ns at each code that it found, and measures each frequency over the tank cycles from 2 to 4 ns. The DCO is still settling in that window, so the bench moves every code's frequency by the same amount, which puts the held code at the closed run's held frequency. The steps between codes in that window agree within 2 kHz with those from 4 to 12 ns. A code that the model reaches and the closed run did not is interpolated between measured codes, or moved from the nearest one by the search's mean step, and the bench prints how many cycles that happened in (`model_unmeasured_cycles`). The bench also feeds the loop's own decisions to the filter's copy and prints the cycles in which the copy's code differs from the deck's (`logic_code_mismatches`). The agreement figure is the largest difference between 4-cycle means of the two phase errors, as a share of the 8 ps step.

| Code step at tt | Mean over codes 120 to 136 (earlier model) | Measured in the loop deck |
|---|---|---|
| 126 to 127 | -285.7 kHz | -282.4 kHz |
| 127 to 128, cell carry | -285.7 kHz | -325.7 kHz |
| 128 to 129 | -285.7 kHz | -282.2 kHz |

Attempt 13 and the table come from the closed run of `signoff sim signoff/pll.toml loop --corner tt` on the schematic of commit e7417aa, with its held code 127 + 137/256. The open-loop runs at codes 126 to 129 were made afterwards with the same deck, corner files and cells (5 ns long, with the frequency taken from 2 to 4 ns as the bench now does), and the new comparison was applied to that closed run. Logic codes agreed in every cycle and the model stayed on measured codes.

On the circuits of commit 0eb621a (clkinv_4 line drivers, 2.25 nH coil), `python3 benches/loop.py --corner tt` held 103 + 185/256 at coarse 20 and gave 1.32 ps with a 3.8 ps swing, the model within 2.6 %, logic codes equal in every cycle, and 51.7 CPU-minutes on a machine loaded with eight other runs; the four 4 ns open-loop runs of the map took about 160 CPU-s of that. The same bench at ss gave 1.03 ps and 12.1 %. The lock plot comes from that tt run.

