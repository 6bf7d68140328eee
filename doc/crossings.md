# Crossings of the specification's ranges

The sign-off corners pair the slow process with the hot end, the low supply and high resistors and capacitors (ss), and the fast process with the cold end, the high supply and low resistors and capacitors (ff). The specification's ranges also allow the other pairings. Each block's shortest bench was run once at four of them, outside CI, to find a block that stops working or misses a row there.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Coil Q |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high | 12 |
| ff_hot_low | ff | 1.71 V | 125 °C | low | 10 |
| ss_rc_low | ss | 1.71 V | 125 °C | low | 10 |
| ff_rc_high | ff | 1.89 V | -40 °C | high | 12 |

The coil's Q follows the temperature, as at the sign-off corners. The crossings are corners of `bbpll/corners.py` for standalone runs only, and the sign-off configurations do not hold them.

## Running them

You run every bench at every crossing with `make -j3 crossings`, three benches at once, one crossing with `make crossing-ss_cold` (and so on), and a single bench with `make crossing-ss_cold-dco_coarse`. The whole set takes about 57 CPU-minutes, or 24 minutes with three at once. Each bench writes its run folders and `bench.log` under `build/crossings/CROSSING/BENCH/`, and prints a one-line summary of its figures, which it also writes to `summary.txt` there. A figure that a bench ran more than once (presets, seeds) is shown as its range. A bench that fails still writes its line, with its exit status.

| Bench | Command that the target runs | What it checks |
|---|---|---|
| `dco_coarse` | `benches/dco_coarse.py --corner C` | band ends, coarse steps, overlap and both band-search rows, every band at fine 0 and 255 |
| `dco_fine` | `benches/dco_fine.py --corner C --start 16` (ss) or `19` (ff) | fine steps in the top and bottom covering bands, carries under 10 mismatch seeds, carry kick |
| `dco_noise` | `benches/dco_noise.py --corner C --startup-only` | start-up loop gain at coarse 0 and 31 |
| `bias` | `benches/bias_check.py --corner C` | tail current, power-on and enable of the bias block |
| `div32` | `benches/div32_check.py --corners C --freq 3.28e9` | ratio, first edge for presets 0, 1, 16 and 31, retiming setup and hold, glitches |
| `cml2cmos` | `benches/cml2cmos_check.py C` | output frequency, duty cycle and swing, delay |
| `bbpd` | `benches/bbpd.py --corner C --seed N`, N = 0 to 20 | offset without mismatch (0) and at the 20 fixed seeds of the sign-off row |

The DCO benches simulate the drawn core from its merged extraction (`build/extracted/dco_core_merged.spice`, which `spice.setting()` appends to the netlist), with the coil, bank drivers, bias and buffers from their schematics. Every other bench simulates the schematic. `dco_noise` with `CROSSING_NOISE_FLAGS=--skip-pushing` also estimates the phase noise, and `dco_coarse` runs longer at ss_cold and ff_rc_high (see Where a bench stopped). `make crossings-logic` times the routed logic with OpenSTA at the kit's `ss_n40C_1v60` and `ff_100C_1v65` Liberty, with the sign-off's 5 % derate, and writes `build/crossings/logic/`.

## Results

Every block works at every crossing, and every row of the specification that these benches carry is met. The table gives each figure against its limit. The start-up gain and the phase noise come from the runs with `CROSSING_NOISE_FLAGS=--skip-pushing`, which give the same start-up gains as the runs of the start-up alone. Phase noise is an estimate from the simulated ISF and `.noise` at the cycle's bias points. The column Sign-off worst is the worst of tt, ss and ff in the README's results, for comparison.

