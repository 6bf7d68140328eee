# 3.2 GHz bang-bang PLL datasheet

The PLL clocks the ADC of a SKY130 mixed-signal receiver at 3.12 to 3.28 GHz from a 100 MHz reference. An LC DCO with a 5-bit coarse bank and an 8-bit fine bank runs at 32 times the reference. A sense-amplifier bang-bang detector compares the reference with the DCO divided by 32, and a proportional-integral filter in the loop logic writes the DCO's codes. The filter's gains shift through four gears, so that the loop locks and relocks fast and then settles at low gains for low jitter. Gears 0 and 1 take each decision one reference edge late, and gears 2 and 3 step the code once in two edges by the sum of two decisions, which keeps every gear's bandwidth under 10 MHz. A register bit selects a fixed-gain fallback, which runs at the final gains from the start and closes the loop after a frequency-aided start.

After reset, a start-up sequencer turns on the bias, finds the coarse band with a frequency counter, aligns the divider and closes the loop. A loss of lock sends the filter back to gear 0 without a new band search. The band found holds over a limited change of temperature. At the slow corner a band found at -40 °C no longer reaches 3.2 GHz at 125 °C, nor one found at 125 °C at -40 °C, because at a held code the DCO moves by about 2.3 % between -40 and 125 °C (coarse 0 at fine 128: 3.443 GHz in the ss_cold crossing run of `crossings.md`, 3.365 GHz at ss), more than the fine bank's 255 steps of about 260 kHz span. When `fine_rail` rises, restart the sequence (set and clear `manual`, or reset) to search again.

| Condition | Value |
|---|---|
| Supply `vdd` | 1.8 V ± 5 % |
| Temperature | -40 to 125 °C |
| Reference at `ref_in` | 100 MHz, 0 to `vdd` (the benches drive it through 50 Ω with 100 ps edges) |
| Output at `adc_clk` | 3.12 to 3.28 GHz, 32 times the reference |
| Logic clock | the buffered reference, 100 MHz |

## Pins

The IP has two parts: the analog top `pll_top` and the loop logic `pll_ctrl`. The table below lists the ports of `pll_top` and where each one connects.

| Port | Direction | Connects to | Description |
|---|---|---|---|
| `ref_in` | in | IP pin | reference, through the kit buffer `clkbuf_4` |
| `adc_clk` | out | IP pin | ADC clock from a CML-to-CMOS buffer on the tank |
| `en` | in | `bias_en` | bias enable, high to run the tail current |
| `div_rst_in` | in | `div_rst_n` | divider reset, active low, through a kit `buf_2` |
| `preset4` … `preset0` | in | `preset` | divider preset, loaded while the divider is held in reset |
| `coarse_n4` … `coarse_n0` | in | complement of `coarse` | coarse code, active low |
| `fcell_n14` … `fcell_n0` | in | complement of `fine_cells` | unary fine cells, active low |
| `fine_n3` … `fine_n0` | in | complement of `fine_low` | binary fine bits, active low |
| `dec` | out | `dec` | retimed detector decision, 1 when the divided clock lags the reference |
| `ref_logic` | out | `clk` | buffered reference for the logic, through its own `clkbuf_2` |
| `div_logic` | out | `div` | divided clock for the frequency counter, through its own `clkbuf_2` |
| `ref_clk` | out | none | buffered reference at the detector's input |
| `div` | out | none | divided clock at the detector's input |
| `vdd`, `vss` | supply | IP pins | 1.8 V and ground |

The bank inputs are active low, because one kit inverter a bit drives each bank line. Drive them with the complement of the logic's codes, as the cosimulation wrapper `pll_cosim` does. `ref_clk` and `div` are the detector's two inputs, which reach it through the same buffer with equal loads. Do not load them, because a difference in edge rate moves the detector's threshold by several picoseconds. In the benches `adc_clk` drives the input of a kit `clkbuf_8` and 50 fF.

The ports of `pll_ctrl` that are not joined to `pll_top` are the IP's logic pins:

