# Phase-domain model

The model is a Python package (`model/`) that runs the loop one reference cycle at a time. It copies the logic's filter and gear controller bit for bit by calling `model.filter.Logic`, and puts around it the DCO's measured code-to-frequency map, the phase kicks of the fine carries, the detector's offset and metastability window, and the noise of every block. The bench `model` measures the blocks at its corner, runs the model and prints every model row of the specification.

## Loop as modelled

The phase is the divided clock's edge minus the reference edge at the detector, in picoseconds, positive when the divided clock lags. The detector decides `dec` = 1 when the phase, less its offset, is above zero. Inside the metastability window the decision is a coin toss with a fixed seed. The phase wraps at half a reference period, so a slip past 5 ns reverses the decision as it does in the circuit.

The decision of edge n is used by the filter at edge n+D, and its code drives the DCO until edge n+D+1. D is the detector's latency (`latency_cycles`), which the bench measures on the detector's transistors at its corner (Bang-bang phase detector, section Latency bench). The retiming on the falling edge of ref gives D = 1. Each cycle the phase moves by 32 DCO periods at the current code, less the reference period, plus the DCO's own period noise and the kick of any carry that switched. The open loop of a gear is therefore

L(z) = Kbb Kd z^-(D+1) (Kp + Ki / (1 - z^-1)) / (1 - z^-1)

for a gear that steps on every edge, with one more cycle of latency, z^-(D+2), in the staged gears 0 and 1. A paired gear (2 and 3) adds two decisions, updates on every second edge and holds the code between, and its integrator steps once in two edges. Its open loop is taken as

L(z) = Kbb Kd z^-(D+1) (1 + z^-1)^2 / 2 · (Kp + Ki / (1 - z^-2)) / (1 - z^-1)

where one factor (1 + z^-1) is the sum of the pair and (1 + z^-1)/2 the hold of the code over two edges, with the images of the half-rate update left out. The code of a paired gear is held by the logic itself, so this form is exact for the integrator and approximate only in that hold. In both forms Kd is the phase that one fine step moves in one reference cycle (fine step times Tref over 3.2 GHz, 0.975 ps at 312 kHz) and Kbb = sqrt(2/pi)/σ. σ is the rms input of the detector in that gear's own noise-driven steady state, limit cycle included, taken from a run that holds the gear's gains for 8192 cycles after 1024 cycles of settling.

| Part | How it is built | Module |
|---|---|---|
| Fine map | a line of equal units through the measured codes, plus an extra jump on each bit whose carry the codes pin down (codes c and c+1 across it) | `model/blocks.py` |
| Carry kicks | the kick of setting each bit alone, solved from the measured carry kicks with bit 0 as the reference; clearing a bit gives the opposite kick | `model/blocks.py` |
| Band | the coarse code nearest 3.2 GHz at mid-scale fine; the fine map is shifted so that code 128 sits at the start error | `model/plant.py` |
| DCO noise | a random walk of the period with sigma = sqrt(L(1 MHz) Tref) × 1 MHz / f0 (0.039 ps a reference cycle at -118 dBc/Hz), shaped by 1 + fc/f above the flicker corner fc | `model/plant.py` |
| Reference buffer, divider, detector | white timing noise at the detector input, one draw a cycle, of the rms that `benches/jitter_sources.py` estimates at the corner (see Noise sources) | `model/plant.py` |
| Gear held alone | `model.filter.Logic` with one gear's gains in every gear and the fallback bit set | `model/gears.py` |
| Sequencer | `model.pll_ctrl.PllLogic` from the end of alignment | `model/sequencer.py` |
| Linearised map | crossover, closed-loop -3 dB, peaking and phase margin from L(z) on the unit circle | `model/linear.py` |
| Runs | lock, relock and jitter over many starts, fixed seeds | `model/scenarios.py` |

### Sequencer

The lock runs use `model.pll_ctrl.PllLogic`, the bit-exact copy of `pll_ctrl`, entered at the end of its alignment with the band already found. With gears the loop then starts in gear 0 from mid-scale fine. In the fallback the sequencer first runs its frequency-aided start: it times one half-beat at fine code 128 - 62 and one at 128 + 62, divides to find the corrected code, and closes the loop in gear 3 on the next zero crossing at the slow code. The phase at the start lies within the alignment's residual: it keeps the lagging preset, so the divided clock starts 0 to 1 DCO period (312.5 ps) late.

## Noise sources

The model draws the jitter of the reference buffer, the divider and the detector once a cycle as white timing noise at the detector's input. `benches/jitter_sources.py` estimates each rms at the bench's corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with three plain decks. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from `.noise` at bias points of the edge and from simulated sensitivities.

