# DCO start-up gain and phase noise

The `dco_noise` bench measures three things on the schematic of the LC oscillator: the small-signal loop gain at start-up, the phase noise at 1 MHz by source, and the pushing (frequency against tail current and supply). It runs the real oscillator: `dco_core` with its tail fed by `bias`, the coil, the banks driven by `bank_drivers` from sources on their active-low inputs, and both `cml2cmos` buffers, one into a kit clkbuf_8 and 50 fF, the other into the clock input of `div32`. Every figure below comes from the schematic, and every phase noise figure is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

## Running the bench

| Command | Runs |
|---|---|
| `python3 benches/dco_noise.py --corner tt` | the whole bench at one corner, run folders under build/runs/noise/CORNER |
| `signoff sim signoff/pll.toml dco_noise --corner tt` | the same, as sign-off runs it |
| `python3 tools/plot_dco_noise.py build/runs/noise/tt/dco_noise/summary.json` | the plot of noise by source, from a run's summary |

The bench writes a copy of `benches/dco_noise.sp` or `benches/dco_noise_bias.sp` into a run folder beside `dco_noise_setup.inc`, which holds the corner header, the cells and the kick sources. You can run any copy by hand with `ngspice -b` in its folder and change its `.param` line. The bench runs 9 decks and 16 `.noise` decks, about 91 ns of transient at a 1 ps step in all, against 161 ns before the kick run and the pushing runs were shortened. Most of its CPU goes to the run with kicks (76 ns). The CPU of each run is in the table of results below.

## Start-up gain

The deck runs with `smallsignal=1`: an operating point and an AC sweep from 2.5 to 4 GHz of the tank's differential impedance, driven by a 1 A AC current between `tankn` and `tankp`. With the pair in place the differential conductance at the resonance, where the susceptance crosses zero, is (G - gm)/2, where G is every loss a side: the coil, the coarse switches that are on, the off units through their bias path, the fine bank, the fixed capacitor, both buffer inputs and the pair's own gds. The pair's gm comes from the operating point, so the gain is gm/G. The codes are coarse 0 and 31 at fine 128, and `startup_gain` is the lower of the two.

| Corner | Coarse 0: gain | Coarse 0: G a side (mS) | Coarse 31: gain | Coarse 31: G a side (mS) | Pair gm (mS) | Tail (mA) |
|---|---|---|---|---|---|---|
| tt | 4.53 | 4.68 | 3.69 | 5.73 | 21.18 | 4.00 |
| ss | 3.50 | 4.44 | 2.59 | 5.99 | 15.54 | 3.27 |
| ff | 5.12 | 5.23 | 4.51 | 5.94 | 26.76 | 4.88 |

These come from `signoff sim build/noise/pll.toml dco_noise --corner CORNER` (a scratch copy of `signoff/pll.toml` with the bench entry added), on the circuits with the 2.5 nH coil. The present circuits are in the results below. The small-signal resonance lies at 3.36 to 3.38 GHz at coarse 0 and 2.93 to 3.04 GHz at coarse 31. The loss at coarse 31 is higher because the coil's parallel resistance falls with frequency and every coarse switch is on. The row's limit is 2, and ss at coarse 31 is the tightest case.

## Phase noise method

The phase noise follows the impulse sensitivity function method (V. Orhan, *Design of a 2.4 GHz Low Power LC VCO in UMC 0.18 µm Technology*, section 3.3.2, after Hajimiri and Lee).