| Port | Direction | Width | Description |
|---|---|---|---|
| `rst_n` | in | 1 | asynchronous reset, active low, released inside the logic on the second reference edge after it rises |
| `addr` | in | 5 | register address |
| `wdata` | in | 16 | write data |
| `we` | in | 1 | write enable, sampled at the rising edge of `clk` |
| `rdata` | out | 16 | read data for the `addr` of the previous edge, registered |
| `run` | in | 1 | closes the loop in manual mode only |
| `gear` | out | 2 | current gear |
| `locked` | out | 1 | lock flag |
| `fine_rail` | out | 1 | fine code held at 0 or 255 for 64 edges; restart the sequence |
| `cal_fail` | out | 1 | band search found the target beyond coarse 0 or 31 |

## Registers

Gains are unsigned 8.8 fixed point, in fine steps. A write takes effect at the edge that samples `we`, and the logic uses the new value from the next edge. A read returns on `rdata` one edge after the edge that samples `addr`. The loop logic document (Registers, Gears and Sequencer) gives the behaviour behind each field.

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0x00, 0x01 | `kp0`, `ki0` | 15:0 | 0x1000, 0x0100 (16, 1) | gains of gear 0 |
| 0x02, 0x03 | `kp1`, `ki1` | 15:0 | 0x0400, 0x0020 (4, 1/8) | gains of gear 1 |
| 0x04, 0x05 | `kp2`, `ki2` | 15:0 | 0x00D0, 0x000E (0.8125, 7/128) | gains of gear 2, per decision of a pair |
| 0x06, 0x07 | `kp3`, `ki3` | 15:0 | 0x0050, 0x0008 (0.3125, 1/32) | gains of gear 3, the final gear and the fallback, per decision of a pair |
| 0x08 | `length0` | 7:0 | 16 | edges of gear 0 after its third sign change of `dec` |
| 0x09 | `length1` | 7:0 | 32 | edges of gear 1 |
| 0x0A | `length2` | 7:0 | 32 | edges of gear 2; keep it even, so that gear 2 ends on the second edge of a pair |
| 0x0B | `mode` | 1:0 | 0 | start gear |
| 0x0B | `mode` | 2 | 0 | fallback: gear 3 only, aided start, loss of lock not acted on |
| 0x0B | `mode` | 3 | 0 | manual: sequencer bypassed, codes from the registers |
| 0x0C | `coarse` | 4:0 | 16 | coarse code in manual mode |
| 0x0D | `preset` | 4:0 | 0 | divider preset in manual mode |
| 0x0E | `load_value` | 15:0 | 0x8000 (128.0) | integrator load value in manual mode |
| 0x0F | `load` | write only | | in manual mode, a write loads `load_value` at the next edge |
| 0x10 | `status` | 15:0 | | fine code (15:8), state (7:5), `cal_fail` (4), `fine_rail` (3), `locked` (2), gear (1:0) |
| 0x11 | `integ` | 15:0 | | integrator, read only |
| 0x12 | `bias_wait` | 15:0 | 12000 | edges in the bias state |
| 0x13 | `aid_offset` | 7:0 | 62 | fine offset of the aided start |
| 0x14 | `found` | 12:8, 4:0 | | preset from the alignment, coarse code from the search, read only |
| 0x15 | `count` | 15:0 | | last frequency count, read only |
| 0x16 | `aided` | 7:0 | | corrected code of the last aided start, read only |

A length of 0 means that the gear never ends. The registers take their reset values while `rst_n` is low. To start in the fallback, write `mode` = 4 while the sequencer waits in its bias state (`status` state 1), as the logic bench does, or build the logic with the parameter `FALLBACK` set. If you set the bit while the loop runs, the loop moves to gear 3 on the next edge and keeps its integrator.

## Results

Unless a row says otherwise, every figure comes from the sign-off run `signoff run signoff/pll.toml` in the `.ci/run` of a clean clone of commit 651a644 on 24 December 2026, which ended SIGNOFF PASS. The column Run names the bench. You can repeat one bench at one corner with `signoff sim signoff/pll.toml BENCH --corner CORNER --out FOLDER`. The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high resistors and capacitors) and ff (1.89 V, -40 °C, low resistors and capacitors).