| Source | Deck | Drive and load |
|---|---|---|
| Reference buffer | benches/jitter_refbuf.sp | 50 Ω generator with a 100 ps edge into the kit's clkbuf_4, loaded by the logic's clkbuf_2 with its pins and by the detector, as in `pll_top` |
| Divider | benches/jitter_divider.sp | a 3.2 GHz sine of 0.6 V a side about 0.6 V through 50 Ω into `cml2cmos`, then `div32` released with preset 0 through the loop's reset buffer, its clkbuf_4, the logic's clkbuf_2 with its pins and the detector |
| Detector | benches/jitter_detector.sp | `ref` and `div` each through 50 Ω, a 100 ps edge and the loop's clkbuf_4 and clkbuf_2 loads, at equal times |

### Buffer and divider edges

1. A transient of one rising edge at the detector's pin (1 ps or 0.5 ps steps) gives every node's voltage. The buffer's transient ends once `ref` is through 90 % of the supply, and the divider's once `div` is. For each node on the edge's path the bench takes the crossing of half the supply that leads to the output's edge: the last one before the next node's edge, and for each TSPC stage the one between its clock's rising edge (less 5 ps) and its output's edge. The node's window opens where it last sat within a tenth of the supply of its rail, and a TSPC node's window never opens before that lower bound (`doc/failures/noise-window-before-clock.md`).
2. A DC sweep holds every circuit node at its voltage at each instant of the windows (one instant every 2 ps in the buffer and 8 ps in the divider, and each crossing). The current in a node's holding source is the charging current I of that node in the transient.
3. A charge q into a node before its crossing moves the crossing by about -q/I(crossing), and the edge passes that delay on to the output. Because the next stage answers to the whole waveform and not only to its crossing, the bench measures each node's own weight with a 0.5 fC kick (a 4 ps Gaussian) at 0.6 of its window, and scales -1/I by the ratio over the whole window. The nodes are grouped by the stage whose output edge measures them (a stage's clock input belongs to the stage, so that the stage restores the edge's shape before it is measured). One run kicks one node of every stage at once, and a stage's own shift is its output edge's shift less that of the edge that enters it. A node that is itself the edge of another stage, or whose kick would come within 12 ps of the edge that enters its stage, is kicked in a run of every other stage instead, where its shift is taken against the edge two stages before, since the stage between is not kicked and passes a clean shift on unchanged. The divider needs six or seven kick runs at 2 ps steps and the buffer two. The kick runs agree with each other until the first kick, so the divider's start 100 ps before it, with every circuit node held at its voltage in the edge transient by an `.ic` for the operating point.
4. At each instant a `.noise` run at 1 MHz takes the output Σ w·i, with i each holding source's current and w the node's weight inside its window and zero outside, so the noise of a device that feeds two nodes keeps its correlation.
5. The white part (every generator but the flicker generator) gives the edge's variance as the sum over the instants of S(t)/2 times the instant's share of the window. The flicker part is slow against an edge, so each device's amplitude adds over the instants before the devices add in power, and its 1/f density is integrated from 10 kHz to 50 MHz.

The buffer's input pin is held but not weighted (`doc/failures/noise-resistor-node.md`), and the 50 Ω resistors of the generators and of the tank drive are quiet, since their noise belongs to the reference generator and to the DCO. The divider's AC-coupled buffer inputs sit on 170 kΩ and the coupling capacitors, so their noise is slow (below about 25 MHz). It is taken as the integrated `.noise` of each input at the operating point, 1 kHz to 20 GHz, over its slope where the next stage crosses, and both inputs count in full.

At tt the kicks gave 0.92 of -1/I at the reference buffer's two nodes, 0.67 to 0.97 at the divider's stage nodes and outputs, 0.20 to 0.21 at the short stack nodes (y) and 0.33 to 0.44 at the divider buffer's first two stages, whose cross-coupled second stage averages both sides. The grouping is an approximation of its own, because an upstream kick also reshapes the edge that a later kick lands on. Kicking each of the divider's nodes in a run of its own (three times the kick runs) moved single ratios by up to 0.06 and gave 0.1440 ps of white jitter at tt and 0.2106 ps at ss, against 0.1452 and 0.2121 ps from the grouped runs; the earlier grouping of every other stage alone gave 0.1452 and 0.2174 ps (`benches/jitter_sources.py` with each plan, schematic). Starting the divider's kick runs at time 0 instead moved no ratio by more than 0.002. Without the kicks the divider's estimate at tt was 0.57 ps instead of 0.38 ps (see the failure note on the divider). `check_kicks` kicks single nodes at several places of their windows for design runs: at tt and ss its weights for stage 2 of the divider stayed within 10 % across the window (b 0.76 to 0.79, c 0.86 to 0.96, nck 0.78 to 0.82, q2 0.68 to 0.74 of -1/I), which supports one kick a node.