1. A nominal run without kicks (6.4 ns) gives the period and a rising zero crossing of `tankp - tankn` before 6 ns, when the amplitude has settled.
2. One transient of about 76 ns puts 32 charge kicks of 5 fC (3 ps pulses with 1 ps edges, about 0.5% of the tank's peak charge) into `tankp`, `ct`, `tankn` and `ct` in turn, about 2.2 ns apart: 8 into each tank node and 16 into the tail node `ct`. The k-th of the 32 kicks falls k/32 of a cycle after a rising crossing, so each node's kicks spread evenly over the cycle. The kick edges sit on the 1 ps step grid, so every step of the run is 1 ps.
3. The phase step of each kick is read from the zero crossings. One fit covers the crossings of the 1.2 ns before the kick and those from 1 ns after it to the next kick, with a shared quadratic term for the tank's slow drift and one step term. A Fourier series through each node's steps gives that node's ISF in rad/C: 7 terms (to the third harmonic) through the 8 steps of each tank node, and 13 terms (to the sixth) through the 16 of `ct`.
4. At 16 bias points of one steady cycle, `benches/dco_noise_bias.sp` holds `tankp`, `tankn` and `ct` at their voltages of that instant and runs `.noise` with the Sparse solver. Its output is the ISF-weighted sum of the currents of the three held nodes, and of the coil on its own held ports, so each device's contribution is already weighted by the ISF of the node it drives, with the correct signs where it drives more than one.
5. The white part of each device is the mean over the cycle of its weighted density at the carrier. Its flicker part (the `1overf` generator at 1 MHz) is taken with the sign of the ISF of its node (`ct` for the tail and the bias block, its own drain for each pair device), averaged over the cycle and then squared, because only the dc part of the weighted flicker reaches the phase at low offsets. Other devices take the magnitude, which bounds their part from above. Devices are independent and add in power. L(Δf) is the sum divided by 2(2πΔf)².

The kick counts follow the ISF's shape. In the run with 16 kicks at every node (tt, `signoff sim signoff/pll.toml dco_noise --corner tt` on the circuits of commit e7417aa), the tank nodes' harmonics above the third held about 2% of their first or less (0.08 to 0.11, 0.07 to 0.10 and 0.02·10^11 rad/C for the fourth to the sixth, against 4.9 to 5.1·10^11 for the first), while the tail node's held 0.29·10^11 rad/C at the sixth, 8% of its peak. Refitting that run's tank steps from every other kick to the third harmonic moved the ISF by at most 3.7% of its peak at the bias points. A tail kick that follows a tail kick reads the slow settling of the first in its window: with kicks in the order tankp, tankn, ct, ct the tail steps fell up to 6% of the peak off the 48-kick ISF, in a pattern that alternated from kick to kick. In the order tankp, ct, tankn, ct every tank kick follows a tail kick and every tail kick a tank kick, as in the 48-kick run. The tail node's fit still leaves 1.3·10^10 rad/C rms (about 4% of its peak) against 0.05·10^10 with 48 kicks, since each tail kick now follows a tank kick at another place of the cycle, and its dc part moved by 0.4%.

The dc part of the ISF is about -1.6·10^11 rad/C at ss and -2.2 to -2.6·10^11 rad/C at tt and ff, equal at all three nodes to within 2%. Charge of any kind moves the common mode, and the fixed MOS capacitor, which depletes in every trough, turns that into frequency. This is what upconverts the tail's low-frequency noise. For a tail current that changes slowly the frequency follows it as in the pushing runs, which move 25 to 35% more than the dc part of the ISF predicts, because the kicks are read within about 2 ns and miss slower settling. The bench therefore also prints `pn_1mhz_push_dbc`, the total with the tail and bias flicker scaled to the measured pushing.

## Phase noise results

| Source | tt (dBc/Hz) | ss (dBc/Hz) | ff (dBc/Hz) |
|---|---|---|---|
| Pair, white and flicker | -120.7 | -119.2 | -121.0 |
| Tail device, white and flicker | -124.1 | -126.8 | -122.6 |
| Bias block and tail-gate filter, flicker | -120.7 | -126.8 | -116.0 |
| Coil loss | -127.0 | -125.5 | -128.1 |
| Banks and their drivers | -137.1 | -135.6 | -138.5 |
| Buffers and their loads | -153.0 | -151.9 | -155.1 |
| Total at 1 MHz, `pn_1mhz_dbc` | -116.3 | -117.2 | -114.0 |
| Total with flicker scaled to pushing, `pn_1mhz_push_dbc` | -115.2 | -116.9 | -112.2 |
| Flicker corner (MHz) | 0.87 | 0.49 | 1.37 |
| Carrier (GHz), coarse 16, fine 128 | 3.247 | 3.214 | 3.230 |
| CPU of the whole bench (s) | 550 | 596 | 552 |

The figures are estimates from the schematic, from `signoff sim build/noise/pll.toml dco_noise --corner CORNER` run between 16:26 and 16:55 on the tree with the 1 MΩ, 20 pF tail-gate filter in `dco_core`, the lvt fine bank and the 2.5 nH coil, with the earlier method (48 kicks, 10 ns pushing runs). The limit is -105 dBc/Hz, and the leanest corner is ff, where the bias block's flicker (-116.0 dBc/Hz) lies 2 dB above all the other sources together. The white parts together give -117.8 to -119.1 dBc/Hz, near the -118 dBc/Hz that Leeson's formula gives for the plan. The flicker corner is where the low-frequency parts, each extrapolated with the slope of its `.noise` density between 100 kHz and 1 MHz, meet the white parts.

![Phase noise by source at tt](img/dco_noise_by_source.png)

The plot shows tt, drawn by `tools/plot_dco_noise.py` from that run's summary, with white parts falling as 1/f² and each flicker part with the slope of its `.noise` density between 100 kHz and 1 MHz. It starts at 100 kHz because that slope holds only near 1 MHz: below the tail-gate filter's corner the bias block's part turns back to 1/f³.

### Shorter method and present circuits

The bench now takes 8 kicks at each tank node and 16 at `ct` in one 76 ns run, and its pushing from 2.2 ns runs, where it took 16 kicks at each node in 111 ns and pushing from 10 ns runs. Both versions ran at tt on the circuits of commit e7417aa (2.5 nH coil), the earlier one under `signoff sim signoff/pll.toml dco_noise --corner tt` and the present one as `python3 benches/dco_noise.py --corner tt`. The total moved by 0.04 dB and no source by more than 0.22 dB.

| Figure at tt, commit e7417aa | 48 kicks, 10 ns pushing | 32 kicks, 2.2 ns pushing |
|---|---|---|
| `pn_1mhz_dbc` (dBc/Hz) | -116.34 | -116.38 |
| pair, tail, bias, coil (dBc/Hz) | -120.66, -124.11, -120.67, -127.02 | -120.76, -124.09, -120.64, -127.24 |
| flicker corner (MHz) | 0.870 | 0.878 |
| pushing, tail (MHz/mA) and supply (MHz/V) | -47.0, -114.6 | -46.8, -114.2 |
| transient time of the bench (ns) | 161 | 91 |

On the present circuits (commit 0eb621a: 2.25 nH coil, more fixed capacitance and clkinv_4 drivers on the fine lines) the bench gives the figures below (ss was not run) from `signoff sim build/cpu/pll_patience.toml dco_noise --corner CORNER -j 1`, where that file is `signoff/pll.toml` with `patience = 3`. The machine was shared with other runs at a load of about 7 on 8 cores, which roughly doubled every run's CPU against the clean-clone run of the README (the run with kicks took 12.3 CPU-s a nanosecond against 6.6 in the earlier version's run at 21:16 and about 3 in the clean-clone run), and the bench's 20-minute time-out would have stopped it.