The column Source says where a figure comes from. Extracted layout means the DCO core's extracted layout with every other block from its schematic. The model is the phase-domain model around a bit-exact copy of the logic, whose parameters the bench `model` measures at the same corner on the block benches, with the extracted core. Random jitter and phase noise are estimates from simulated sensitivities (the ISF from charge kicks) and device noise (`.noise` at the cycle's bias points), because ngspice has no periodic noise analysis and its devices are silent in transient.

### Frequency and tuning

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| Lowest frequency (coarse 31, fine 255) | at most 3.12 GHz | 3.018 GHz | 2.949 GHz | 3.041 GHz | `dco_coarse` | extracted layout |
| Highest frequency (coarse 0, fine 0) | at least 3.28 GHz | 3.405 GHz | 3.403 GHz | 3.365 GHz | `dco_coarse` | extracted layout |
| Coarse 0 at fine 128, where the band search measures it | at least 3.2833 GHz | 3.367 GHz | 3.365 GHz | 3.328 GHz | `dco_coarse` | extracted layout |
| Coarse 31 at fine 128 | at most 3.1169 GHz | 3.047 GHz | 2.975 GHz | 3.070 GHz | `dco_coarse` | extracted layout |
| Coarse step, smallest and largest | largest at most 0.6 % | 0.260 to 0.468 % | 0.316 to 0.569 % | 0.211 to 0.381 % | `dco_coarse` | extracted layout |
| Least overlap of adjacent bands | at least 0.5 coarse steps | 3.42 | 2.54 | 4.36 | `dco_coarse` | extracted layout |
| Fine step, smallest and largest, in the bands that cover 3.12 to 3.28 GHz | 150 to 400 kHz | 228.4 to 309.5 kHz | 230.5 to 296.8 kHz | 237.6 to 325.5 kHz | `dco_fine` | extracted layout |
| Carry steps over 10 mismatch seeds of the fine bank | 150 to 400 kHz | 219.1 to 330.5 kHz | 223.6 to 300.5 kHz | 256.6 to 342.2 kHz | `dco_fine` | extracted layout, bank alone from the schematic |
| Largest phase kick of a carry | at most 0.3 ps | 0.060 ps | 0.038 ps | 0.099 ps | `dco_fine` | extracted layout |
| Fine step at the lock code of the band found (coarse 15, 12, 15) | none | 265.2 kHz | 257.4 kHz | 263.9 kHz | `model` | extracted layout, through the model's fine map |
| Start-up loop gain, worse of coarse 0 and 31 | at least 2 | 3.34 | 2.35 | 4.13 | `dco_noise` | extracted layout |

### Lock and relock

The lock starts from a found band with 0.3 % frequency error and the alignment's residual phase (0 to 312.5 ps late), and ends when every 16-cycle mean of the phase at the detector stays within 2 ps of its final value. The relock follows a reference step of +0.1 % or -0.1 % from a loop that has locked in the same mode. The model takes each new code at the reference edge, without the switch delay of 0.53 to 0.89 ns that the loop bench measures, and holds the lock code at one fraction of a fine step, so the worst lock of a chip can be longer.

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| Lock with gears, worst of 200 starts (median) | at most 3 µs | 1.85 µs (1.36) | 1.97 µs (1.38) | 1.69 µs (1.34) | `model` | model |
| Lock in the fallback, aided start included, worst of 100 starts (median) | at most 30 µs | 8.82 µs (7.76) | 9.32 µs (7.22) | 8.91 µs (7.74) | `model` | model |
| Relock with gears, worst of 100 steps (median) | at most 2 µs | 1.54 µs (1.32) | 1.44 µs (1.26) | 1.46 µs (1.26) | `model` | model |
| Relock in the fallback, worst of 50 steps (median) | none | 42.53 µs (41.00) | 44.78 µs (43.57) | 42.57 µs (41.20) | `model` | model |
| Band searches during the relocks, both modes | 0 | 0 | 0 | 0 | `model` | model |
| Mean phase error over the last 8 of 20 cycles after an 8 ps step, gear 2 | at most 2 ps | 0.02 ps | 0.73 ps | 0.34 ps | `loop` | extracted layout |
| Model against the transistor loop, largest 4-cycle difference | at most 20 % of the step | 0.71 % | 2.93 % | 0.84 % | `loop` | extracted layout and model |
| The same 20-cycle run in the model, worst over 32 target positions and start errors of 6.75 to 9.25 ps, on the loop's map | at most 2 ps | 1.46 ps | 1.71 ps | 1.34 ps | `loop` | extracted layout and model |
| The same on the model bench's map | at most 2 ps | 1.45 ps | 1.42 ps | 1.59 ps | `model` | model |