### Detector

The detector's noise is referred to its input as the delay of `div` that moves its decision by as much. With both pins at equal times, the bench samples the latch's balance v(op) - v(on) at six times after its common mode falls through 60 % of the supply, and keeps the latest sample at which the balance is still under 15 % of the supply and moves linearly (within 20 %) for `div` 0.25 ps early and late. The balance's slope against the delay of `div` comes from those two runs. Charge kicks of 0.2 fC (4 ps Gaussian) into the div side's nodes (db, di, x1, op) at five times and into the common nodes (clk, tail) at three times give each node's weight, the delay of `div` that the charge equals. The shift and kick runs take 2 ps steps. Against 1 ps steps and 2 ps kicks this moved the balance's slope by 0.7 % or less and the detector's jitter by 0.7 % at ss and less at tt and ff, for a third less CPU. A ref-side node takes minus its mirror's weight, since both sides are the same at the balance point. The weights are interpolated onto instants 4 ps apart, and steps 2, 4 and 5 above give the rms. The clock and tail nodes come out more than 20 times below the pair and the latch, as the design intends.

### Approximations

- Each instant is a DC operating point, so capacitive currents of the moving edge are missing from `.noise`, and a node's weight has the shape of -1/I at its crossing over its whole window, scaled by one kick.
- A stage's edge is taken to pass a clean shift on one for one, which the kick grouping relies on.
- Noise after the detector's chosen sample time is left out; later charges move the balance less (its weight falls from about 5 to 0.15 ps/fC over the latch's evaluation).
- The tank drive is a pure sine of the tt swing at every corner; the DCO's own noise is its own source in the model.
- Each source is drawn white from cycle to cycle; its flicker part is folded into that rms over 10 kHz to 50 MHz, and so is the slow noise of the coupled inputs.

## Definitions of the rows

| Figure | Definition |
|---|---|
| `lock_gears_us` | worst of 200 starts from mid-scale fine in gear 0, at +0.3 % or -0.3 % frequency error and a start phase from 0 to 312.5 ps late (both ends included), until the 16-cycle mean phase stays within 2 ps of the mean of the run's last 512 cycles; the time counts to the end of the first such window |
| `lock_fallback_us` | the same over 100 starts in the fallback, the aided start included |
| `relock_us` | worst of 100 runs locked with gears, after a reference step of +0.1 % or -0.1 % at a random cycle between 600 and 663 |
| `relock_band_searches` | entries of the sequencer into its band search during the relock runs |
| `jitter_gears_ps`, `jitter_fallback_ps` | rms of the output's time error from 10 kHz to 50 MHz over 131072 locked cycles of a noise-driven run (Welch, 16384-sample Hann segments), an estimate |
| `limit_cycle_gears_ps`, `limit_cycle_fallback_ps` | the same from a noiseless run (no DCO, buffer, divider or detector noise), printed apart and never a random-jitter figure |
| `bandwidth_gearN_mhz` | crossover of L(z) of gear N, the larger of the one at the measured lock code and the worst of eight fractions of the lock code |
| `bandwidth_max_mhz`, `bandwidth_worst_gear` | the largest of the four and its gear |
| `refbuf_jitter_ps`, `divider_jitter_ps`, `detector_jitter_ps` | each source's rms at the detector's input, white and flicker together, an estimate (see Noise sources); `_white_ps` and `_flicker_ps` give the parts, `divider_coupled_ps` the buffer's AC-coupled inputs |
| `latency_cycles` | the detector's latency D, in reference cycles, from the latency bench at the corner |
| `dco_period_jitter_ps` | the DCO's rms period error over one reference cycle, from its phase noise at 1 MHz |
| `cpu_NAME_s` | CPU seconds of each part of the bench: coarse band, fine map, detector offset, detector latency, DCO noise, jitter sources (and each source alone), the model; `cpu_s` is the whole bench |
| `gearN_worst_sigma_ps`, `_worst_crossover_mhz`, `_worst_phase_margin_deg` | the map of gear N at the lock-code fraction (0, 1/8, ... 7/8 of a step) that gives the largest crossover |
| `gearN_sigma_ps`, `_crossover_mhz`, `_minus3db_mhz`, `_peaking_db`, `_phase_margin_deg` | the linearised map of gear N |
| `gearN_limit_period_cycles`, `_limit_amplitude_ps` | noiseless limit cycle of gear N held alone: period of its decisions and half its peak-to-peak phase |
| `gearN_step_error_ps`, `_step_pp_ps` | mean and peak-to-peak of the last 8 of 20 cycles after an 8 ps step in gear N alone, noiseless, as the transistor loop starts |
| `start_spread_ps` | the transistor loop's run in the model, noiseless, on the bench's fine map with the detector's offset: gear 2 from the integrator loaded on the target, 20 cycles from a late start; the worst magnitude of the mean phase over the last 8 cycles, over 32 target positions across a fine step (map moved with the target) and six start errors from 6.75 to 9.25 ps; `_position`, `_start_ps` and `_share_over` give the worst case's position and start and the share of cases over 2 ps. The loop bench prints the same figure on its own map and threshold. |