| Figure | Limit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | Sign-off worst | Source |
|---|---|---|---|---|---|---|---|
| Lowest DCO frequency, `band_low` | at most 3.12 GHz | 3.019 GHz | 3.033 GHz | 3.052 GHz | 2.976 GHz | 3.041 GHz (ff) | extracted layout |
| Highest DCO frequency, `band_high` | at least 3.28 GHz | 3.481 GHz | 3.362 GHz | 3.380 GHz | 3.428 GHz | 3.365 GHz (ff) | extracted layout |
| Largest coarse step, `coarse_step` | at most 0.6 % | 0.561 % | 0.399 % | 0.405 % | 0.543 % | 0.569 % (ss) | extracted layout |
| Least band overlap, `band_overlap` | at least 0.5 steps | 2.51 | 4.05 | 3.72 | 2.91 | 2.54 (ss) | extracted layout |
| Coarse 0 at fine 128, `band_search_top` | above 3.2833 GHz | 3.4429 GHz | 3.3255 GHz | 3.3453 GHz | 3.3867 GHz | 3.328 GHz (ff) | extracted layout |
| Coarse 31 at fine 128, `band_search_bottom` | below 3.1169 GHz | 3.0462 GHz | 3.0620 GHz | 3.0794 GHz | 3.0038 GHz | 3.070 GHz (ff) | extracted layout |
| Covering bands, top to bottom | none | 12 to 24 | 5 to 23 | 7 to 26 | 8 to 20 | | extracted layout |
| Smallest fine step, `fine_step_min` | at least 150 kHz | 193.9 kHz | 230.6 kHz | 217.1 kHz | 221.0 kHz | 228.4 kHz (tt) | extracted layout |
| Largest fine step, `fine_step_max` | at most 400 kHz | 292.9 kHz | 296.5 kHz | 287.2 kHz | 332.3 kHz | 325.5 kHz (ff) | extracted layout |
| Carry steps over 10 seeds, `fine_carry_mismatch_min` and `_max` | 150 to 400 kHz | 200.3 to 315.9 kHz | 234.0 to 306.7 kHz | 206.7 to 313.1 kHz | 218.7 to 329.7 kHz | 219.1 to 342.2 kHz | extracted layout, bank alone from the schematic |
| Largest carry kick, `fine_carry_kick` | at most 0.3 ps | 0.134 ps | 0.037 ps | 0.044 ps | 0.037 ps | 0.099 ps (ff) | extracted layout |
| Start-up gain, worse of coarse 0 and 31, `startup_gain` | at least 2 | 3.45 | 2.92 | 2.88 | 3.57 | 2.35 (ss) | extracted layout |
| DCO phase noise at 1 MHz, estimate, `phase_noise` | at most -105 dBc/Hz | -121.0 dBc/Hz | -118.3 dBc/Hz | -119.2 dBc/Hz | -120.2 dBc/Hz | -118.4 dBc/Hz (ss) | extracted layout |
| Detector offset, worst of 20 seeds, `detector_offset` | at most 3 ps | 1.80 ps | 1.58 ps | 1.81 ps | 0.84 ps | 1.81 ps (ss) | schematic |
| Detector offset without mismatch, signed | none | -0.55 ps | -0.14 ps | -0.17 ps | -0.03 ps | | schematic |
| Detector offset over the seeds, mean and sigma (signed) | none | -0.28 and 0.90 ps | -0.14 and 0.71 ps | -0.22 and 0.84 ps | -0.02 and 0.44 ps | | schematic |
| Tail current from the bias block | none | 3.00 mA | 4.55 mA | 4.38 mA | 3.57 mA | 3.34 to 4.89 mA | schematic |
| Tail within 2 % of its final value after `en` rises | none | 0.155 µs | 0.120 µs | 0.134 µs | 0.122 µs | 0.10 to 0.16 µs | schematic |

The divider's and the buffer's own checks are those that their scripts apply. `div32_check.py` fails a run whose ratio is not 32, whose first `div` edge after release is not the (P + 7)th `clk` edge, or whose `div` moves more than a tenth of the supply between its edges. `cml2cmos_check.py` fails a run whose output is more than 10 MHz off 3.2 GHz, whose duty cycle into the ADC load lies outside 45 to 55 %, or whose swing is under 90 % of the supply. Setup and hold are the least over the four presets and both data edges.

