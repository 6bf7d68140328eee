# Phase-domain model

The model is a Python package (`model/`) that runs the loop one reference cycle at a time. It copies the logic's filter and gear controller bit for bit by calling `model.filter.Logic`, and puts around it the DCO's measured code-to-frequency map, the phase kicks of the fine carries, the detector's offset and metastability window, and the noise of every block. The bench `model` measures the blocks at its corner, runs the model and prints every model row of the specification.

## Loop as modelled

The phase is the divided clock's edge minus the reference edge at the detector, in picoseconds, positive when the divided clock lags. The detector decides `dec` = 1 when the phase, less its offset, is above zero. Inside the metastability window the decision is a coin toss with a fixed seed. The phase wraps at half a reference period, so a slip past 5 ns reverses the decision as it does in the circuit.

The decision of edge n is used by the filter at edge n+1, and its code drives the DCO until edge n+2. Each cycle the phase moves by 32 DCO periods at the current code, less the reference period, plus the DCO's own period noise and the kick of any carry that switched. The open loop of a gear is therefore

L(z) = Kbb Kd z^-2 (Kp + Ki / (1 - z^-1)) / (1 - z^-1)

with Kd the phase that one fine step moves in one reference cycle (fine step times Tref over 3.2 GHz, 0.975 ps at 312 kHz) and Kbb = sqrt(2/pi)/σ. σ is the rms input of the detector in that gear's own noise-driven steady state, limit cycle included, taken from a run that holds the gear's gains for 8192 cycles after 1024 cycles of settling.

| Part | How it is built | Module |
|---|---|---|
| Fine map | a line of equal units through the measured codes, plus an extra jump on each bit whose carry the codes pin down (codes c and c+1 across it) | `model/blocks.py` |
| Carry kicks | the kick of setting each bit alone, solved from the measured carry kicks with bit 0 as the reference; clearing a bit gives the opposite kick | `model/blocks.py` |
| Band | the coarse code nearest 3.2 GHz at mid-scale fine; the fine map is shifted so that code 128 sits at the start error | `model/plant.py` |
| DCO noise | a random walk of the period with sigma = sqrt(L(1 MHz) Tref) × 1 MHz / f0 (0.039 ps a reference cycle at -118 dBc/Hz), shaped by 1 + fc/f above the flicker corner fc | `model/plant.py` |
| Reference buffer, divider, detector | white timing noise at the detector input, one draw a cycle | `model/plant.py` |
| Gear held alone | `model.filter.Logic` with one gear's gains in every gear and the fallback bit set | `model/gears.py` |
| Sequencer | `model.pll_ctrl.PllLogic` from the end of alignment | `model/sequencer.py` |
| Linearised map | crossover, closed-loop -3 dB, peaking and phase margin from L(z) on the unit circle | `model/linear.py` |
| Runs | lock, relock and jitter over many starts, fixed seeds | `model/scenarios.py` |

### Sequencer

The lock runs use `model.pll_ctrl.PllLogic`, the bit-exact copy of `pll_ctrl`, entered at the end of its alignment with the band already found. With gears the loop then starts in gear 0 from mid-scale fine. In the fallback the sequencer first runs its frequency-aided start: it times one half-beat at fine code 128 - 62 and one at 128 + 62, divides to find the corrected code, and closes the loop in gear 3 on the next zero crossing at the slow code. The phase at the start lies within the alignment's residual: it keeps the lagging preset, so the divided clock starts 0 to 1 DCO period (312.5 ps) late.

## Definitions of the rows

| Figure | Definition |
|---|---|
| `lock_gears_us` | worst of 200 starts from mid-scale fine in gear 0, at +0.3 % or -0.3 % frequency error and a start phase from 0 to 312.5 ps late (both ends included), until the 16-cycle mean phase stays within 2 ps of the mean of the run's last 512 cycles; the time counts to the end of the first such window |
| `lock_fallback_us` | the same over 100 starts in the fallback, the aided start included |
| `relock_us` | worst of 100 runs locked with gears, after a reference step of +0.1 % or -0.1 % at a random cycle between 600 and 663 |
| `relock_band_searches` | entries of the sequencer into its band search during the relock runs |
| `jitter_gears_ps`, `jitter_fallback_ps` | rms of the output's time error from 10 kHz to 50 MHz over 131072 locked cycles of a noise-driven run (Welch, 16384-sample Hann segments), an estimate |
| `limit_cycle_jitter_gears_ps` and `_fallback_ps` | the same from a noiseless run, printed apart and never a random-jitter figure |
| `bandwidth_max_mhz` | largest crossover of L(z) over the four gears, each taken at the measured lock code and at the worst of eight fractions of the lock code |
| `gearN_worst_sigma_ps`, `_worst_crossover_mhz`, `_worst_phase_margin_deg` | the map of gear N at the lock-code fraction (0, 1/8, ... 7/8 of a step) that gives the largest crossover |
| `gearN_sigma_ps`, `_crossover_mhz`, `_minus3db_mhz`, `_peaking_db`, `_phase_margin_deg` | the linearised map of gear N |
| `gearN_limit_period_cycles`, `_limit_amplitude_ps` | noiseless limit cycle of gear N held alone: period of its decisions and half its peak-to-peak phase |
| `gearN_step_error_ps`, `_step_pp_ps` | mean and peak-to-peak of the last 8 of 20 cycles after an 8 ps step in gear N alone, noiseless, as the transistor loop starts |