A run whose own last 512 cycles spread by more than 4 ps in their 16-cycle means counts as unsettled, and its lock time is the run's length. A lock figure is therefore never shorter than the truth.

## Running it

| Command | What it does |
|---|---|
| `python3 benches/model_bench.py --corner tt` | measures the blocks at tt with the block benches and runs the model, as signoff does |
| `python3 benches/jitter_sources.py --corner tt` | estimates the reference buffer's, divider's and detector's jitter at tt alone |
| `python3 benches/model_bench.py --blocks tests/cases/model_blocks_tt.toml` | runs the model from the budget case, without the block benches |
| `python3 tools/model_gears.py --gains reset,proposed` | runs the map, lock, relock and jitter for candidate gains (`--step-khz` and `--offset-ps` vary the case) |
| `python3 tools/plot_model.py` | draws `doc/img/model_lock.png` from the budget case |

Under signoff the bench takes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR` through `bbpll.spice.setting()`. It calls `dco_coarse.frequencies` on two to four coarse codes around 3.2 GHz (the search's codes and the neighbour on the target's side), `dco_fine.code_map` on fine codes 0, 63, 64, 127, 128, 191, 192 and 255 with `dco_fine.carry_kicks` in that band, `bbpd.offset_and_window`, `bbpd.latency`, `dco_noise.sources` and `jitter_sources.measure_all`. Any failure of a block bench ends the bench with a non-zero exit, and it never falls back to the case file. No figure of the bench is typed in, and a block figure that is missing or zero fails `Blocks.check()`.

## Results at the corners

The block figures (the first five rows and the fine step) come from the model bench on the schematic's block benches at each corner in the clean-clone sign-off run of commit f4e71ca (`signoff run signoff/pll.toml` in `.ci/run`, 23 December 2026, four simulations at once on 8 cores). The model rows (jitter, lock, relock and crossovers) come from the same bench in the clean-clone sign-off run of commit e1d28a0 (24 December 2026), with the extracted DCO core, the decision stage and paired gears and the reset gains. The random jitter and the three sources are estimates (see Noise sources).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Reference buffer jitter (white, flicker) | none | 0.063 ps (0.059, 0.023) | 0.117 ps (0.109, 0.041) | 0.032 ps (0.030, 0.011) |
| Divider jitter (white, flicker, coupled inputs) | none | 0.153 ps (0.145, 0.031, 0.037) | 0.223 ps (0.212, 0.057, 0.041) | 0.147 ps (0.143, 0.017, 0.030) |
| Detector input-referred jitter (white, flicker) | none | 0.113 ps (0.112, 0.021) | 0.221 ps (0.218, 0.036) | 0.072 ps (0.070, 0.014) |
| Detector balance slope at its sample | none | 477 mV/ps | 187 mV/ps | 405 mV/ps |
| DCO phase noise at 1 MHz, and period jitter over a reference cycle | none | -117.2 dBc/Hz, 0.043 ps | -117.6 dBc/Hz, 0.041 ps | -114.8 dBc/Hz, 0.057 ps |
| Random jitter with gears | at most 1.5 ps | 1.20 ps | 1.05 ps | 0.76 ps |
| Random jitter in the fallback | at most 1.5 ps | 1.20 ps | 1.05 ps | 0.76 ps |
| Limit cycle of a noiseless run, with gears and in the fallback (not random jitter) | none | 1.22 and 1.22 ps | 1.14 and 1.14 ps | 0.77 and 0.77 ps |
| Lock with gears, worst of 200 | at most 3 µs | 1.85 µs | 1.97 µs | 1.69 µs |
| Lock in the fallback, worst of 100 | at most 30 µs | 8.82 µs | 9.32 µs | 8.91 µs |
| Relock, worst of 100 | at most 2 µs | 1.54 µs | 1.44 µs | 1.46 µs |
| Band searches during the relock | 0 | 0 | 0 | 0 |
| Crossover of gears 0, 1, 2 and 3 at the worst lock-code fraction | none | 8.52, 8.39, 8.91, 8.09 MHz | 8.46, 8.54, 8.56, 7.53 MHz | 8.43, 8.14, 8.75, 7.95 MHz |
| Largest crossover (gear) | at most 10 MHz | 8.91 MHz (gear 2) | 8.56 MHz (gear 2) | 8.75 MHz (gear 2) |
| Transistor loop's run in the model, worst start (`start_spread_ps`) | at most 2 ps (own row) | 1.45 ps | 1.42 ps | 1.59 ps |
| Fine step at the lock code | none | 264.8 kHz | 264.7 kHz | 271.4 kHz |

| Part of the bench, CPU seconds | tt | ss | ff |
|---|---|---|---|
| Coarse band | 11 | 16 | 12 |
| Fine map and carry kicks | 58 | 49 | 56 |
| Detector offset | 24 | 26 | 32 |
| DCO noise | 144 | 134 | 132 |
| Jitter sources | 55 | 67 | 50 |
| Model | 45 | 45 | 44 |
| Whole bench | 338 | 336 | 326 |

The earlier runs of this table, with the divider before its retiming, are kept in `doc/attempts/lock_noise.md`: at ss its 0.52 ps lay where the model's lock breaks (between 0.45 and 0.6 ps, `doc/failures/noise-divider-ripple.md`), and the lock with gears (14.91 µs) and the fallback (77.68 µs) missed their rows in a few starts.

## Results from the budget case

These figures come from the model with block figures typed in from the architecture's budgets, for design runs of the gains only (`tests/cases/model_blocks_tt.toml`: 312 kHz fine step, 0.45 % coarse step, 1 ps detector offset, 0.1 ps window, -118 dBc/Hz at 1 MHz, 0.15/0.15/0.1 ps of white jitter), not from the block benches. The command is `python3 benches/model_bench.py --blocks tests/cases/model_blocks_tt.toml` with the logic's reset gains, and it took 26.5 s of CPU. The jitter figures are estimates.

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

The gears as built take each decision an edge late in gears 0 and 1 and step gears 2 and 3 once a pair of decisions (`doc/logic.md`, Filter), which puts every gear under 10 MHz at every corner (`doc/attempts/bandwidth.md`, Attempt 6). The rest of this section is the analysis of the gears before, each with one cycle of latency and an update on every edge, which showed why gains alone could not meet the row. Its tables and figures are those runs' and not the gears' as built.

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

With the final gear's Ki at 1/64, two of 100 relocks at tt lost lock twice (2.41 µs): the final gear parked the phase 1 to 4 ps off the threshold on a code within 0.11 of the lock code, and its integrator took 28 to 29 cycles to cross the whole code (failure note Final gear parked off the threshold tripped a second loss of lock). With `ki3` at 1/32 and gears 1 and 2 at 32 cycles, the worst relock is 1.61, 1.61 and 1.34 µs at tt, ss and ff on the blocks measured with the divider before retiming, and 1.44 and 1.30 µs at tt with the fine step replaced by 210 and 320 kHz (model, `python3 tools/model_gears.py --blocks tests/cases/model_blocks_C_measured.toml --gains ki3_32 --lengths 16,32,32 --rows`). At ss the divider's 0.524 ps then still gave single relocks of 9 to 15 µs at some lock-code fractions and a fallback lock of 72.95 µs; with the divider at 0.378 ps they were 1.51 and 9.00 µs (`doc/attempts/relock.md`). On the blocks measured with the retimed divider (0.153 ps at tt, 0.235 ps at ss; `python3 benches/model_bench.py --blocks` on the blocks that `signoff sim signoff/pll.toml model --corner C` saved), the new schedule gives a worst relock of 1.38 µs at tt and 1.41 µs at ss, a lock with gears of 1.50 and 1.46 µs, and a fallback lock of 8.96 and 10.92 µs. A detector offset of -3 ps moves no lock or relock figure by more than 0.02 us.

Gear 3 settles the transistor loop's 8 ps step without ringing: from a lock code of 127.7 (`python3 tools/model_gears.py --gains reset,proposed --fraction 0.3`), the last 8 of 20 cycles have a mean of -0.38 ps and a peak-to-peak of 1.4 ps, against -0.14 and 4.1 ps for the reset gear 2, -0.63 and 3.8 ps for the proposed gear 2 and 0.98 and 12.8 ps for gear 1.

## Comparison with the transistor loop

The bench `loop` runs the corner's whole transistor loop and this model beside it, and prints `model_error_pct`: the largest difference between 4-cycle means of the two phase errors over the 20 reference cycles after the 8 ps step, as a share of the step. The model is the plant and run of `model/` with the bit-exact filter in gear 2, with the gains and loaded integrator of the RTL in the deck. It starts from the phase error that the deck measures at the start edge and from the deck's held frequency, and it decides at the detector threshold found from the deck's own decisions. It has no noise, no metastable window and no carry kicks. It takes the deck's switch delay: a new code acts on the phase as if it came `switch_delay_ns` after the reference edge, because the tank's frequency steps a little after the logic's edge and the divided edge lags the tank edges that it counts. The bench finds the delay at each code change of the closed run from the phase step against the map's, and takes the median (failure note Model beside the transistor loop parted at ss after a two-code step). The model bench's own plant has no such delay.

The bench prepares and runs the deck in four steps, each at a 2.5 ps maximum step with the reference edges on that grid.

| Step | Runs | What it gives |
|---|---|---|
| Start levels | two 5 ns runs at fine 128, from the bias levels and from the first correction | a start level for each coarse switch node whose mean over the tank cycles from 2 to 5 ns lands on its bias level, by one secant step (see the failure note Loop comparison at ff: the held drift) |
| Search | two 6.5 ns open-loop runs 16 codes apart, frequency from 4 to 6.5 ns, moved until they bracket 3.2 GHz | coarse code, held code, integrator fraction, fine step and the phase at the start edge |
| Closed run | one run of 216 ns: 2 held reference cycles, then 20 cycles in gear 2 | phase errors, decisions, codes, threshold, power, and the held frequency from the tank's zero crossings between divided edges 1 and 3 |
| Fine map | one 4 ns open-loop run at each code visited, frequency from 2 to 4 ns | the map that the model steps through, moved so that the held code sits at the held frequency |

With `--fallback` the bench builds the logic with its fallback bit set, so the closed run steps in gear 3 alone at its reset gains, and the model replays the run with the same bit. The datasheet's fallback power comes from these runs; the sign-off runs the bench without it.

The held frequency comes from the tank, as the map does, because the divider's delay still settles over the first held edges (see the failure note Held frequency read from the divided edges). At the end of the held cycles the deck moves the reference once, so that the divided clock is 8 ps late at the start edge. It predicts that edge from the last held divided edge and 32 tank periods, timed over the tank's whole cycles from half a reference cycle after edge 0 to the move. Only one divided edge after the late first one is held, so the divided edges cannot give the period. The moved edge lands on the 2.5 ps grid, so the start error lies within 1.25 ps of 8 ps, less the divider's settling between divided edges 1 and 2 (0.49 ps at ss, 0.14 ps at tt).

The drift (`held_drift_khz_per_ns`) and the simulator's frequency noise (`sim_frequency_noise_khz`) are fitted over the held tank cycles from 4 ns to reference edge 3, nine windows of one reference cycle.

### Time step and held cycles

At 2.5 ps the trapezoidal rule reads every frequency of the deck about 0.007 % lower than at 2 ps (fine 126 at ff: 3.201993 GHz at 2 ps, 3.201774 GHz at 2.5 ps), so the held code moves down by one and its fraction changes. The search's fine step moves by 0.06 kHz at each corner, and the map's steps lie between 256.9 and 260.5 kHz (256.8 to 265.3 kHz in the sign-off run). The map, the held frequency and the threshold all come from the same deck at the same step.

The shorter held span raises the fitted drift. The sign-off run's closed decks, read again over the tank cycles from 4 ns to edge 3 only, give 0.158, 0.178 and 0.010 kHz/ns of drift and 0.331, 0.386 and 0.136 kHz of noise at tt, ss and ff, against 0.117, 0.120 and 0.007 kHz/ns and 0.384, 0.474 and 0.160 kHz to edge 4. About half of the drift's rise in the table below therefore comes from the window, and the rest from the step.

### Figures at the three corners

The columns marked 2 ps are the clean-clone sign-off run of 23 December 2026 (commit 02d0d73, `signoff run signoff/pll.toml`, 3 held cycles). The columns marked 2.5 ps are `signoff sim signoff/pll.toml loop --corner C` on the bench of commit 731611d with `LOOP_PARALLEL=1`, tt and ff at once beside the 2 ps run at ff of the last table, then ss beside the tt run again, with other simulations on the machine (load about 6 on 8 cores). The tt run again, with two ngspice runs at once, gave every figure to the last digit. The bench of commit c0ab7db, whose search runs end at 6.5 ns instead of 8 ns, gave every figure of the table again at the three corners (run the same way, all three at once), except held fractions of 245/256 at tt and 141/256 at ss and a search step 0.01 kHz lower at ff (see the failure note Loop search runs ended too near divided edge 0). All are schematic runs.

| Figure | Limit | tt, 2 ps | tt, 2.5 ps | ss, 2 ps | ss, 2.5 ps | ff, 2 ps | ff, 2.5 ps |
|---|---|---|---|---|---|---|---|
| Mean phase error, last 8 of 20 cycles after the 8 ps step (ps) | at most 2 | 0.57 | 1.25 | 0.65 | 0.39 | 0.66 | 1.06 |
| Peak-to-peak, last 8 cycles (ps) | none | 2.97 | 4.59 | 2.37 | 3.46 | 3.10 | 4.49 |
| Model difference (%) | at most 20 | 3.64 | 2.49 | 2.09 | 3.54 | 1.51 | 0.94 |
| Cycles whose fine code the logic's copy does not reproduce | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Simulator's frequency noise over one reference cycle (kHz) | at most 15 | 0.384 | 0.275 | 0.474 | 0.353 | 0.160 | 0.325 |
| Held drift (kHz/ns) | at most 0.5 | 0.117 | 0.198 | 0.120 | 0.220 | 0.007 | 0.061 |
| Largest early mean of a switch node off its bias level (mV) | at most 5 | 0.35 | 0.36 | 0.55 | 0.56 | 1.08 | 1.08 |
| Power (mW) | at most 24 at tt | 11.223 | 11.221 | 9.239 | 9.240 | 13.589 | 13.590 |
| Held code | none | 102 + 218/256 | 101 + 247/256 | 61 + 124/256 | 60 + 143/256 | 133 + 177/256 | 132 + 216/256 |
| Start error (ps) | none | 7.42 | 8.52 | 8.29 | 8.15 | 7.25 | 8.03 |
| Detector threshold in the loop (ps) | none | -0.09 | 0.01 | -0.04 | -0.37 | -0.58 | -0.07 |
| Fine step of the search (kHz) | none | 261.34 | 261.28 | 260.72 | 260.66 | 259.19 | 259.13 |
| Divided edges' held frequency less the tank's (kHz) | none | 15.8 | 22.2 | 58.4 | 86.5 | 3.6 | 2.5 |
| Codes visited, cycles off the map | none | 4, 0 | 4, 0 | 3, 0 | 4, 0 | 4, 0 | 4, 0 |

The figures that do not follow the loop's path hold within these tolerances of the sign-off run: power within 0.01 mW, the switch nodes' start within 0.02 mV, the search's step within 0.1 kHz, and no logic mismatch. The model difference stays within 1.5 percentage points (the largest change is +1.45 at ss), and the simulator's noise within 0.2 kHz. The drift rises by up to 0.10 kHz/ns and stays under half its limit.

The mean phase error and its peak-to-peak follow the start, which the step moves, so they hold no tolerance against the sign-off run. Both stay under the limit, but at tt the margin falls from 1.43 to 0.75 ps. The same bench at ff with its maximum step set back to 2 ps (2 held cycles) shows how the start acts: it held fine 133 + 177/256 as the sign-off run did and made the same decisions, and its start error was 7.76 ps against 7.25 ps, because the move now takes the tank's period. Its mean phase error was -0.16 ps against -0.66 ps, the same path 0.5 ps later, and its model difference 1.41 %. At 2.5 ps the held code, its fraction and the start on the coarser grid change the path itself.

### Spread of the lock error over starts

The lock row judges one start: the held code and fraction that the search finds, and the start error that the move leaves. The model of `model/`, on each run's own map, threshold and step, gives the lock error of other starts. `python3 tools/loop_start_spread.py LOG...` reads the command logs of loop bench runs. It moves the run's fine map as a whole, so that the target frequency falls at each of 32 positions from 0 to 31/32 of a step past the held code, and loads the integrator at that position, so that every start is on its locked code. It runs each position from start errors of 6.75 to 9.25 ps (six values), and prints the worst mean of the last 8 cycles, the start that gives it and the share of starts over 2 ps.

The search reads the held code from two short open-loop runs, so the held frequency misses what its fraction predicts by some kHz. The bench prints the held frequency less the target (`held_minus_target_khz`), and the tool sets that held error apart: it repeats the scan with the target moved by -30 to +30 kHz (five values) from the load, which covers the held errors of the three runs below with margin.

The runs are `LOOP_PARALLEL=1 signoff sim signoff/pll.toml loop --corner C --out FOLDER` on the schematic, at tt and ss together, then ff beside the DCO noise bench, on the tree of commit 2664ffc with the bias block's junction areas. Their loop figures equal those of the corner table above, except the threshold (-0.35 ps) and mean phase error (0.37 ps) at ss.

| Corner | Held code | Held less target (kHz) | Held error (kHz) | Own start, model (ps) | Worst on the locked code (ps) | Its position (steps) and start error (ps) | Share over 2 ps | Worst, held error within 30 kHz (ps) | Share over 2 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | 101 + 245/256 | 265.7 | +15.7 | 1.22 | 1.98 | 0.125, 9.25 | 0 % | 2.06 | 0.2 % |
| ss | 60 + 141/256 | 153.9 | +10.4 | 0.11 | 2.51 | 0.062, 9.25 | 2.1 % | 2.61 | 2.5 % |
| ff | 132 + 216/256 | 200.2 | -18.4 | 1.09 | 1.93 | 0.125, 9.25 | 0 % | 2.41 | 0.5 % |

With gear 2 as it was then (Kp one fine step, Ki 1/16), the loop is still in its limit cycle after 20 cycles, and the mean of its last 8 cycles depends on where that cycle stands. The worst starts are the latest (9.25 ps) at every corner. At ss four of the 192 starts miss the row, all at 9.25 ps: the integrator's overshoot takes the phase to about -3.7 ps in cycles 13 to 15, and it still unwinds at cycle 20, and the detector threshold of -0.35 ps adds to it. At tt and ff every start on its locked code meets the row, by 0.02 and 0.07 ps, and a held error of 30 kHz takes a few starts over it. The row is met on every start that the bench has run, but a change that moves the DCO or the start error (a drawn core, a new fine unit) can move it across its limit, at ss first. With the paired gear 2 as built (Kp 0.8125, Ki 7/128) and the switch delay, the loop bench itself now prints the worst start on its own map (`start_spread_ps`, own row `start_spread_loop`): 1.46, 1.71 and 1.34 ps at tt, ss and ff in the sign-off run of commit e1d28a0, and the model bench prints it on its map (1.45, 1.42 and 1.59 ps). The tool gives 2.25, 1.91 and 2.01 ps with the held frequency 30 kHz off, on the runs before gear 2's Kp was raised (`doc/attempts/bandwidth.md`, Attempt 6).

An earlier version of the tool kept each run's held code and map and scanned only the integrator's fraction, so the load moved away from the target. At tt the held code then ran 1.02 steps fast in every start, and the 23 % over 2 ps (up to 3.23 ps) at tt and 0 % at ss that it gave came from the method (see the failure note Start spread scanned the fraction on a fixed map).

### CPU

The bench prints the ngspice CPU of each step (`cpu_levels_s`, `cpu_search_s`, `cpu_closed_s`, `cpu_map_s`) and `cpu_s` for the whole bench. The closed run is bound by its maximum step and takes about 80 % of the bench.

| CPU seconds | tt, 2 ps | tt, 2.5 ps | ss, 2 ps | ss, 2.5 ps | ff, 2 ps | ff, 2.5 ps | ff, 2 ps, 2 held cycles |
|---|---|---|---|---|---|---|---|
| Start levels | 46.9 | 31.4 | 55.9 | 34.7 | 67.0 | 42.8 | 49.3 |
| Search | 78.7 | 57.4 | 82.0 | 57.0 | 97.2 | 71.5 | 82.9 |
| Closed run | 972.7 | 760.7 | 920.9 | 696.7 | 984.4 | 799.5 | 932.1 |
| Fine map | 93.8 | 66.5 | 60.0 | 59.1 | 90.2 | 78.1 | 73.0 |
| Whole bench | 1195.9 | 918.9 | 1122.4 | 850.4 | 1242.7 | 994.9 | 1140.8 |
| Whole bench (min) | 19.9 | 15.3 | 18.7 | 14.2 | 20.7 | 16.6 | 19.0 |

The runs of commit c0ab7db, with 6.5 ns search runs, took 934.9, 891.2 and 1001.0 s at tt, ss and ff (search 49.6, 46.4 and 62.4 s; closed run 789.8, 746.0 and 821.4 s, under a heavier load than the runs above). The ff bench of commit 731611d run again with two ngspice runs at once took 1025.3 s, so the bench at ff sits 25 to 55 s under 17.5 minutes. The last column ran beside the 2.5 ps runs at ff and tt. Its closed run cost 4.32 CPU-s a simulated nanosecond against 4.36 in the sign-off run, so these runs saw about the sign-off's load. One held cycle fewer alone saves about 100 s at ff, which leaves the bench over 17.5 minutes. The tt run with two ngspice runs at once took 896 s.

## Limits of the model

The jitter of the reference buffer, the divider and the detector is an estimate from `.noise` at bias points of the edge and kicked sensitivities (see Noise sources), drawn white from cycle to cycle. The fine map holds the carries that the bench measures and treats every other step as equal. The model starts its lock runs after the sequencer's band search and alignment, from a 0.3 % error and 0 to 1 DCO period of phase, and does not run the search or the alignment themselves.