In the fallback the 0.1 % step (about 12 fine steps) is far beyond the final gear's pull-in, and the phase rings down over about 45 µs while the integrator moves 1/16 of a step a pair of cycles. No loss of lock is acted on, so the loop stays in gear 3 throughout. Clear the fallback bit if your system needs a relock within a few microseconds.

A cold start adds the sequencer's own steps ahead of the lock: the bias wait (`bias_wait`, 12,000 edges at reset), a band search of about 12,400 or 14,400 edges and the alignment of five trials.

### Jitter and phase noise

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| Random jitter 10 kHz to 50 MHz with gears, estimate | at most 1.5 ps | 1.20 ps | 1.05 ps | 0.76 ps | `model` | model |
| Random jitter 10 kHz to 50 MHz in the fallback, estimate | at most 1.5 ps | 1.20 ps | 1.05 ps | 0.76 ps | `model` | model |
| Limit-cycle jitter of a noiseless run, both modes (not random jitter) | none | 1.22 ps | 1.14 ps | 0.77 ps | `model` | model |
| Jitter of the reference buffer, divider and detector, estimates | none | 0.063, 0.153 and 0.113 ps | 0.117, 0.223 and 0.221 ps | 0.032, 0.147 and 0.072 ps | `model` | schematic |
| DCO phase noise at 1 MHz, estimate | at most -105 dBc/Hz | -119.8 dBc/Hz | -118.4 dBc/Hz | -119.6 dBc/Hz | `dco_noise` | extracted layout |

Once locked, both modes run in gear 3, so their random jitter differs by less than 0.01 ps, and the final gear's limit cycle sets most of it. The paired updates of gear 3 cost about 0.2 ps against a final gear that steps on every edge (0.98, 0.97 and 0.62 ps in the sign-off run of commit 3fd090a). Each figure holds the lock code at one fraction of a fine step. The jitter depends on that fraction, which moves from die to die and with temperature, and the specification's stretch goal of 1 ps is missed at some fraction at every corner. The phase noise at 1 MHz splits by source as follows (bench `dco_noise`, extracted layout, estimates in dBc/Hz at coarse 16 and fine 128):

| Source | tt | ss | ff |
|---|---|---|---|
| Cross-coupled pair | -121.9 | -119.8 | -122.4 |
| Tail device | -127.0 | -129.7 | -125.0 |
| Coil loss | -128.0 | -125.7 | -129.2 |
| Bias block and tail gate filter | -136.5 | -142.3 | -131.4 |
| Banks and their drivers | -139.4 | -136.8 | -141.3 |
| Buffers and their loads | -154.9 | -153.0 | -157.0 |
| Total | -119.8 | -118.4 | -119.6 |
| Total with the tail and bias flicker scaled to the measured pushing | -119.6 | -118.4 | -119.0 |
| Flicker corner | 277 kHz | 168 kHz | 483 kHz |
| Carrier | 3.188 GHz | 3.145 GHz | 3.185 GHz |

### Loop bandwidth

The bandwidth of a gear is the unity-gain frequency of the linearised discrete-time loop, latency included, with the detector's gain taken from that gear's own steady-state jitter. Gears 0 and 1 take each decision an edge late, which adds a cycle of latency, and gears 2 and 3 step once a pair of decisions, which the model takes as the sum of the pair, the hold of the code over two edges and an integrator that steps once in two edges (`model.md`, Loop as modelled). Each gear's worst crossover is the larger of the one at the whole lock code and the worst over eighths of a fine step, and its margin is read there. Every gear stays under the specification's 10 MHz at every corner. The table comes from `python3 tools/gear_map_table.py` on the sign-off run (bench `model`, model); σ is the rms input of the detector in the gear's own steady state, limit cycle included.