A run whose own last 512 cycles spread by more than 4 ps in their 16-cycle means counts as unsettled, and its lock time is the run's length. A lock figure is therefore never shorter than the truth.

## Running it

| Command | What it does |
|---|---|
| `python3 benches/model_bench.py --corner tt` | measures the blocks at tt with the block benches and runs the model, as signoff does |
| `python3 benches/model_bench.py --blocks tests/cases/model_blocks_tt.toml` | runs the model from the budget case, without the block benches |
| `python3 tools/model_gears.py --gains reset,proposed` | runs the map, lock, relock and jitter for candidate gains (`--step-khz` and `--offset-ps` vary the case) |
| `python3 tools/plot_model.py` | draws `doc/img/model_lock.png` from the budget case |

Under signoff the bench takes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR` through `bbpll.spice.setting()`. It calls `dco_coarse.frequencies` on four to six coarse codes around 3.2 GHz, `dco_fine.code_map` on fine codes 0, 63, 64, 127, 128, 191, 192 and 255 with `dco_fine.carry_kicks` in that band, `bbpd.offset_and_window` and `dco_noise.sources`. Any failure of a block bench ends the bench with a non-zero exit, and it never falls back to the case file. No block bench measures the jitter of the reference buffer, the divider or the detector yet, so the bench uses their budgets (0.15, 0.15 and 0.1 ps rms). The model itself takes about 27 s of CPU at 200 starts.

## Results from the budget case

These figures come from the model with block figures typed in from the architecture's budgets (`tests/cases/model_blocks_tt.toml`: 312 kHz fine step, 0.45 % coarse step, 1 ps detector offset, 0.1 ps window, -118 dBc/Hz at 1 MHz, 0.15/0.15/0.1 ps of white jitter), not from the block benches. The command is `python3 benches/model_bench.py --blocks tests/cases/model_blocks_tt.toml` with the logic's reset gains, and it took 26.5 s of CPU. The jitter figures are estimates.

| Figure | Limit | Model, budget case |
|---|---|---|
| Lock with gears, worst of 200 | at most 3 us | 1.27 us (median 0.83 us) |
| Lock in the fallback, worst of 100 | at most 30 us | 8.48 us (median 5.86 us) |
| Relock after 0.1 %, worst of 100 | at most 2 us | 1.87 us (median 1.59 us) |
| Band searches during relock | 0 | 0 |
| Random jitter with gears, estimate | at most 1.5 ps | 1.16 ps |
| Random jitter in the fallback, estimate | at most 1.5 ps | 1.16 ps |
| Limit-cycle jitter, noiseless | none | 1.18 ps |
| Largest crossover over the gears | at most 10 MHz | 13.9 MHz (gear 1), not met |
| Largest crossover of gear 3 over the lock-code fractions | none | 11.1 MHz, 28° of margin, at half a step |

| Gear | Kp / Ki (fine steps) | σ (ps) | Crossover (MHz) | -3 dB (MHz) | Peaking (dB) | Margin (deg) | Limit cycle | 8 ps step, last 8 of 20 cycles |
|---|---|---|---|---|---|---|---|---|
| 0 | 16 / 1 | 19.6 | 10.6 | 23.4 | 8.8 | 28 | about 110 cycles, ±33.6 ps | mean 0.58 ps, 64 ps peak-to-peak |
| 1 | 4 / 1/4 | 3.81 | 13.9 | 26.4 | 18.4 | 11 | 6 cycles, ±8.3 ps | mean -2.9 ps, 12.7 ps peak-to-peak |
| 2 | 1 / 1/16 | 1.03 | 12.8 | 25.5 | 14.3 | 17 | 6 cycles, ±1.46 ps | mean -1.0 ps, 4.9 ps peak-to-peak |
| 3 | 0.5 / 1/64 | 1.29 | 4.9 | 11.0 | 0.8 | 58 | 10 cycles, ±1.46 ps | mean -1.7 ps, still moving at a whole lock code |

![Lock transients](img/model_lock.png)

The plot shows the phase at the detector for one start with gears (dotted lines at the gear changes) and one in the fallback, both from +0.3 % and +156 ps, from the budget case (drawn before the start range became 0 to 312.5 ps).

## Choosing the gains

The bandwidth row and the lock and relock rows pull the gears apart, and the lock code's fraction moves every gear's map. The table above holds the whole lock code of the case. With the fine map moved by part of a step, gear 3 reaches 11.1 MHz at half a step (its two codes then average exactly to the lock code, so its σ is the bare limit cycle), gear 0 reaches 13.3 MHz, and gear 2 falls to 8.0 to 9.8 MHz away from the whole code. The proposed gear 2 below reaches 10.6 to 12.9 MHz between 3/8 and 5/8 of a step. No gear of any set of gains tried stays under 10 MHz at every fraction, so the row is out of reach by gains alone. A gear whose σ is its own limit cycle has a crossover set by the latency alone: with Kp only, σ is about 0.96 Kp Kd and the crossover is about 13 MHz whatever Kp is. σ grows against Kp Kd only through a large Ki/Kp or, for Kp of 0.5, 0.75 and 1.5, through the rounding of the code. Every gear with Kp of 2 or more therefore needs Ki/Kp of about 0.37 or more to stay under 10 MHz, which leaves 8 to 13° of margin. Such gears carry large orbits that do not decay (±130 ps with a period of about 56 cycles in gear 1 at Kp 4, Ki 1.5), and the relock, which enters gear 1 with about 160 ps and 10 steps of error, excites them. Gear 2 then tripped loss of lock and the loop returned to gear 1. A loss of lock now returns to gear 0, which brought the worst relock of the budget case from 1.87 to 1.15 us (`python3 benches/model_bench.py --blocks tests/cases/model_blocks_tt.toml`).

| Attempt | Gains, gears 0 to 3 (Kp/Ki) | Largest crossover | Lock | Relock | Jitter |
|---|---|---|---|---|---|
| Reset gains | 16/1, 4/0.25, 1/0.0625, 0.5/0.0156 | 13.9 MHz | 1.27 us | 1.86 us | 1.16 ps |
| Ki/Kp = 1/2 in gears 0 to 1 | 16/8, 4/2, 1.5/0.094, 0.5/0.0156 | 10.0 MHz | 19 of 100 unsettled | 27 of 50 unsettled | 1.16 ps |
| Ki/Kp = 1/3 in gears 0 to 1 | 16/5.33, 4/1.33, 1.5/0.094, 0.5/0.0156 | 10.5 MHz | 3.46 us | 4.10 us | 1.16 ps |
| Every gear under 10 MHz | 16/6, 4/1.5, 1.5/0.047, 0.5/0.0156 | 9.8 MHz | 8.15 us | 6.24 us | 1.16 ps |
| Ki/Kp = 1/8 in gears 0 to 1 | 16/2, 8/1, 1.5/0.047, 0.5/0.0156 | 10.6 MHz | 5.90 us | 2.42 us | 1.16 ps |
| Proposed | 16/1, 4/0.25, 1.5/0.047, 0.5/0.0156 | 13.9 MHz | 1.27 us | 1.88 us | 1.16 ps |

Every row of this table comes from the model with the budget case, 100 lock starts and 50 relock steps, through `python3 tools/model_gears.py --gains reset,proposed,half,third,under10,eighth` (about 5 s of CPU a line). No set of gains met all four rows. The proposed gains change gear 2 only (Kp 1.5, Ki 3/64, registers `kp2` = 0x0180 and `ki2` = 0x000C): at the whole lock code its crossover falls from 12.8 to 9.8 MHz and its margin rises from 17 to 34°, with the same lock, relock and jitter, and at 320 kHz it removes the reset gains' losses of lock. Over the lock-code fractions it is no better than the reset gear 2, so the proposal rests on the lock and relock at 320 kHz only, and it should be confirmed with the measured block figures of every corner before the logic adopts it. Gear 1 keeps the largest crossover, because it carries the relock.

The relock is close to its limit and sensitive to the fine step. With the fine step of the case replaced (`--step-khz`), the reset and proposed gains relock in 3.13 and 3.10 us at 210 kHz and in 2.16 and 2.13 us at 320 kHz, so the row is not met over the spread of the budgets. At 320 kHz the reset gains also lose lock 33 times in 100 lock starts (worst lock 2.20 us), and the proposed gains never (1.23 us). A detector offset of -3 ps moves no lock or relock figure by more than 0.02 us.

Gear 3 settles the transistor loop's 8 ps step without ringing: from a lock code of 127.7 (`python3 tools/model_gears.py --gains reset,proposed --fraction 0.3`), the last 8 of 20 cycles have a mean of -0.38 ps and a peak-to-peak of 1.4 ps, against -0.14 and 4.1 ps for the reset gear 2, -0.63 and 3.8 ps for the proposed gear 2 and 0.98 and 12.8 ps for gear 1.

## Limits of the model

The jitter of the reference buffer, the divider and the detector is the budget, not a measurement. The fine map holds the carries that the bench measures and treats every other step as equal. The model starts its lock runs after the sequencer's band search and alignment, from a 0.3 % error and 0 to 1 DCO period of phase, and does not run the search or the alignment themselves.