| Figure, `div32` at 3.28 GHz | Check | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| division ratio | 32 | 32 | 32 | 32 | 32 |
| first edge N for presets 0, 1, 16 and 31 | P + 7 | P + 7 | P + 7 | P + 7 | P + 7 |
| `xr1` setup / hold (ps) | none | 533 / 603 | 762 / 401 | 541 / 600 | 829 / 338 |
| `xr0` setup / hold (ps) | none | 163 / 414 | 301 / 289 | 159 / 407 | 355 / 245 |
| `xr0` setup after its latch (ps) | none | 85 | 252 | 88 | 309 |
| delay, `clk` edge to `div` rising (ps) | none | 456 | 350 | 458 | 287 |
| largest dip or bump of `div` (mV) | under 10 % of the supply | 3.3 | 1.2 | 4.3 | 1.1 |

| Figure, `cml2cmos` at 3.2 GHz, 0.6 V a side | Check | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| output frequency (GHz) | 3.19 to 3.21 | 3.201 | 3.201 | 3.201 | 3.200 |
| duty cycle, ADC load (%) | 45 to 55 | 45.3 | 50.5 | 52.2 | 48.1 |
| duty cycle, `div32` load (%) | none | 53.2 | 50.9 | 53.1 | 49.6 |
| output swing, ADC load (V) | at least 0.9 `vdd` | 1.551 (limit 1.539) | 1.748 (1.539) | 1.687 (1.539) | 1.937 (1.701) |
| delay, rise / fall (ps) | none | 246 / 232 | 176 / 177 | 220 / 227 | 160 / 154 |

The divider also divides at 3.5 GHz, above the highest band at every crossing (3.481 GHz at ss_cold), with the same checks met (`python3 benches/div32_check.py --corners C --freq 3.5e9 --jobs 1 --dir build/crossings/C/div32_3.5ghz`, schematic). Its least `xr0` setup there is 124 ps at ss_cold and 120 ps at ss_rc_low, with 50 and 51 ps left after the latch. The retiming flop `xr0` needs more setup at ss_cold than at any sign-off corner, 108.8 ps for falling data against 88.9 ps at ss_rc_low and 89 ps at ss (`python3 benches/div32_check.py --window --corners C --jobs 1`, schematic). It has 162.8 ps at 3.28 GHz, 54 ps in hand, and 124.3 ps at 3.5 GHz, 15.5 ps in hand. Scaled with the period of `q0`, about 25 ps is left at 3.443 GHz, where the band search runs coarse 0 at ss_cold. This is the narrowest margin of the divider at any corner or crossing that has been run, though it is met.

### Narrow margins

The buffer's duty cycle into the ADC load at ss_cold is 45.3 %, 0.3 points inside its check, and its swing 12 mV above 90 % of the supply. At the sign-off corners the worst duty cycle is 48.5 % (ff) and 52.1 % (ss). The largest coarse step at ss_cold (0.561 %) lies between the sign-off's ss (0.569 %) and the limit's 0.6 %. The smallest fine step falls to 193.9 kHz at ss_cold, 35 kHz below the sign-off's least, and the largest rises to 332.3 kHz at ff_rc_high, 7 kHz above it. Both stay well inside 150 to 400 kHz.

## Where a bench stopped

`dco_coarse` stopped at ss_cold and ff_rc_high with the sign-off's run length of 1.6 ns, before it printed a figure. Its settling fit left a correction of 6.95 and 6.92 MHz from the last cycle, over its 0.2 % guard. The block oscillated and settled in every run. At these crossings the bias block's reference resistor is at its high corner and the tail carries 3.0 and 3.57 mA, so the tank settles to a smaller swing than the deck's start gives, and the frequency rises by about 1.3 % over the first 2 ns. The failure note Coarse bench stops at the cold crossings with high resistors gives the waveforms. The rows above come from runs of 2.0 ns at ss_cold and 2.4 ns at ff_rc_high (`--stop`, set in `mk/crossings.mk`). At ss_cold a 2.4 ns run tripped the fit's 50 kHz residual guard instead. The failed runs are kept in `build/crossings/CROSSING/dco_coarse_stop1.6/` and `dco_coarse_stop2.4/`.

A start kick scaled to the corner by probe runs lets 1.6 ns serve at both crossings, but then trips the fit's residual guard at ss, because a slower part of the settling that the fixed kick hides is left alone (`doc/attempts/coarse_settling.md`). The sign-off bench is unchanged, and its runs at tt, ss and ff are not affected.