| Figure | tt | ff |
|---|---|---|
| `startup_gain` (coarse 0, coarse 31) | 3.39 (4.07, 3.39) | 4.16 (4.67, 4.16) |
| `pn_1mhz_dbc` (dBc/Hz), estimate | -117.15 | -114.85 |
| pair, tail, bias, coil (dBc/Hz) | -121.25, -125.14, -121.58, -127.81 | -122.12, -123.56, -116.82, -128.93 |
| `pn_1mhz_push_dbc` (dBc/Hz) | -116.05 | -113.07 |
| pushing, tail (MHz/mA) and supply (MHz/V) | -42.3, -100.2 | -49.1, -108.9 |
| carrier, coarse 16, fine 128 (GHz) | 3.236 | 3.228 |
| CPU of the bench under that load (s) | 1352 | 963 |

### Tail flicker

The dc part of the ISF makes the tail's low-frequency noise the first concern. The first run at tt, before the tail gates were filtered (15:45, same command), gave -91.9 dBc/Hz at 1 MHz. The flicker of the bias block, mirrored 40 times into the tail, set the noise (its reference device `xm1` alone gave -92.7 dBc/Hz and the sink `xm3` -100.9 dBc/Hz), while the tail device's own flicker gave -131.5 dBc/Hz. The table shows the runs with the RC filter between `vbp` and the tail gates that `dco_core` now holds.