| Gear | Timing | Kp, Ki | Figure | tt | ss | ff |
|---|---|---|---|---|---|---|
| 0 | staged | 16, 1 | Crossover, worst (MHz) | 8.52 | 8.46 | 8.43 |
|  | |  | Crossover at the lock code (MHz) | 7.20 | 7.23 | 7.24 |
|  | |  | Margin at the lock code (°) | 17.7 | 17.5 | 17.4 |
|  | |  | Margin at the worst fraction (°) | 7.0 | 7.5 | 7.8 |
|  | |  | Closed-loop -3 dB (MHz) | 14.42 | 14.44 | 14.46 |
|  | |  | Peaking (dB) | 13.00 | 13.14 | 13.20 |
|  | |  | σ at the detector (ps) | 24.53 | 23.72 | 24.27 |
| 1 | staged | 4, 0.125 | Crossover, worst (MHz) | 8.39 | 8.54 | 8.14 |
|  | |  | Crossover at the lock code (MHz) | 8.39 | 8.54 | 7.81 |
|  | |  | Margin at the lock code (°) | 11.2 | 9.9 | 16.2 |
|  | |  | Margin at the worst fraction (°) | 11.2 | 9.9 | 13.4 |
|  | |  | Closed-loop -3 dB (MHz) | 15.53 | 15.64 | 15.09 |
|  | |  | Peaking (dB) | 18.29 | 19.51 | 14.61 |
|  | |  | σ at the detector (ps) | 5.16 | 4.92 | 5.51 |
| 2 | paired | 0.8125, 0.0546875 | Crossover, worst (MHz) | 8.91 | 8.56 | 8.75 |
|  | |  | Crossover at the lock code (MHz) | 7.20 | 7.22 | 6.92 |
|  | |  | Margin at the lock code (°) | 21.4 | 21.2 | 23.7 |
|  | |  | Margin at the worst fraction (°) | 6.9 | 9.9 | 8.2 |
|  | |  | Closed-loop -3 dB (MHz) | 13.61 | 13.63 | 13.35 |
|  | |  | Peaking (dB) | 10.98 | 11.05 | 9.86 |
|  | |  | σ at the detector (ps) | 2.36 | 2.28 | 2.45 |
| 3 | paired | 0.3125, 0.03125 | Crossover, worst (MHz) | 8.09 | 7.53 | 7.95 |
|  | |  | Crossover at the lock code (MHz) | 5.56 | 5.49 | 5.27 |
|  | |  | Margin at the lock code (°) | 32.5 | 33.0 | 34.7 |
|  | |  | Margin at the worst fraction (°) | 12.3 | 16.9 | 13.4 |
|  | |  | Closed-loop -3 dB (MHz) | 11.72 | 11.63 | 11.32 |
|  | |  | Peaking (dB) | 5.95 | 5.78 | 5.20 |
|  | |  | σ at the detector (ps) | 1.22 | 1.20 | 1.29 |

The margins at the worst fraction are thin, 7 to 17°, and the closed loop peaks by 10 to 20 dB in gears 0 to 2, which last 16 to 80 edges; the final gear peaks by 5 to 6 dB. The fallback runs gear 3 alone.

### Detector

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| Offset, worst of 20 mismatch samples, before any trim | at most 3 ps | 1.11 ps | 1.81 ps | 0.84 ps | `bbpd` | schematic |
| Offset without mismatch | none | -0.16 ps | -0.17 ps | -0.03 ps | `model` | schematic |
| Threshold in the transistor loop | none | -0.35 ps | 0.04 ps | -0.26 ps | `loop` | extracted layout |