## Logic at the crossings

`make crossings-logic CROSSING_FLOW_DIR=/tmp/fa/f1/run/orfs` timed the routed logic of flow run `/tmp/fa/f1` (the RTL of commit 1ec057d with the flow settings of this release, which keep 65 % of each layer for global routing; routed layout with the flow's extracted parasitics) with OpenSTA and the 5 % derate, on 24 December 2026. The view at 1.76 V and the flow's own slow corner were timed the same way, with `CROSSING_LOGIC_CORNERS` set to them. The kit has no cold slow view at 1.71 V, so the cold slow crossing is bracketed by the views at 1.60 and 1.76 V. The kit's slow cells at 1.60 V are slower at -40 °C than at 100 °C.

| Liberty view | Stands for | Setup slack | Hold slack | Setup TNS |
|---|---|---|---|---|
| `ss_n40C_1v60` | ss_cold, below its supply | -2.038 ns | 0.088 ns | -120.4 ns |
| `ss_n40C_1v76` | ss_cold, above its supply | 0.677 ns | 0.062 ns | 0 |
| `ff_100C_1v65` | ff_hot_low, below its supply | 2.390 ns | 0.177 ns | 0 |
| `ss_100C_1v60` | the flow's own slow corner, for comparison | 0.083 ns | 0.232 ns | 0 |

The logic misses setup at the cold slow view of 1.60 V by 2.04 ns, and meets it at 1.76 V. It stands in `signoff/pending` (`crossings_logic_ss_cold`), with three attempts in `doc/attempts/logic_ss_cold.md`. The flow settings of commit 1ec057d (run `/tmp/fl6`) gave -2.056, 0.745, 2.581 and 0.071 ns at the four views, the routed logic before the stage and the pairs (run `/tmp/v2`) -2.451, 1.140, 2.941 and 0.049 ns, and run b7, before the registered read port and the clock gates, -2.683, 0.404 and 2.133 ns at the first three.

## Runs

Every run was made on 23 December 2026 on commit 2051874, with the bench scripts' new options named here, on an 8-core Intel Xeon at 2.60 GHz shared with other runs (load 3 to 13). The circuits and the merged extraction were those of that commit. CPU is user and system time from `/usr/bin/time`.

| Command | What it ran | CPU |
|---|---|---|
| `make -j3 -k crossings` | every bench at every crossing, with `dco_coarse` at 1.6 ns everywhere | 3,255 s |
| `make crossing-ss_cold-dco_coarse`, `make crossing-ff_rc_high-dco_coarse` | `dco_coarse` at 2.4 ns | 294 and 281 s |
| `make crossing-ss_cold-dco_coarse CROSSING_COARSE_FLAGS_ss_cold="--stop 2.0"` | `dco_coarse` at 2.0 ns, the setting that `mk/crossings.mk` now holds | 221 s |
| `benches/div32_check.py --freq 3.5e9` at each crossing | the divider at 3.5 GHz | 310 s |
| `make -j3 crossing-C-dco_noise CROSSING_NOISE_FLAGS=--skip-pushing` | start-up gain and phase noise | 769 s |
| `benches/div32_check.py --window --corners C` at ss_cold and ss_rc_low | setup and hold that the retiming flops need | 201 s |
| `make crossing-ss_cold-bias crossing-ss_cold-cml2cmos` | a first trial of the targets | 16 s |
| Total | | 5,346 s (89 CPU-minutes) |

| CPU a bench (s) | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| `dco_coarse` | 221 (2.0 ns) | 207 | 210 | 281 (2.4 ns) |
| `dco_fine` | 125 | 183 | 157 | 101 |
| `dco_noise` with phase noise (start-up gain alone) | 196 (7) | 201 (6) | 181 (5) | 191 (6) |
| `bias` | 6 | 8 | 7 | 5 |
| `div32` | 66 | 103 | 76 | 65 |
| `cml2cmos` | 12 | 23 | 16 | 10 |
| `bbpd`, 21 runs | 447 | 373 | 291 | 408 |