| Filter | Corner and run | Bias block part (dBc/Hz) | Total (dBc/Hz) |
|---|---|---|---|
| none | tt, 15:45 | -91.9 | -91.9 |
| 500 kΩ, 10 pF | ss, 16:03 | -121.5 | -116.3 |
| 500 kΩ, 10 pF | ff, 16:12 | -110.4 | -109.8 |
| 1 MΩ, 20 pF | tt, 16:36 | -120.7 | -116.3 |
| 1 MΩ, 20 pF | ff, 16:45 | -116.0 | -114.0 |
| 1 MΩ, 20 pF | ss, 16:55 | -126.8 | -117.2 |

At ff the bias block still leads, through `xm1` (-116.8 dBc/Hz alone). The step from the first filter to the second gained 6 dB at ff, where the nominal resistance and capacitance, with the tail gates' own capacitance, predict 10 dB. This suggests that the filter's pfet capacitor, whose gate sits at the tail's gate voltage near the device's threshold, gives less than its oxide capacitance. A capacitor held in inversion, a lower corner, or a smaller pushing (a fixed capacitor that stays in one region over the swing) would add margin at ff.

## Pushing

The pushing runs repeat the nominal run, 2.2 ns long, with a trim current of ±10 µA drawn from `vbp`, which moves the tail by about ±0.39 mA through the mirror, and with the supply of the oscillator, bias, drivers and buffers at ±5%. The frequency is the settled frequency that the coarse bench also measures: a fit of f - a exp(-(t - 0.6 ns)/tau) to the frequency of every cycle from 0.6 to 2.2 ns, with trap at a fixed 1 ps step in every run. The settling cancels in the pushing, which is a difference of two runs. The tail current is the tail device's drain current at the operating point.

| Corner | df/dI tail (MHz/mA) | df/dVdd (MHz/V) | Nominal tail (mA) | Nominal swing (V, differential peak) |
|---|---|---|---|---|
| tt | -47.0 | -114.6 | 4.00 | 1.25 |
| ss | -32.5 | -86.2 | 3.27 | 1.06 |
| ff | -54.3 | -123.4 | 4.88 | 1.39 |

More tail current gives more swing and a lower frequency at every corner. A 1% supply step moves the DCO by 1.5 to 2.3 MHz, five to eight fine steps, so the supply of the oscillator must be quiet up to the loop's bandwidth.

## Figures

| Figure | Meaning |
|---|---|
| `startup_gain` | the lower start-up gain of coarse 0 and 31, fine 128 |
| `startup_gain_c0`, `startup_gain_c31` | each code's gain |
| `pn_1mhz_dbc` | phase noise at 1 MHz from the ISF and `.noise` (estimate) |
| `pn_SOURCE_dbc`, `pn_SOURCE_white_dbc`, `pn_SOURCE_flicker_dbc` | each source's part: pair, tail, bias, coil, banks, buffers |
| `pn_1mhz_push_dbc` | the total with the tail and bias flicker scaled to the measured pushing |
| `flicker_corner_hz` | offset where the low-frequency part meets the white part |
| `f0_hz` | carrier of the noise runs |
| `push_tail_mhz_per_ma`, `push_supply_mhz_per_v` | pushing |
| `cpu_s` | CPU seconds of every ngspice run of the bench |

`sources(setting)` in `benches/dco_noise.py` returns `pn_1mhz_dbc`, `flicker_corner_hz` and the parts by source for the model bench, which loads the script with `bbpll.spice.load_bench("dco_noise")`.

## Limits of the estimate

- The held nodes of each bias point fix the tank and tail voltages, but the switch nodes of the coarse units sit at their DC levels instead of following the swing.
- The white part is read at the carrier and used for every harmonic band of the ISF. The coil's noise has no dc part in the weighted sum because its two ends carry opposite ISFs.
- The kit models are quasi-static, with no gate or channel resistance noise of the MOS capacitors.
- The ISF comes from one amplitude of kick (5 fC), about 0.5% of the tank's peak charge, and misses settling slower than about 2 ns, which the pushing figure covers for the tail.