### Power

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| Supply power of `pll_top` with gears, over the 20 closed cycles | at most 24 mW at tt | 11.22 mW | 9.35 mW | 13.59 mW | `loop` | extracted layout |
| Supply power of `pll_top` in the fallback, over the 20 closed cycles | none | 11.22 mW | 9.35 mW | 13.59 mW | `loop --fallback` | extracted layout |
| Logic power in lock at 100 MHz, both modes, estimate | none | 5.80 mW | | | `flow` | routed logic, tt Liberty |
| Logic power with every input toggling on 10 % of the edges, vectorless | none | 18.93 mW | | | `flow` | routed logic, tt Liberty |
| Logic cell area | none | 73,896 µm² in 8,614 cells | | | `flow` | routed logic |

The fallback figures come from `python3 benches/loop.py --corner C --fallback --folder F`, run outside the sign-off on 24 December 2026 on the circuits and extracted core of commit 1ec057d, which this release keeps, with the option that commit 651a644 added. That run builds the logic with its fallback bit set, so the closed loop runs in gear 3 alone at its reset gains, and the logic's model replays its decisions with the same bit. Its codes agreed with the model's on every cycle at each corner. Within the 20 cycles gear 3 brings the 8 ps start to within 2.18, 0.86 and 0.63 ps at tt, ss and ff; the fallback's lock time is the model's, above. The power agrees with that of the run with gears to the 0.01 mW given, because the fallback changes only the logic's gains. Each figure covers every block of `pll_top` on its `vdd`. It leaves out the ADC's clock driver, which the bench supplies apart, and the logic, which the bench simulates as RTL. The logic's locked power comes from a zero-delay gate-level simulation of the routed netlist in lock in the final gear, with the extracted parasitics at the tt Liberty, so it leaves out glitches. Both modes lock in gear 3, so the figure serves both. Of the 5.80 mW, the clock tree takes 2.76 mW, the flip-flops 2.08 mW and the gates 0.96 mW. The transistor loop and the logic take 17.0 mW together at tt. The vectorless figure does not converge on this design and is given only as printed by the bench (`flow.md`, Locked power).

### Logic timing

| Figure | Limit | Slow (ss_100C_1v60) | Fast (ff_n40C_1v95) | Run | Source |
|---|---|---|---|---|---|
| Setup slack at 100 MHz, 5 % derate | at least 0 | 0.083 ns | 2.695 ns | `flow` | routed logic |
| Hold slack, 5 % derate | at least 0 | 0.112 ns, worst of both | | `flow` | routed logic |

The kit has no slow view at 1.71 V and 125 °C, so the view at 1.60 V and 100 °C stands in. At the cold slow crossing of the specification's ranges the logic misses setup at 1.60 V and meets it at 1.76 V (`crossings.md`).

## Plots

![DCO tuning at tt, ss and ff](img/datasheet_tuning.png)

The tuning plot shows every coarse band at fine 0 and 255 at the three corners, with the output range shaded. The bench measures fine 128 only at coarse 0, 1, 15, 16 and 31, which the dots mark. `tools/plot_datasheet.py` drew it from the `dco_coarse` tables of the sign-off run (extracted layout).

![Phase noise at 1 MHz by source](img/datasheet_phase_noise.png)

The phase noise plot shows the sources of the table above at the three corners, drawn by `tools/plot_datasheet.py` from the figures that the `dco_noise` bench printed in the sign-off run (extracted layout, estimates).

![Lock transient at tt](img/datasheet_lock_tt.png)

The lock plots show the phase error at the detector and the fine code for each reference cycle of the transistor loop after the 8 ps step, next to the model started from the same phase and held frequency on the fine map measured in the same deck. They come from the `loop` bench of the sign-off run (extracted DCO core, the other blocks from their schematics), and `tools/plot_datasheet.py` draws them with `tools/plot_lock.py`. The plots at ss and ff are `img/datasheet_lock_ss.png` and `img/datasheet_lock_ff.png`.

![DCO core layout](img/dco_core_layout.png)

The layout plot shows the drawn DCO core, made by `make layout-png` from the core that `make layout` draws.

Every plot except the layout is a generated file. To draw them again from a sign-off run folder, run `make datasheet-plots DATASHEET_RUN=FOLDER` (by default `build/signoff/pll`). The script writes the PNGs into `doc/img/` and names its input tables in each PNG's metadata.
